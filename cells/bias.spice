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
* Power-on bypass timer
* --------------------------------------------------------------------------

* PON is high for about 200 us after the supply ramp and shorts the tia's
* bias filters, which would otherwise need 1.5 ms to settle through 6 MOhm.
* TIMER starts at VDD through its capacitor and is discharged by a 20 nA NB
* copy, so the delay follows IBIAS and not the supply ramp. The sinks are
* 19 um long because the ss model fails its first time point at W = 0.42,
* L = 20 with every node at 0 V.
xctim1  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim2  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim3  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xtsk1   TIMER NB    TS1 VSS sky130_fd_pr__nfet_01v8   w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk2   TS1   NB    TS2 VSS sky130_fd_pr__nfet_01v8   w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk3   TS2   NB    TS3 VSS sky130_fd_pr__nfet_01v8   w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk4   TS3   NB    VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Long first inverter to hold the crowbar current while TIMER crosses slowly
xponbp  PONB  TIMER VDD VDD sky130_fd_pr__pfet_01v8   w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponbn  PONB  TIMER VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponp   PON   PONB  VDD VDD sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponn   PON   PONB  VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull TIMER to ground once PON falls, so the release is one clean step
xtlat   TIMER PONB  VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads (estimates, before layout)
cw_nb   NB   VSS 20f
cw_pb   PB   VSS 20f
cw_vbc  VBC  VSS 20f

.ends bias
