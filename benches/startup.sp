startup: supply ramp to running clocks, settled bias, supply current and pad
* ==========================================================================
* startup.sp   Start-up from a supply ramp
* ==========================================================================

.include cells/receiver.spice

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* Supply and every bench source ramp up together over 10 us from 0 V
vdd    VDD  0 pwl(0 0 10u {vdd})
ibias  VDD  IBIAS 1u
vcm    VCMS 0 pwl(0 0 10u 1.25)
rvcm   VCMS VCMP 10k
vtest  VTS  0 pwl(0 0 10u 1.25)
rtest  VTS  VTEST 10
vsel   TEST 0 0
vcap   TESTCAP 0 0

* Reference at 4f for f = 10 kHz; reset held through the ramp
vref   REFS 0 sin(0.9 0.1 40k)
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
rrst   RSTS RESET_N 1k

* Pad fed through 50 kOhm from 10 mV above VCM, so the booster loop and not
* the source must bring it to VCM
vpad   PADS 0 pwl(0 0 10u 1.26)
rpad   PADS ELEC 50k
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The criteria need the LO clocks running and not the counter's state, so
* the bench takes the default reltol with trtol = 0.1 and 1 us steps
* (doc/failure_divider_trtol.rst)
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15
save v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)
let t_max = 1e-6
tran 50n 1.2m 0 $&t_max uic
wrdata tran_startup.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Supply current is judged over whole periods of f
setplot const
let startup_frequency_hz = 10e3
print startup_frequency_hz
.endc
.end
