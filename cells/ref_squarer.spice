* ==========================================================================
* ref_squarer.spice   AC-coupled reference squarer with replica bias
* ==========================================================================

.subckt ref_squarer REFIN CK4 VDD VSS

* --------------------------------------------------------------------------
* Coupling capacitor
* --------------------------------------------------------------------------

* 1.6 pF keeps about 90 % of REFIN at IN against the gate load
xcin  IN     REFIN  sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* --------------------------------------------------------------------------
* Bias current
* --------------------------------------------------------------------------

* Beta multiplier, about 70 nA of PTAT current set by 1 MOhm and the 8:1
* ratio of the nfets, nearly free of VDD. The inverters take their current
* from PBIAS, so a 0.1 V supply step moves either trip point by about 1 mV.
xbm_p1  PBIAS PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16  as=1.16  pd=8.58   ps=8.58
xbm_p2  NBIAS PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16  as=1.16  pd=8.58   ps=8.58
xbm_n1  NBIAS NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xbm_n2  PBIAS NBIAS  BM_R   VSS  sky130_fd_pr__nfet_01v8     w=64   l=1  ad=18.56 as=18.56 pd=128.58 ps=128.58
xbm_r1  BM_R  BM_R1  VSS         sky130_fd_pr__res_high_po   w=0.35 l=250
xbm_r2  BM_R1 BM_R2  VSS         sky130_fd_pr__res_high_po   w=0.35 l=250
xbm_r3  BM_R2 BM_R3  VSS         sky130_fd_pr__res_high_po   w=0.35 l=250
xbm_r4  BM_R3 VSS    VSS         sky130_fd_pr__res_high_po   w=0.35 l=250

* Start-up, a mirror of the supply-slope sensor below. It draws current from
* PBIAS only while the supply rises, so the multiplier has left its zero
* state and settled again before the power-on release.
xbm_kick PBIAS SLEW  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Signal inverter and its replica
* --------------------------------------------------------------------------

* Both inverters are starved from PBIAS through equal headers, so each trip
* point is the nfet V_GS at the header current and does not follow VDD. The
* replica is diode connected and its output VB is the decision level.
xamp_h  AMP_S PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58
xamp_p  AMP   IN     AMP_S  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=1  ad=0.29   as=0.29   pd=2.58 ps=2.58
xamp_n  AMP   IN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xrpl_h  RPL_S PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58
xrpl_p  VB    VB     RPL_S  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=1  ad=0.29   as=0.29   pd=2.58 ps=2.58
xrpl_n  VB    VB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Input bias transconductor
* --------------------------------------------------------------------------

* Holds the mean of IN on VB with about 5 nS, so an offset of the mean left
* by a power-on release or a change of REFIN's DC level settles within about
* 2 ms. The tail copies NBIAS at 1/200 (about 0.35 nA at tt), which makes the
* conductance a PTAT current over V_T, nearly independent of temperature and
* process. At 400 Hz of REFIN the high-pass that it forms with xcin leads CK4
* by 35 to 60 degrees, a fixed phase that calibration removes.
xgm_a   GM_D  VB     GM_T   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4  ad=0.29   as=0.29   pd=2.58 ps=2.58
xgm_b   IN    IN     GM_T   VSS  sky130_fd_pr__nfet_01v8     w=1    l=4  ad=0.29   as=0.29   pd=2.58 ps=2.58
xgm_pa  GM_D  GM_D   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm_pb  IN    GM_D   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two 19 um devices in series, because the ss model of nfet_01v8 fails its
* parameter check at W = 0.42 um, L = 20 um
xgm_t1  GM_T  NBIAS  GM_T2  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm_t2  GM_T2 NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Anti-parallel diodes from IN to VB. They stay off within a few hundred mV
* of VB, where the transconductor works, and clip both peaks of a large
* REFIN alike, so the mean of IN settles as fast at 0.9 V peak as at 0.1 V
* instead of at the transconductor's 0.35 nA limit.
xclamp_u IN   IN     VB     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_d VB   VB     IN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Power-on bias
* --------------------------------------------------------------------------

* POR shorts IN to VB after a supply ramp and opens once TIMER reaches the
* trip point, about 50 to 320 us after a 10 us ramp. The timer replica is
* switched off with POR.
xrep_p  REP   REP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n  REP   REP    REP_S  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_en REP_S POR    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timer current, about a quarter of the timer replica's
xtim1   TIMER1 REP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim2   TIMER2 REP   TIMER1 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim3   TIMER3 REP   TIMER2 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim4   TIMER  REP   TIMER3 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctim   TIMER  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Same devices as the timer replica, so POR falls as TIMER crosses its trip
* point
xpor_p  POR   TIMER  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpor_n  POR   TIMER  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold TIMER low while the supply still rises, so a slow ramp cannot end
* after the release. The 2 pF capacitor and the 1:30 mirror outweigh the
* timer current for a 1 ms ramp at tt and ss. At ff the release comes about
* 90 us before the end of a 1 ms ramp, which is harmless because VB does not
* follow VDD (doc/failure_power_on_ramp.rst).
xcslew  SLEW  VDD    sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xslew_d SLEW  SLEW   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslew_m TIMER SLEW   VSS    VSS  sky130_fd_pr__nfet_01v8     w=3.15 l=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88

* Latch TIMER high once POR falls, so the release is a single clean step
xlatch  TIMER POR    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias switch to the quiet VB, so its leakage once open does not follow AMP
xbias   IN    POR    VB     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
