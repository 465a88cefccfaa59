startup: supply ramp to running clocks, settled bias, supply current and pad
* ==========================================================================
* startup.sp   Start-up from a supply ramp
* ==========================================================================

.include cells/receiver.spice

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* Supply and every bench source ramp up together over 10 us from s0 of
* their level; s0 = 1 holds them at their final levels
.param s0=0
vdd    VDD  0 pwl(0 {s0*vdd} 10u {vdd})
ibias  VDD  IBIAS pwl(0 {s0*1u} 10u 1u)
vcm    VCMS 0 pwl(0 {s0*1.25} 10u 1.25)
rvcm   VCMS VCMP 10k
vtest  VTS  0 pwl(0 {s0*1.25} 10u 1.25)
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
vpad   PADS 0 pwl(0 {s0*1.26} 10u 1.26)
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
let frequency = 10e3
let window = 50e-6
let settled = 250e-6
let t_max = 1e-6
save v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Start-up from the ramp. The record ends 0.8 ms after the start, which
* holds the release of PON and 100 us of settled record at every corner.
tran 50n 0.8m 0 $&t_max uic
wrdata tran_startup.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Settled channel: the operating point at the corner's supply gives the
* final PBF, DR and pad. It lacks the clocks' dynamic current, so the
* final supply current is its mean over two periods of f of a short
* transient from that point with the clocks running.
alterparam s0 = 1
reset
tran 50n $&settled 0 $&t_max
wrdata tran_startup_settled.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Supply current is judged over whole periods of f
setplot const
let startup_frequency_hz = frequency
let startup_window_s = window
let startup_settled_s = settled
print startup_frequency_hz startup_window_s startup_settled_s
.endc
.end
