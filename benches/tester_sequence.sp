tester_sequence: R_REF, C_REF and R_REF again in one transient, as a tester runs them
* ==========================================================================
* tester_sequence.sp   Test-mode references in both orders, one run
* ==========================================================================

* The divider runs as its RTL (receiver_logic), because the figures are
* ratios of two references through one LO and no transistor of the counter
* decides them
.include cells/receiver.spice
.include cells/divider_logic.spice

.param fexc=10k aexc=20m trst=0 ton_1=0 toff_1=0 ton_2=0 toff_2=0 ton_3=0
.param tcap_on=0 tcap_off=0

* The operating point is taken with the power-on hold released, the
* channel's settled state, so the windows need not wait for the hold
.nodeset v(xdut.xbias.timer)=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver_logic

* --------------------------------------------------------------------------
* Supply, bias, test select
* --------------------------------------------------------------------------

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vsel   TESTS 0 {vdd}
rsel   TESTS TEST 1k

* R_REF, then C_REF, then R_REF again. The first change selects C_REF after
* R_REF, the order that kicked the input while C_REF's node floated.
vcap   CAPS 0 pwl(0 0 {tcap_on} 0 {tcap_on+10n} {vdd} {tcap_off} {vdd} {tcap_off+10n} 0)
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

* Five tones in series from one time base. Each stop cancels the tone before
* it after a whole number of periods, so the excitation stops and restarts at
* rising zero crossings and stays coherent with the reference.
vexc1  VTS  EX1 sin(1.25 {aexc} {fexc} {ton_1})
vstop1 EX1  EX2 sin(0 {-aexc} {fexc} {toff_1})
vexc2  EX2  EX3 sin(0 {aexc} {fexc} {ton_2})
vstop2 EX3  EX4 sin(0 {-aexc} {fexc} {toff_2})
vexc3  EX4  0   sin(0 {aexc} {fexc} {ton_3})
rtest  VTS  VTEST 10
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The flip-flops no longer set the step: trtol = 1 and steps of at most a
* 100th of a period, as the testmode bench, whose figure this is
* (doc/tolerance.rst). reltol = 1e-4 stays for the 50 nA C_REF signal.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Counter compiled into the run folder
shell bash $ROOT/rtl/cosim/build.sh

* Plan in periods of f, after doc/tester_procedure.rst, section 3, with the
* references in turn every four periods. Each is off over [0.75, 1.75) of
* its slot, on from 2 and measured over [2.25, 3.25); the excitation stops
* and TESTCAP changes at the end of the slot.
let frequency = 10e3
let period = 1/frequency
let cycles = 1
let slot = 4*period
let t_reset = 0.125*period
let rref_off = 0.75*period
let rref_start = 2*period
let rref_on = 2.25*period
let cref_off = rref_off + slot
let cref_start = rref_start + slot
let cref_on = rref_on + slot
let again_off = rref_off + 2*slot
let again_start = rref_start + 2*slot
let again_on = rref_on + 2*slot
let rref_stop = slot
let cref_stop = 2*slot
let t_stop = again_on + cycles*period
let t_max = period/100
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_1 = $&rref_start
alterparam toff_1 = $&rref_stop
alterparam ton_2 = $&cref_start
alterparam toff_2 = $&cref_stop
alterparam ton_3 = $&again_start
alterparam tcap_on = $&rref_stop
alterparam tcap_off = $&cref_stop
reset

save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)

setplot const
let rref_frequency_hz = frequency
let rref_off_start_s = rref_off
let rref_on_start_s = rref_on
let rref_cycles = cycles
let cref_frequency_hz = frequency
let cref_off_start_s = cref_off
let cref_on_start_s = cref_on
let cref_cycles = cycles
let rref_again_frequency_hz = frequency
let rref_again_off_start_s = again_off
let rref_again_on_start_s = again_on
let rref_again_cycles = cycles
print rref_frequency_hz rref_off_start_s rref_on_start_s rref_cycles
print cref_frequency_hz cref_off_start_s cref_on_start_s cref_cycles
print rref_again_frequency_hz rref_again_off_start_s rref_again_on_start_s rref_again_cycles
.endc
.end
