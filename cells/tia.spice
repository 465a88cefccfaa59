* ==========================================================================
* tia.spice   Gain-boosted common-gate transimpedance stage
* ==========================================================================

.subckt tia X SENSE VCM BST CG D DR PB NB PON VDD VSS

* --------------------------------------------------------------------------
* Input branch
* --------------------------------------------------------------------------

* I_B = 5 uA into X, five PB units from the filtered PBF; V_SD is only VDD - VCM = 0.37 V
* at ss; L = 16 um holds the units' flicker noise down at the same V_SD,sat
xm1a  X   PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b  X   PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c  X   PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1d  X   PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1e  X   PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58

* M_CG, six fingers of 10 um: lvt, because pfet_01v8 needs V_SG = 1.12 V at ss and 0 C;
* 60 um wide for weak inversion, where gm sets Zin; its own n-well is tied to X to
* remove body effect
xmcg1  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcg2  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcg3  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcg4  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcg5  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcg6  D   CG   X   X   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72

* Diode, 40 um long in two series devices (model bins end at 20.2 um) for flicker noise
xmd1  D   D   ND  VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2  ND  D   VSS VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Replica branch, no input
* --------------------------------------------------------------------------

* Same units as the input branch, interdigitated with them
xm1ra XR  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1rb XR  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1rc XR  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1rd XR  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1re XR  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Same gate as M_CG, so XR settles near VCM and the source sees the main branch's V_SD
xmcgr1  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcgr2  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcgr3  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcgr4  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcgr5  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72
xmcgr6  DRD CG   XR  XR  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.93 pd=10.29 ps=13.72

* Same diode as at D, interdigitated with it
xmdr1 DRD DRD NDR VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdr2 NDR DRD VSS VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gate filter below 1 kHz: 6 MOhm and 30 pF with the legs' 2.7 pF of gate, about 0.8 kHz.
* Sixty 99.08 um strips in series give the resistance of six 1000 um strips, the 54 more
* strip heads making up for 55 um less of body.
xrf1   DRD   RF1   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf2   RF1   RF2   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf3   RF2   RF3   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf4   RF3   RF4   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf5   RF4   RF5   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf6   RF5   RF6   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf7   RF6   RF7   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf8   RF7   RF8   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf9   RF8   RF9   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf10  RF9   RF10  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf11  RF10  RF11  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf12  RF11  RF12  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf13  RF12  RF13  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf14  RF13  RF14  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf15  RF14  RF15  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf16  RF15  RF16  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf17  RF16  RF17  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf18  RF17  RF18  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf19  RF18  RF19  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf20  RF19  RF20  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf21  RF20  RF21  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf22  RF21  RF22  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf23  RF22  RF23  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf24  RF23  RF24  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf25  RF24  RF25  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf26  RF25  RF26  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf27  RF26  RF27  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf28  RF27  RF28  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf29  RF28  RF29  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf30  RF29  RF30  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf31  RF30  RF31  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf32  RF31  RF32  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf33  RF32  RF33  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf34  RF33  RF34  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf35  RF34  RF35  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf36  RF35  RF36  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf37  RF36  RF37  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf38  RF37  RF38  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf39  RF38  RF39  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf40  RF39  RF40  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf41  RF40  RF41  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf42  RF41  RF42  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf43  RF42  RF43  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf44  RF43  RF44  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf45  RF44  RF45  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf46  RF45  RF46  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf47  RF46  RF47  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf48  RF47  RF48  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf49  RF48  RF49  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf50  RF49  RF50  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf51  RF50  RF51  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf52  RF51  RF52  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf53  RF52  RF53  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf54  RF53  RF54  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf55  RF54  RF55  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf56  RF55  RF56  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf57  RF56  RF57  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf58  RF57  RF58  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf59  RF58  RF59  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrf60  RF59  DR    VSS sky130_fd_pr__res_high_po w=0.35 l=99.08

* Eighteen 28.69 um units make the 29.95 pF of three 70.5 um squares
xcf   DR  VSS sky130_fd_pr__cap_mim_m3_1 w=28.69 l=28.69 m=18

