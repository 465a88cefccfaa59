quadrature: I/Q quadrature error at the demodulated outputs, 100 kHz
* ==========================================================================
* quadrature.sp   I/Q angle at the outputs and LO phases, 100 kHz
* ==========================================================================

.include cells/receiver.spice

.param fexc=100k ton=0 trst=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, static pins
* --------------------------------------------------------------------------

vdd    VDD   0 {vdd}
ibias  VDD   IBIAS 1u
vcm    VCMS  0 1.25
rvcm   VCMS  VCMP 10k
vtest  VTEST 0 1.25
vsel   TESTS 0 0
rsel   TESTS TEST 1k
vcap   CAPS  0 0
rcap   CAPS  TESTCAP 1k

* --------------------------------------------------------------------------
* Reference at 4f, 100 mV peak through 10 kOhm, and divider reset
* --------------------------------------------------------------------------

vref   REFS  0 sin(0.9 0.1 {4*fexc})
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS  RESET_N 1k

* --------------------------------------------------------------------------
* Excitation through a known real source, 50 kOhm at the pad
* --------------------------------------------------------------------------

* The second transient starts the excitation a quarter period later, so its
* current lags the first by exactly 90 degrees
vexc   EXC   0 sin(1.25 20m {fexc} {ton})
rexc   EXC   RE 10
rsrc   RE    ELEC 50k
cpad   ELEC  0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* reltol = 1e-4 with trtol = 0.1 and steps of at most a 500th of a period
* keep the divider's flip-flops right at every corner and sample; looser
* settings lost its states at ss and ff (doc/failure_divider_trtol.rst)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Plan, in periods of f: reset released midway between CK4 edges, excitation
* off over [1, 2), on from 2 or 2.25, measured over [2.5, 3.5)
let frequency = 100e3
let period = 1/frequency
let t_reset = 0.375*period
let t_off = 1*period
let t_meas = 2.5*period
let cycles = 1
let t_stop = 3.5*period
let t_max = period/500
alterparam fexc = $&frequency
alterparam trst = $&t_reset

* Excitation at phase 0, with the LO clocks for the second figure
let t_on = 2*period
alterparam ton = $&t_on
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_p0.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)
wrdata tran_clocks.txt v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb)

* Excitation lagging by 90 degrees
let t_on = 2.25*period
alterparam ton = $&t_on
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_p90.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let p0_frequency_hz = frequency
let p0_off_start_s = t_off
let p0_on_start_s = t_meas
let p0_cycles = cycles
let p90_frequency_hz = frequency
let p90_off_start_s = t_off
let p90_on_start_s = t_meas
let p90_cycles = cycles
let clocks_frequency_hz = frequency
let clocks_start_s = t_meas
let clocks_cycles = cycles
print p0_frequency_hz p0_off_start_s p0_on_start_s p0_cycles
print p90_frequency_hz p90_off_start_s p90_on_start_s p90_cycles
print clocks_frequency_hz clocks_start_s clocks_cycles
.endc
.end
