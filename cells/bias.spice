* ==========================================================================
* bias.spice   Current-source and cascode bias from IBIAS
* ==========================================================================

.subckt bias IBIAS PB NB VBC VDD VSS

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

* Wire loads (estimates, before layout)
cw_nb   NB   VSS 20f
cw_pb   PB   VSS 20f
cw_vbc  VBC  VSS 20f

.ends bias
