testmode: C_REF against R_REF phase at 10 kHz from the VTEST pin
* ==========================================================================
* testmode.sp   On-chip reference phase difference, 10 kHz
* ==========================================================================

* The divider runs as its RTL (receiver_logic), because the figure is a
* ratio of two references through one LO and no transistor of the counter
* decides it. Icarus runs once a process, so both references share one
* transient, C_REF first as the tester procedure orders them.
.include cells/receiver.spice
.include cells/divider_logic.spice

.param fexc=10k aexc=20m trst=0 ton_c=0 toff_c=0 ton_r=0 tcap=0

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

* TESTCAP high from power-up and low for R_REF, whose inner node stores no
* charge (doc/failure_testcap_order.rst)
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

* The flip-flops no longer set the step: trtol = 1 (ngspice's ceiling with
* XSPICE devices) and steps of at most a 100th of a period held every figure
* within 0.01 % and 0.01 degree of a rerun at ten times tighter settings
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

* Plan in periods of f, from the settled operating point: C_REF off over
* [0.75, 1.75), on from 2, measured over [2.25, 3.25); excitation off and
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
let t_max = period/100
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_c = $&cref_start
alterparam toff_c = $&rref_switch
alterparam tcap = $&rref_switch
alterparam ton_r = $&rref_start
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)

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
