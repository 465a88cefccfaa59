* ==========================================================================
* bias.spice   Current-source and cascode bias from IBIAS
* ==========================================================================

.subckt bias IBIAS PB NB VBC PON DR VDD VSS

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
* few nA, 1.49 V at ss and 1.20 V at ff for a 1 ms ramp, and falls whenever
* the supply drops below that again. The stack stays armed after release at
* the current of an NB copy; a longer stack would lift the trip level past
* 1.62 V at ss and 0 C.
xdsp    SA    SA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsn    SA    SA    SN    VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stack limit, 19 nA, an NB copy of 0.42 um over 76 um as four 19 um units.
* It carries the 6 nA of the trip point with a few tens of mV across it,
* which lifts the trip level by 40 mV (six units, 13 nA: 67 mV).
xda1    SN    NB    DA1   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda2    DA1   NB    DA2   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda3    DA2   NB    DA3   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda4    DA3   NB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xdk4    DK3   NB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Front-end readiness
* --------------------------------------------------------------------------

* READY is high while the replica branch carries its current. At 5 uA the
* replica gate DR sits near 0.99 V at every corner, and a starved supply
* (1.3 V) leaves it 0.2 V lower. A DR copy is compared with a 220 nA PB
* copy and rises past it 60 to 125 mV below DR's working level. Both are
* single devices, because a long series copy leaves its inner nodes
* floating while DR is near 0 V, on which the solver rang at a 0.2 V supply.
xrpu    RDYB  PB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=9    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs     RDYB  DR    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis, 85 nA more pull-up while READY is low, so READY falls only
* some 50 mV below the level at which it rose. The switch sits below the
* copy, which holds RH1 and RH2 at VDD while it is open.
xrhp1   RH1   PB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=12   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhp2   RH2   PB    RH1   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=12   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhs    RDYB  READY RH2   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Long inverter to hold the crowbar current while RDYB crosses slowly
xrdyp   READY RDYB  VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdyn   READY RDYB  VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Power-on hold timer
* --------------------------------------------------------------------------

* PON shorts the tia's bias filters, which would otherwise need 1.5 ms to
* settle through 6 MOhm. TIMER is held at VDD while DET or READY is low,
* and once both are high a 13 nA NB copy discharges it. PON falls when
* TIMER lies a pfet threshold below VDD, a level that does not follow the
* supply. The capacitor goes to VDD, so TIMER follows a fast ramp before
* any device conducts. Four units make a hold of about 340 us at ff, which
* must outlast the rest of a 1 ms ramp after READY and DET rise (1.2 V of
* 1.98 V there), because IBIAS ramps with the supply and DR would
* otherwise follow its last part through 6 MOhm.
xctim1  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim2  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim3  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xctim4  TIMER VDD          sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Reset while DET or READY is low, many times stronger than the sink
xtrst   TIMER DET   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrsr   TIMER READY VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timer sink, 0.42 um over 114 um as six units. The units are 19 um long
* because the ss model fails its first time point at W = 0.42, L = 20 with
* every node at 0 V.
xtsk1   TIMER NB    TS1   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk2   TS1   NB    TS2   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk3   TS2   NB    TS3   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk4   TS3   NB    TS4   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk5   TS4   NB    TS5   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsk6   TS5   NB    TEN   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink and latch run only while DET and READY are both high, so the reset
* never fights the latch. Their 1 um is short beside the sink.
xten    TEN   DET   TENR  VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtenr   TENR  READY VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Level sense: a pfet on TIMER against a 13 nA NB copy. Its 4 um holds the
* current low while TIMER crosses slowly.
xtsp    PONB  TIMER VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl1    PONB  NB    TL1   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl2    TL1   NB    TL2   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl3    TL2   NB    TL3   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl4    TL3   NB    TL4   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl5    TL4   NB    TL5   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl6    TL5   NB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=19   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PON driver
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
cw_rdyb RDYB  VSS 3f
cw_rdy  READY VSS 3f
cw_pon  PON   VSS 5f

.ends bias
