retune: electrode phase after calibrating, retuning the reference and returning
* ==========================================================================
* retune.sp   Calibrate, retune, return, reset and measure
* ==========================================================================

* The divider runs as its RTL (receiver_logic), because the figure is a
* calibrated phase and the reset sequence, not the counter's transistors,
* decides it. Icarus runs once a process, so calibration, retune and
* measurement share one transient.
.include cells/receiver.spice
.include cells/divider_logic.spice
.include benches/electrode.sp

.param fexc=10k fretune=7k aexc=20m ton_cal=1 toff_cal=1 tret=1 tback=1
.param trst=0 tlow=1 trel=1 tswap=1

* The operating point is taken with the power-on hold released, the
* channel's settled state, so the windows need not wait for the hold
.nodeset v(xdut.xbias.timer)=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver_logic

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
* returns to its calibration frequency does. The excitation is on over
* [ton_cal, toff_cal) for the calibration and from tret for the electrode.
.func cycles(t) {t < tret ? fexc*t : (t < tback ? fexc*tret + fretune*(t - tret) : fexc*(t - tback))}
bref   REFS 0 V = 0.9 + 0.1*sin(8*pi*cycles(time))
rref   REFS REFIN 10k
bexc   EXC  0 V = 1.25 + ((time >= ton_cal && time < toff_cal) || time >= tret ? aexc*sin(2*pi*cycles(time)) : 0)

* RESET_N released at trst, pulsed low at tlow and released again at trel
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd} {tlow} {vdd} {tlow+10n} 0 {trel} 0 {trel+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* 50 kOhm calibration resistor, then the electrode
* --------------------------------------------------------------------------

rexc   EXC  RE 10
xel    WE   RE electrode
rcal   RE   CALN 50k
cpad   ELEC 0 1p

* Bench switches of 1 mOhm and 1 TOhm swap the calibration resistor for the
* electrode while the excitation is off, as a relay on the test fixture would
vswcal SWCAL 0 pwl(0 1 {tswap} 1 {tswap+10n} 0)
vswel  SWEL  0 pwl(0 0 {tswap} 0 {tswap+10n} 1)
swcal  CALN ELEC SWCAL 0 fixture
swel   WE   ELEC SWEL  0 fixture
.model fixture sw(vt=0.5 vh=0 ron=1e-3 roff=1e12)

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The routed divider's settings stay, because the magnitude error moved by
* 0.021 % at trtol = 1 and by 0.012 % with steps of a 100th of a period,
* against the allowed 0.01 % (doc/tolerance.rst)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15

* Counter compiled into the run folder
shell bash $ROOT/rtl/cosim/build.sh

* Plan in periods of f, from the settled operating point. Calibration off
* over [0.75, 1.75), on from 2, measured over [2.25, 3.25). Excitation off
* and electrode switched in at 4, electrode off over [4.75, 5.75). From 6
* the excitation is on, retuned to 7 kHz for three of its periods, returned
* at tback, RESET_N pulsed and released 1/8 period after a zero crossing,
* measured over [tback+3, tback+4).
let frequency = 10e3
let period = 1/frequency
let cycles = 1
let t_reset = 0.125*period
let cal_off = 0.75*period
let cal_start = 2*period
let cal_on = 2.25*period
let el_switch = 4*period
let el_off = 4.75*period
let t_ret = 6*period
let t_back = t_ret + 3/7e3
let t_low = t_back + 0.5*period
let t_rel = t_back + 1.125*period
let el_on = t_back + 3*period
let t_stop = t_back + 4.1*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_cal = $&cal_start
alterparam toff_cal = $&el_switch
alterparam tswap = $&el_switch
alterparam tret = $&t_ret
alterparam tback = $&t_back
alterparam tlow = $&t_low
alterparam trel = $&t_rel
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)

setplot const
let cal_frequency_hz = frequency
let cal_off_start_s = cal_off
let cal_on_start_s = cal_on
let cal_cycles = cycles
let el_frequency_hz = frequency
let el_off_start_s = el_off
let el_on_start_s = el_on
let el_cycles = cycles
print cal_frequency_hz cal_off_start_s cal_on_start_s cal_cycles
print el_frequency_hz el_off_start_s el_on_start_s el_cycles
.endc
.end
