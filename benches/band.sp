band: electrode admittance at 100 Hz and 100 kHz after one-point calibration
* ==========================================================================
* band.sp   Calibrated electrode admittance at the band edges
* ==========================================================================

* The divider runs as its RTL (receiver_logic), because the figures are
* calibrated ratios through one LO and no transistor of the counter decides
* them. Icarus runs once a process, so both band edges share one transient,
* with the reference retuned and RESET_N pulsed between them.
.include cells/receiver.spice
.include cells/divider_logic.spice
.include benches/electrode.sp

.param flo=100 fhi=100k aexc=20m thi=1 trst=0 tlow=1 trel=1 tstep=1
.param ton1=1 toff1=1 ton2=1 ton3=1 toff3=1 ton4=1 tsw1=1 tsw2=1

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver_logic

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
* Generator: f and 4f from one phase, 100 Hz and then 100 kHz from thi
* --------------------------------------------------------------------------

* At thi the generator restarts both tones at zero phase at 100 kHz. The
* excitation is switched on and off at zero crossings only.
.func cycles(t) {t < thi ? flo*t : fhi*(t - thi)}
.func excited(t) {(t >= ton1 && t < toff1) || (t >= ton2 && t < thi) || (t >= ton3 && t < toff3) || t >= ton4}
bref   REFS 0 V = 0.9 + 0.1*sin(8*pi*cycles(time))
rref   REFS REFIN 10k
bexc   EXC  0 V = 1.25 + (excited(time) ? aexc*sin(2*pi*cycles(time)) : 0)

* RESET_N released at trst, pulsed low at tlow and released again at trel
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd} {tlow} {vdd} {tlow+10n} 0 {trel} 0 {trel+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Calibration resistor and electrode at the pad
* --------------------------------------------------------------------------

rexc   EXC  RE 10
xel    WE   RE electrode
rcal   RE   CALN 50k
cpad   ELEC 0 1p

* Bench switches of 1 mOhm and 1 TOhm: calibration resistor at 100 Hz, the
* electrode from tsw1, the calibration resistor again from tsw2, each
* swapped while the excitation is off, as a relay on the test fixture would
vswcal SWCAL 0 pwl(0 1 {tsw1} 1 {tsw1+10n} 0 {tsw2} 0 {tsw2+10n} 1)
vswel  SWEL  0 pwl(0 0 {tsw1} 0 {tsw1+10n} 1 {tsw2} 1 {tsw2+10n} 0)
swcal  CALN ELEC SWCAL 0 fixture
swel   WE   ELEC SWEL  0 fixture
.model fixture sw(vt=0.5 vh=0 ron=1e-3 roff=1e12)

* One transient holds both edges, so its step cap is the 100 Hz one. From
* thi these breakpoints cap the step at a 400th of the 100 kHz period, which
* the demodulation needs there (doc/tolerance.rst).
vstep  STEP 0 pulse(0 1 {thi} {tstep} {tstep} {tstep} {4*tstep})
rstep  STEP 0 1k

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The flip-flops no longer set the step, so the 100 Hz part runs with steps
* of at most a 100th of its period. trtol stays at 0.1, because trtol = 1 left
* the 100 kHz phase 1.5 degrees off (doc/tolerance.rst).
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Counter compiled into the run folder
shell bash $ROOT/rtl/cosim/build.sh

* Plan at 100 Hz in its periods: reset released at 0.125, calibration off
* over [0.75, 1.75), on from 2, measured over [2.25, 3.25); electrode from
* 4, off over [4.75, 5.75), on from 6, measured over [6.25, 7.25); the
* excitation stops at thi = 7.5.
* Plan at 100 kHz in its periods after thi: RESET_N pulsed and released at
* 1.125; electrode off over [4, 5), on from 6, measured over [7, 8);
* calibration from 9, off over [10, 11), on from 12, measured over [13, 14).
* Each 100 kHz window waits a whole period after switch-on, where the
* electrode's double layer settles with a time constant of about 2 us.
let cycles = 1
let f_lo = 100
let f_hi = 100e3
let p_lo = 1/f_lo
let p_hi = 1/f_hi
let t_hi = 7.5*p_lo

let t_reset = 0.125*p_lo
let cal_lo_off = 0.75*p_lo
let cal_lo_on = 2.25*p_lo
let el_lo_off = 4.75*p_lo
let el_lo_on = 6.25*p_lo
let t_on1 = 2*p_lo
let t_off1 = 4*p_lo
let t_on2 = 6*p_lo
let t_sw1 = 4*p_lo

let t_low = t_hi + 0.5*p_hi
let t_rel = t_hi + 1.125*p_hi
let el_hi_off = t_hi + 4*p_hi
let el_hi_on = t_hi + 7*p_hi
let cal_hi_off = t_hi + 10*p_hi
let cal_hi_on = t_hi + 13*p_hi
let t_on3 = t_hi + 6*p_hi
let t_off3 = t_hi + 9*p_hi
let t_on4 = t_hi + 12*p_hi
let t_sw2 = t_hi + 9*p_hi
let t_stop = t_hi + 14*p_hi
let t_max = p_lo/100
let t_step = p_hi/400

alterparam flo = $&f_lo
alterparam fhi = $&f_hi
alterparam thi = $&t_hi
alterparam trst = $&t_reset
alterparam tlow = $&t_low
alterparam trel = $&t_rel
alterparam ton1 = $&t_on1
alterparam toff1 = $&t_off1
alterparam ton2 = $&t_on2
alterparam ton3 = $&t_on3
alterparam toff3 = $&t_off3
alterparam ton4 = $&t_on4
alterparam tsw1 = $&t_sw1
alterparam tsw2 = $&t_sw2
alterparam tstep = $&t_step
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)

setplot const
let cal_lo_frequency_hz = f_lo
let cal_lo_off_start_s = cal_lo_off
let cal_lo_on_start_s = cal_lo_on
let cal_lo_cycles = cycles
let el_lo_frequency_hz = f_lo
let el_lo_off_start_s = el_lo_off
let el_lo_on_start_s = el_lo_on
let el_lo_cycles = cycles
let cal_hi_frequency_hz = f_hi
let cal_hi_off_start_s = cal_hi_off
let cal_hi_on_start_s = cal_hi_on
let cal_hi_cycles = cycles
let el_hi_frequency_hz = f_hi
let el_hi_off_start_s = el_hi_off
let el_hi_on_start_s = el_hi_on
let el_hi_cycles = cycles
print cal_lo_frequency_hz cal_lo_off_start_s cal_lo_on_start_s cal_lo_cycles
print el_lo_frequency_hz el_lo_off_start_s el_lo_on_start_s el_lo_cycles
print cal_hi_frequency_hz cal_hi_off_start_s cal_hi_on_start_s cal_hi_cycles
print el_hi_frequency_hz el_hi_off_start_s el_hi_on_start_s el_hi_cycles
.endc
.end
