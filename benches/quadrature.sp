quadrature: I/Q quadrature error of the LO clocks at 100 kHz
* ==========================================================================
* quadrature.sp   LO phases at the mixer gates, 100 kHz
* ==========================================================================

.include cells/receiver.spice

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, static pins
* --------------------------------------------------------------------------

vdd    VDD   0 {vdd}
ibias  VDD   IBIAS 1u
vcm    VCMS  0 1.25
rvcm   VCMS  VCMP 10k
vel    ELS   0 1.25
rel    ELS   ELEC 50k
vtest  VTEST 0 1.25
vsel   TESTS 0 0
rsel   TESTS TEST 1k
vcap   CAPS  0 0
rcap   CAPS  TESTCAP 1k

* --------------------------------------------------------------------------
* Reference at 400 kHz and divider reset
* --------------------------------------------------------------------------

* CK4 rises as REFIN rises through 0.9 V, so a release at 6.25 us falls
* midway between rising CK4 edges
vref   REFS  0 sin(0.9 0.1 400k)
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 6.25u 0 6.26u {vdd})
rrst   RSTS  RESET_N 1k

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* With the default trtol of 7 a CK4 edge and both flip-flops can settle
* within one step, and the Johnson counter then skips a state. trtol = 0.1
* cuts the step to under 0.1 ns on every edge, which also places the LO edges
* to well under 1 degree.
option trtol=0.1
save v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)
tran 5n 28.75u 0 5n
wrdata tran_clocks.txt v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Plan: LOI first rises near 7.5 us, and the window of two periods of f
* starts at 8.75 us, away from every LO edge
setplot const
let clocks_frequency_hz = 100e3
let clocks_start_s = 8.75e-6
let clocks_cycles = 2
print clocks_frequency_hz clocks_start_s clocks_cycles
.endc
.end
