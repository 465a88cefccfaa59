testmode: C_REF against R_REF phase at 10 kHz from the VTEST pin
* ==========================================================================
* testmode.sp   On-chip reference phase difference, 10 kHz
* ==========================================================================

.include cells/receiver.spice
.include benches/electrode.sp

.param fexc=10k aexc=20m ton=0 trst=0 selcap=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, static pins
* --------------------------------------------------------------------------

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vsel   TESTS 0 {vdd}
rsel   TESTS TEST 1k
vcap   CAPS 0 {selcap*vdd}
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

* The excitation starts at a zero crossing after a whole number of periods, so
* it stays coherent with the reference.
vtest  VTS  0 sin(1.25 {aexc} {fexc} {ton})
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

* Plan, in periods of f: reset released midway between CK4 edges, excitation
* off over [0.75, 1.75), on from 2, measured over [2.25, 3.25)
let frequency = 10e3
let period = 1/frequency
let t_reset = 0.125*period
let t_off = 0.75*period
let t_on = 2*period
let t_meas = 2.25*period
let cycles = 1
let t_stop = 3.25*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset

* R_REF selected
alterparam selcap = 0
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_rref.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

* C_REF selected
alterparam selcap = 1
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_cref.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let rref_frequency_hz = frequency
let rref_off_start_s = t_off
let rref_on_start_s = t_meas
let rref_cycles = cycles
let cref_frequency_hz = frequency
let cref_off_start_s = t_off
let cref_on_start_s = t_meas
let cref_cycles = cycles
print rref_frequency_hz rref_off_start_s rref_on_start_s rref_cycles
print cref_frequency_hz cref_off_start_s cref_on_start_s cref_cycles
.endc
.end
