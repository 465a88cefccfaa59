band: electrode admittance at 100 Hz and 100 kHz after one-point calibration
* ==========================================================================
* band.sp   Calibrated electrode admittance at the band edges
* ==========================================================================

.include cells/receiver.spice
.include benches/electrode.sp

.param fexc=10k aexc=20m ton=0 trst=0 rsw_el=1e12 rsw_cal=1e-3

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, static pins
* --------------------------------------------------------------------------

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vtest  VTS  0 1.25
rtest  VTS  VTEST 10
vsel   TESTS 0 0
rsel   TESTS TEST 1k
vcap   CAPS 0 0
rcap   CAPS TESTCAP 1k

* --------------------------------------------------------------------------
* Reference at 4f and divider reset
* --------------------------------------------------------------------------

vref   REFS 0 sin(0.9 0.1 {4*fexc})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Excitation: electrode or 50 kOhm calibration resistor at the pad
* --------------------------------------------------------------------------

* The excitation starts at a zero crossing after a whole number of periods, so
* it stays coherent with the reference. Bench resistors of 1 mOhm or 1 TOhm
* connect the electrode or the calibration resistor, as swapping them would.
vexc   EXC  0 sin(1.25 {aexc} {fexc} {ton})
rexc   EXC  RE 10
xel    WE   RE electrode
rswel  WE   ELEC {rsw_el}
rcal   RE   CALN 50k
rswcal CALN ELEC {rsw_cal}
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
* on from 2; off over [0.75, 1.75) and measured over [2.25, 3.25) at 100 Hz;
* off over [1, 2) at 100 kHz, where the post starts the measured period
* seven of the electrode's switch-on time constants after the excitation
* (1.4 periods at 27 C, 2.85 at 0 C), so the record runs to 6
let f_lo = 100
let f_hi = 100e3
let cycles = 1

let frequency = f_lo
let period = 1/frequency
let lo_off = 0.75*period
let lo_meas = 2.25*period
let t_reset = 0.125*period
let t_on = 2*period
let t_stop = 3.25*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset

alterparam rsw_el = 1e12
alterparam rsw_cal = 1e-3
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_cal_lo.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

alterparam rsw_el = 1e-3
alterparam rsw_cal = 1e12
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_el_lo.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let frequency = f_hi
let period = 1/frequency
let hi_off = 1*period
let t_reset = 0.125*period
let t_on = 2*period
let hi_switch = t_on
let t_stop = 6*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset

alterparam rsw_el = 1e12
alterparam rsw_cal = 1e-3
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_cal_hi.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

alterparam rsw_el = 1e-3
alterparam rsw_cal = 1e12
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_el_hi.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let cal_lo_frequency_hz = f_lo
let cal_lo_off_start_s = lo_off
let cal_lo_on_start_s = lo_meas
let cal_lo_cycles = cycles
let el_lo_frequency_hz = f_lo
let el_lo_off_start_s = lo_off
let el_lo_on_start_s = lo_meas
let el_lo_cycles = cycles
let cal_hi_frequency_hz = f_hi
let cal_hi_off_start_s = hi_off
let cal_hi_switch_on_s = hi_switch
let cal_hi_cycles = cycles
let el_hi_frequency_hz = f_hi
let el_hi_off_start_s = hi_off
let el_hi_switch_on_s = hi_switch
let el_hi_cycles = cycles
print cal_lo_frequency_hz cal_lo_off_start_s cal_lo_on_start_s cal_lo_cycles
print el_lo_frequency_hz el_lo_off_start_s el_lo_on_start_s el_lo_cycles
print cal_hi_frequency_hz cal_hi_off_start_s cal_hi_switch_on_s cal_hi_cycles
print el_hi_frequency_hz el_hi_off_start_s el_hi_switch_on_s el_hi_cycles
.endc
.end
