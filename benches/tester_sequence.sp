tester_sequence: R_REF then C_REF in one transient, as the tester runs them
* ==========================================================================
* tester_sequence.sp   Test-mode sequence with TESTCAP switched in one run
* ==========================================================================

.include cells/receiver.spice

.param fexc=10k aexc=20m trst=0 ton_r=0 toff_r=0 ton_c=0 tcap=0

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

* TESTCAP rises to VDD between the two references
vcap   CAPS 0 pwl(0 0 {tcap} 0 {tcap+10n} {vdd})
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
vexcr  VTS  EX1 sin(1.25 {aexc} {fexc} {ton_r})
vstop  EX1  EX2 sin(0 {-aexc} {fexc} {toff_r})
vexcc  EX2  0   sin(0 {aexc} {fexc} {ton_c})
rtest  VTS  VTEST 10
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* trtol = 1 lets a divider flip-flop take a false state with CK4 low after the
* TESTCAP step at ss, so this bench keeps the testmode bench's tolerances.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Plan in periods of f, after doc/tester_procedure.rst, section 3. C_REF's
* unselected node floats to about 0.8 V, and its charge upsets the channel when
* TESTCAP rises, so the C_REF windows wait 13 periods for that tail to settle.
let frequency = 10e3
let period = 1/frequency
let cycles = 2
let t_reset = 2.125*period
let rref_off = 3*period
let rref_start = 6*period
let rref_on = 7*period
let cref_switch = 9*period
let cref_off = 22*period
let cref_start = 25*period
let cref_on = 26*period
let t_stop = 28*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_r = $&rref_start
alterparam toff_r = $&cref_switch
alterparam tcap = $&cref_switch
alterparam ton_c = $&cref_start
reset

tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let rref_frequency_hz = frequency
let rref_off_start_s = rref_off
let rref_on_start_s = rref_on
let rref_cycles = cycles
let cref_frequency_hz = frequency
let cref_off_start_s = cref_off
let cref_on_start_s = cref_on
let cref_cycles = cycles
print rref_frequency_hz rref_off_start_s rref_on_start_s rref_cycles
print cref_frequency_hz cref_off_start_s cref_on_start_s cref_cycles
.endc
.end
