tester_sequence: C_REF then R_REF in one transient, as the tester runs them
* ==========================================================================
* tester_sequence.sp   Test-mode sequence with TESTCAP switched in one run
* ==========================================================================

.include cells/receiver.spice

.param fexc=10k aexc=20m trst=0 ton_c=0 toff_c=0 ton_r=0 tcap=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, test select
* --------------------------------------------------------------------------

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vsel   TESTS 0 {vdd}
rsel   TESTS TEST 1k

* TESTCAP falls between the two references. C_REF goes first because its
* node floats once deselected and kicks the input when selected again.
vcap   CAPS 0 pwl(0 {vdd} {tcap} {vdd} {tcap+10n} 0)
rcap   CAPS TESTCAP 1k

* --------------------------------------------------------------------------
* Reference at 4f and divider reset
* --------------------------------------------------------------------------

vref   REFS 0 sin(0.9 0.1 {4*fexc})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Test excitation on VTEST, no liquid at the pad
* --------------------------------------------------------------------------

* Three tones in series from one time base. The second cancels the first
* after a whole number of periods, so the excitation stops and restarts at
* rising zero crossings and stays coherent with the reference.
vexcc  VTS  EX1 sin(1.25 {aexc} {fexc} {ton_c})
vstop  EX1  EX2 sin(0 {-aexc} {fexc} {toff_c})
vexcr  EX2  0   sin(0 {aexc} {fexc} {ton_r})
rtest  VTS  VTEST 10
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* reltol = 1e-4 with trtol = 0.1 and steps of at most a 400th of a period
* keep the divider's flip-flops right at every corner and sample; looser
* settings lost its states at ss and ff (doc/failure_divider_trtol.rst)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Plan in periods of f, after doc/tester_procedure.rst, section 3: C_REF off
* over [0.75, 1.75), on from 2, measured over [2.25, 3.25); excitation off and
* TESTCAP low at 4; R_REF off over [4.75, 5.75), on from 6, measured over
* [6.25, 7.25)
let frequency = 10e3
let period = 1/frequency
let cycles = 1
let t_reset = 0.125*period
let cref_off = 0.75*period
let cref_start = 2*period
let cref_on = 2.25*period
let rref_switch = 4*period
let rref_off = 4.75*period
let rref_start = 6*period
let rref_on = 6.25*period
let t_stop = 7.25*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_c = $&cref_start
alterparam toff_c = $&rref_switch
alterparam tcap = $&rref_switch
alterparam ton_r = $&rref_start
reset

tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let cref_frequency_hz = frequency
let cref_off_start_s = cref_off
let cref_on_start_s = cref_on
let cref_cycles = cycles
let rref_frequency_hz = frequency
let rref_off_start_s = rref_off
let rref_on_start_s = rref_on
let rref_cycles = cycles
print cref_frequency_hz cref_off_start_s cref_on_start_s cref_cycles
print rref_frequency_hz rref_off_start_s rref_on_start_s rref_cycles
.endc
.end
