* ==========================================================================
* bias.spice   Current-source and cascode bias from IBIAS
* ==========================================================================

.subckt bias IBIAS PB NB VBC PON VDD VSS

* --------------------------------------------------------------------------
* NB reference
* --------------------------------------------------------------------------

* The poly link only joins the input diode to the NB port, which is a net of
* its own. No current flows in it.
xnin  IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8   w=2   l=8  ad=0.58  as=0.58  pd=4.58  ps=4.58
xlnb  IBIAS NB    VSS        sky130_fd_pr__res_high_po w=1.41 l=5

* --------------------------------------------------------------------------
* PB reference
* --------------------------------------------------------------------------

* NB unit sink, 1 uA
xnpb  PB    NB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=2   l=8  ad=0.58  as=0.58  pd=4.58  ps=4.58
* PB unit diode; L = 16 um for low flicker noise in the five-fold copies
xppb  PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6

* --------------------------------------------------------------------------
* Cascode gate VBC
* --------------------------------------------------------------------------

* PB unit source, 1 uA
xpbc  VBC   PB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
* Mirror cascode at one fifth of its width, so the same V_GS as a leg at 5 uA
xnbc  VBC   VBC   NBC   VSS  sky130_fd_pr__nfet_01v8   w=1.6 l=1  ad=0.464 as=0.464 pd=3.78  ps=3.78
* Weak device with its gate on VBC. It holds NBC, and so the leg drains
* under the cascodes, at 0.47 to 0.50 V over the corners, above the
* saturation edge of the 40 um legs.
xnbt  NBC   VBC   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5 l=20 ad=0.145 as=0.145 pd=1.58  ps=1.58

* --------------------------------------------------------------------------
* Supply detector
* --------------------------------------------------------------------------

* DET rises once the supply carries a pfet and an nfet diode in series at a
* few nA, 1.45 V at ss and 1.15 V at ff for a 1 ms ramp, and falls back if
* the supply drops below that before PON has fallen. Stack and DET sink are
* switched off with PON, so the detector draws no current once released.
* Minimum width and 4 um hold the stack to about 1 uA at 1.98 V and ff.
xdsp    SA    SA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsn    SA    SA    SN    VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Stack switch of 0.5 um, which drops a few mV at the stack's current
xdsw    SN    PON   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Three copies of the stack pfet, so that the detector fires when the stack
* carries a third of the DET sink, about 6 nA. They are units of the stack's
* own size, because one 1.68 um wide copy in place of four units raised the
* threshold by 0.18 V at tt (narrow-width effect).
xdcp1   DET   SA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcp2   DET   SA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcp3   DET   SA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DET sink, 19 nA, an NB copy of 0.42 um over 76 um as four 19 um units
xdk1    DET   NB    DK1   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk2    DK1   NB    DK2   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk3    DK2   NB    DK3   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk4    DK3   NB    DK4   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkw    DK4   PON   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Holds DET high once PON has fallen, against leakage only
xdhold  DET   PON   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Power-on hold timer
* --------------------------------------------------------------------------

* PON shorts the tia's bias filters, which would otherwise need 1.5 ms to
* settle through 6 MOhm. TIMER is held at VDD until DET rises and is then
* discharged by a 13 nA NB copy, so PON falls 510 us (ff) to 625 us (ss)
* after the detector fires. The hold must cover the rest of a 1 ms ramp
* after the earliest detection, 0.42 ms at ff, and the settling of PB and
* DR after the ramp. The capacitor goes to VDD, so TIMER follows a fast
* ramp before any device conducts.
xctim1  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim2  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim3  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim4  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Reset while DET is low, many times stronger than the 13 nA sink
xtrst   TIMER DET   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timer sink, 0.42 um over 114 um as six units. The units are 19 um long
* because the ss model fails its first time point at W = 0.42, L = 20 with
* every node at 0 V.
xtsk1   TIMER NB    TS1   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk2   TS1   NB    TS2   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk3   TS2   NB    TS3   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk4   TS3   NB    TS4   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk5   TS4   NB    TS5   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk6   TS5   NB    TEN   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink and latch run only once DET has risen, so the reset never fights the
* latch while the supply is still low. Its 1 um is short beside the sink.
xten    TEN   DET   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Long first inverter to hold the crowbar current while TIMER crosses slowly
xponbp  PONB  TIMER VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponbn  PONB  TIMER VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponp   PON   PONB  VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponn   PON   PONB  VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull TIMER to ground once PON falls, so the release is one clean step
xtlat   TIMER PONB  TEN   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads (estimates, before layout)
cw_nb   NB    VSS 20f
cw_pb   PB    VSS 20f
cw_vbc  VBC   VSS 20f
cw_sa   SA    VSS 3f
cw_det  DET   VSS 5f
cw_tim  TIMER VSS 5f
cw_ponb PONB  VSS 3f
cw_pon  PON   VSS 5f

.ends bias
