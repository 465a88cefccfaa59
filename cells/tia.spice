* ==========================================================================
* tia.spice   Gain-boosted common-gate transimpedance stage
* ==========================================================================

.subckt tia X SENSE VCM BST CG D DR PB NB PON VDD VSS

* --------------------------------------------------------------------------
* Input branch
* --------------------------------------------------------------------------

* I_B = 5 uA into X, five PB units from the filtered PBF; V_SD is only VDD - VCM = 0.37 V
* at ss; L = 16 um holds the units' flicker noise down at the same V_SD,sat
xm1a  X  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1b  X  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1c  X  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1d  X  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1e  X  PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6

* M_CG: lvt, because pfet_01v8 needs V_SG = 1.12 V at ss and 0 C; wide for weak inversion,
* where gm sets Zin; its own n-well is tied to X to remove body effect
xmcg  D  CG X   X   sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Diode, 40 um long in two series devices (model bins end at 20.2 um) for flicker noise
xmd1  D  D  ND  VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6
xmd2  ND D  VSS VSS sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6

* --------------------------------------------------------------------------
* Replica branch, no input
* --------------------------------------------------------------------------

xm1ra XR PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1rb XR PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1rc XR PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1rd XR PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1re XR PBF VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6

* Same gate as M_CG, so XR settles near VCM and the source sees the main branch's V_SD
xmcgr DRD CG XR XR  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

xmdr1 DRD DRD NDR VSS sky130_fd_pr__nfet_01v8   w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6
xmdr2 NDR DRD VSS VSS sky130_fd_pr__nfet_01v8   w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6

* Gate filter below 1 kHz: 6 MOhm and 30 pF with the legs' 2.7 pF of gate, about 0.8 kHz
xrf1  DRD RF1 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrf2  RF1 RF2 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrf3  RF2 RF3 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrf4  RF3 RF4 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrf5  RF4 RF5 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrf6  RF5 DR  VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xcf1  DR  VSS     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5
xcf2  DR  VSS     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5
xcf3  DR  VSS     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5

* Power-on bypass of the filter while PON is high; minimum size, so the
* charge that each gate leaves on 30 pF at release is under 0.1 mV
xsdrn DRD PON  DR  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdrp DRD PONB DR  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Booster: NMOS pair, lvt mirror, lvt common-source output
* --------------------------------------------------------------------------

* 160 um^2 inputs at 1 uA each: a larger pair at this current has its fT below the
* 3 MHz crossover and destabilises the loop, so flicker e_n is traded for stability
xbp   N1  SENSE NT VSS sky130_fd_pr__nfet_01v8    w=40 l=4   ad=11.6 as=11.6 pd=80.6 ps=80.6
xbn   N2  VCM   NT VSS sky130_fd_pr__nfet_01v8    w=40 l=4   ad=11.6 as=11.6 pd=80.6 ps=80.6

* Tail 2 uA, two NB units
xbt   NT  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt2  NT  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt load keeps N2 above the pair's source at ss and 1.62 V; short for a high mirror pole
xbl1  N1  N1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6
xbl2  N2  N1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6

* Output stage 2 uA, twice the load, so the pair balances with no systematic offset
xbo   BST N2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.6 ps=32.6
xbsa  BST NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsb  BST NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation, GBW near 3 MHz; 60 kOhm above 1/gm of the output stage leaves
* the zero in the left half plane
xrz   N2  NZ  VSS     sky130_fd_pr__res_high_po   w=0.35 l=60
xcc   NZ  BST         sky130_fd_pr__cap_mim_m3_1  w=20   l=20

* Wire loads (estimates, before layout)
cw_n1  N1  VSS 5f
cw_n2  N2  VSS 5f
cw_nt  NT  VSS 5f
cw_bst BST VSS 10f
cw_drd DRD VSS 10f
* --------------------------------------------------------------------------
* PB filter
* --------------------------------------------------------------------------

* The bias reference's noise reaches X multiplied by five and the filtered replica
* can't cancel it, so PB is filtered below 1 kHz: 6 MOhm and 40 pF, about 0.7 kHz
xrp1  PB  RP1 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrp2  RP1 RP2 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrp3  RP2 RP3 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrp4  RP3 RP4 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrp5  RP4 RP5 VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xrp6  RP5 PBF VSS sky130_fd_pr__res_high_po     w=0.35 l=1000
xcp1  PBF VDD     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5
xcp2  PBF VDD     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5
xcp3  PBF VDD     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5
xcp4  PBF VDD     sky130_fd_pr__cap_mim_m3_1    w=70.5 l=70.5

* Power-on bypass, as for the replica filter
xspbn PB  PON  PBF VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspbp PB  PONB PBF VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bypass gate inverter
xponp PONB PON VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponn PONB PON VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tia
