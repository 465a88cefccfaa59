retune: electrode phase after calibrating, retuning the reference and returning
* ==========================================================================
* retune.sp   Calibrate, retune, return, reset and measure
* ==========================================================================

.include cells/receiver.spice
.include benches/electrode.sp

.param fexc=10k fretune=7k aexc=20m ton=0 tret=1 tback=1
.param trst=0 tlow=1 trel=1 rsw_el=1e12 rsw_cal=1e-3

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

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
* Generator: f and 4f from one phase, retuned to fretune over [tret, tback)
* --------------------------------------------------------------------------

* At tback the generator restarts both tones at zero phase, as a sweep that
* returns to its calibration frequency does.
.func cycles(t) {t < tret ? fexc*t : (t < tback ? fexc*tret + fretune*(t - tret) : fexc*(t - tback))}
bref   REFS 0 V = 0.9 + 0.1*sin(8*pi*cycles(time))
rref   REFS REFIN 10k
bexc   EXC  0 V = 1.25 + (time >= ton ? aexc*sin(2*pi*cycles(time)) : 0)

* RESET_N released at trst, pulsed low at tlow and released again at trel
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd} {tlow} {vdd} {tlow+10n} 0 {trel} 0 {trel+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Electrode or 50 kOhm calibration resistor at the pad
* --------------------------------------------------------------------------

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

* Plan in periods of f. Both transients release RESET_N 1/8 period after a
* zero crossing of the excitation, midway between CK4 rising edges.
let frequency = 10e3
let period = 1/frequency
let t_reset = 0.125*period
let t_off = 0.75*period
let cycles = 1
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset

* Calibration, no retune: excitation from 2, measured over [2.25, 3.25)
let cal_meas = 2.25*period
let t_on = 2*period
let t_stop = 3.25*period
let never = 1
alterparam ton = $&t_on
alterparam tret = $&never
alterparam tback = $&never
alterparam tlow = $&never
alterparam trel = $&never
alterparam rsw_el = 1e12
alterparam rsw_cal = 1e-3
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_cal.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

* Electrode: off over [0.75, 1.75), retuned to 7 kHz with the excitation on for three
* of its periods, returned at tback, reset pulsed, measured over [tback+3, tback+4)
setplot const
let t_on = 2*period
let t_ret = 2*period
let t_back = t_ret + 3/7e3
let t_low = t_back + 0.5*period
let t_rel = t_back + 1.125*period
let el_meas = t_back + 3*period
let t_stop = t_back + 4.1*period
alterparam ton = $&t_on
alterparam tret = $&t_ret
alterparam tback = $&t_back
alterparam tlow = $&t_low
alterparam trel = $&t_rel
alterparam rsw_el = 1e-3
alterparam rsw_cal = 1e12
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_el.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)

setplot const
let cal_frequency_hz = frequency
let cal_off_start_s = t_off
let cal_on_start_s = cal_meas
let cal_cycles = cycles
let el_frequency_hz = frequency
let el_off_start_s = t_off
let el_on_start_s = el_meas
let el_cycles = cycles
print cal_frequency_hz cal_off_start_s cal_on_start_s cal_cycles
print el_frequency_hz el_off_start_s el_on_start_s el_cycles
.endc
.end