* Power-on bypass of the filter while PON is high; minimum size, so the
* charge that each gate leaves on 30 pF at release is under 0.1 mV
xsdrn DRD PON  DR  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdrp DRD PONB DR  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Booster: NMOS pair, lvt mirror, lvt common-source output
* --------------------------------------------------------------------------

* 160 um^2 inputs at 1 uA each, two units of W = 20 um a side: a larger pair at this
* current has its fT below the 3 MHz crossover and destabilises the loop, so flicker
* e_n is traded for stability
xbp1  N1  SENSE NT VSS sky130_fd_pr__nfet_01v8    w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58
xbp2  N1  SENSE NT VSS sky130_fd_pr__nfet_01v8    w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58
xbn1  N2  VCM   NT VSS sky130_fd_pr__nfet_01v8    w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58
xbn2  N2  VCM   NT VSS sky130_fd_pr__nfet_01v8    w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58

* Tail 2 uA, two NB units
xbt   NT  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt2  NT  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt load keeps N2 above the pair's source at ss and 1.62 V; short for a high mirror pole
xbl1  N1  N1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbl2  N2  N1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage 2 uA, twice the load in two load-sized units, so the pair balances
* with no systematic offset
xbo1  BST N2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbo2  BST N2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbsa  BST NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsb  BST NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation, GBW near 3 MHz; 60 kOhm above 1/gm of the output stage leaves
* the zero in the left half plane
xrz   N2  NZ  VSS     sky130_fd_pr__res_high_po   w=0.35 l=60
xcc   NZ  BST         sky130_fd_pr__cap_mim_m3_1  w=20   l=20

* --------------------------------------------------------------------------
* PB filter
* --------------------------------------------------------------------------

* The bias reference's noise reaches X multiplied by five and the filtered replica
* can't cancel it, so PB is filtered below 1 kHz: 6 MOhm and 40 pF, about 0.7 kHz
xrp1   PB    RP1   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp2   RP1   RP2   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp3   RP2   RP3   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp4   RP3   RP4   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp5   RP4   RP5   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp6   RP5   RP6   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp7   RP6   RP7   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp8   RP7   RP8   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp9   RP8   RP9   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp10  RP9   RP10  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp11  RP10  RP11  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp12  RP11  RP12  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp13  RP12  RP13  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp14  RP13  RP14  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp15  RP14  RP15  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp16  RP15  RP16  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp17  RP16  RP17  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp18  RP17  RP18  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp19  RP18  RP19  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp20  RP19  RP20  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp21  RP20  RP21  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp22  RP21  RP22  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp23  RP22  RP23  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp24  RP23  RP24  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp25  RP24  RP25  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp26  RP25  RP26  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp27  RP26  RP27  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp28  RP27  RP28  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp29  RP28  RP29  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp30  RP29  RP30  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp31  RP30  RP31  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp32  RP31  RP32  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp33  RP32  RP33  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp34  RP33  RP34  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp35  RP34  RP35  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp36  RP35  RP36  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp37  RP36  RP37  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp38  RP37  RP38  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp39  RP38  RP39  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp40  RP39  RP40  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp41  RP40  RP41  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp42  RP41  RP42  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp43  RP42  RP43  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp44  RP43  RP44  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp45  RP44  RP45  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp46  RP45  RP46  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp47  RP46  RP47  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp48  RP47  RP48  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp49  RP48  RP49  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp50  RP49  RP50  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp51  RP50  RP51  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp52  RP51  RP52  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp53  RP52  RP53  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp54  RP53  RP54  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp55  RP54  RP55  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp56  RP55  RP56  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp57  RP56  RP57  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp58  RP57  RP58  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp59  RP58  RP59  VSS sky130_fd_pr__res_high_po w=0.35 l=99.08
xrp60  RP59  PBF   VSS sky130_fd_pr__res_high_po w=0.35 l=99.08

* Twenty-four 28.69 um units make the 39.92 pF of four 70.5 um squares
xcp   PBF VDD sky130_fd_pr__cap_mim_m3_1 w=28.69 l=28.69 m=24

* Power-on bypass, as for the replica filter
xspbn PB  PON  PBF VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspbp PB  PONB PBF VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bypass gate inverter
xponp PONB PON VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponn PONB PON VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tia
