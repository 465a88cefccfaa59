power: supply power at 100 kHz with the channel running
* ==========================================================================
* power.sp   Supply power at 100 kHz, IBIAS included
* ==========================================================================

.include cells/receiver.spice
.include benches/electrode.sp

.param fexc=100k

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* IBIAS is drawn from VDD, so the supply current includes it
vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vtest  VTS  0 1.25
rtest  VTS  VTEST 10
vsel   TEST 0 0
vcap   TESTCAP 0 0

vref   REFS 0 sin(0.9 0.1 {4*fexc})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 2.125u 0 2.135u {vdd})
rrst   RSTS RESET_N 1k

vexc   EXC  0 sin(1.25 20m {fexc} 10u)
rexc   EXC  RE 10
xel    ELEC RE electrode
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The average supply current does not depend on the divider's state, so the
* bench takes the default reltol with trtol = 0.1 (doc/failure_divider_trtol.rst)
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.1

.control
let t_max = 100e-9
save v(vdd) i(vdd) @m.xdut.xbias.xdsp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xdcp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xdcp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xdcp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtsp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtrst.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtrsr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xponp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xrpu.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xrhp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xrdyp.msky130_fd_pr__pfet_01v8[id]
tran 25n 40u 0 $&t_max

* Average over four whole periods of f (40 us) after start-up
meas tran idd_avg avg i(vdd) from=20u to=40u
let supply_current_ua = -1e6*idd_avg
let supply_power_uw = supply_current_ua*v(vdd)[0]
print supply_power_uw supply_current_ua

* Power-on circuit once released, from the current of every device that
* joins it to VDD: the detector and the hold timer, and the readiness
* sense. The operating point has PON released, as the power-on sequence
* leaves it. The probes name bias's schematic devices.
meas tran xdsp_avg avg @m.xdut.xbias.xdsp.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xdcp1_avg avg @m.xdut.xbias.xdcp1.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xdcp2_avg avg @m.xdut.xbias.xdcp2.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xdcp3_avg avg @m.xdut.xbias.xdcp3.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xtsp_avg avg @m.xdut.xbias.xtsp.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xtrst_avg avg @m.xdut.xbias.xtrst.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xtrsr_avg avg @m.xdut.xbias.xtrsr.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xponp_avg avg @m.xdut.xbias.xponp.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xrpu_avg avg @m.xdut.xbias.xrpu.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xrhp1_avg avg @m.xdut.xbias.xrhp1.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
meas tran xrdyp_avg avg @m.xdut.xbias.xrdyp.msky130_fd_pr__pfet_01v8[id] from=20u to=40u
let power_on_current_na = 1e9*(abs(xdsp_avg) + abs(xdcp1_avg) + abs(xdcp2_avg) + abs(xdcp3_avg) + abs(xtsp_avg) + abs(xtrst_avg) + abs(xtrsr_avg) + abs(xponp_avg))
let ready_sense_current_na = 1e9*(abs(xrpu_avg) + abs(xrhp1_avg) + abs(xrdyp_avg))
print power_on_current_na ready_sense_current_na
.endc
.end
