* ==========================================================================
* ref_squarer.spice   AC-coupled reference squarer with power-on bias
* ==========================================================================

.subckt ref_squarer REFIN CK4 VDD VSS

* --------------------------------------------------------------------------
* Coupling capacitor
* --------------------------------------------------------------------------

* 1.6 pF keeps about 90 % of REFIN at IN against the gate load, and at 400 Hz
* its 0.4 nA of signal current is ten times what the pseudo-resistor carries
* at ff.
xcin  IN     REFIN  sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* --------------------------------------------------------------------------
* Self-biased inverter
* --------------------------------------------------------------------------

* Long and narrow so the crowbar current at the trip point stays near 0.15 uA
* at tt. The nfet is 19 um long because the ss model fails its operating point
* at W = 0.42, L = 20 with every node at 0 V, as at the start of a supply ramp.
xamp_p AMP   IN     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xamp_n AMP   IN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pseudo-resistor from AMP back to IN, two diode-connected pfets in series
* with their wells on the middle node. The current saturates at the
* V_SG = 0 leakage of one device (1 pA at tt, 45 pA at ff), so a
* rail-to-rail AMP at 400 Hz cannot drag IN towards the trip point.
xfb_in  MID  MID    IN     MID  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_amp MID  MID    AMP    MID  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Power-on bias
* --------------------------------------------------------------------------

* The pseudo-resistor would take tens of milliseconds to charge xcin, so POR
* shorts IN to AMP after a supply ramp and opens once TIMER reaches the trip
* point, 40 to 310 us after a 10 us ramp. The replica sets the timer current
* from the same devices as the inverter and is switched off with POR.
xrep_p  REP   REP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n  REP   REP    REP_S  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_en REP_S POR    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timer current, about a quarter of the replica's
xtim1   TIMER1 REP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim2   TIMER2 REP   TIMER1 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim3   TIMER3 REP   TIMER2 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim4   TIMER  REP   TIMER3 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctim   TIMER  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Same devices as the inverter, so POR falls as TIMER crosses its trip point
xpor_p  POR   TIMER  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpor_n  POR   TIMER  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold TIMER low while the supply still rises, so a slow ramp cannot end
* after the release and leave IN off the trip point. The 2 pF capacitor and
* the 1:30 mirror outweigh the timer current at ff for a 1 ms ramp.
xcslew  SLEW  VDD    sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xslew_d SLEW  SLEW   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslew_m TIMER SLEW   VSS    VSS  sky130_fd_pr__nfet_01v8     w=3.15 l=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88

* Latch TIMER high once POR falls, so the release is a single clean step
xlatch  TIMER POR    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias switch, 0.5 um long to cut its leakage into IN once open
xbias   IN    POR    AMP    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Second gain stage
* --------------------------------------------------------------------------

* Short devices keep AMP lightly loaded, so the first stage still swings
* rail to rail at 400 kHz in the ss corner
xgain_p GAIN  AMP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_n GAIN  AMP    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Schmitt trigger
* --------------------------------------------------------------------------

* 2 um stacks limit the crowbar current while GAIN slews
xst_p1  ST_P  GAIN   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_p2  TRIG  GAIN   ST_P   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_n1  ST_N  GAIN   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_n2  TRIG  GAIN   ST_N   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis feedback
xst_pf  VSS   TRIG   ST_P   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_nf  VDD   TRIG   ST_N   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Output buffer
* --------------------------------------------------------------------------

* One inversion, so CK4 rises as REFIN rises through its mean
xout_p  CK4   TRIG   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n  CK4   TRIG   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads (estimates, before layout)
cw_amp  AMP  VSS 3f
cw_gain GAIN VSS 3f
cw_trig TRIG VSS 3f

.ends ref_squarer
