admittance: electrode admittance at 10 kHz after one-point calibration
* ==========================================================================
* admittance.sp   Calibrated electrode admittance, 10 kHz
* ==========================================================================

* The divider runs as its RTL (receiver_logic), because the figure is a
* calibrated ratio through one LO and no transistor of the counter decides
* it. Icarus runs once a process, so calibration and electrode share one
* transient.
.include cells/receiver.spice
.include cells/divider_logic.spice
.include benches/electrode.sp

.param fexc=10k aexc=20m trst=0 ton_cal=0 toff_cal=0 ton_el=0 tswap=0

* The operating point is taken with the power-on hold released, the
* channel's settled state, so the windows need not wait for the hold
.nodeset v(xdut.xbias.timer)=0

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
* Reference at 4f and divider reset
* --------------------------------------------------------------------------

vref   REFS 0 sin(0.9 0.1 {4*fexc})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Excitation: 50 kOhm calibration resistor, then the electrode
* --------------------------------------------------------------------------

* Three tones in series from one time base. The second cancels the first
* after a whole number of periods, so the excitation stops and restarts at
* rising zero crossings and stays coherent with the reference.
vexcc  EXC  EX1 sin(1.25 {aexc} {fexc} {ton_cal})
vstop  EX1  EX2 sin(0 {-aexc} {fexc} {toff_cal})
vexce  EX2  0   sin(0 {aexc} {fexc} {ton_el})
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

* Plan in periods of f, from the settled operating point: calibration off
* over [0.75, 1.75), on from 2, measured over [2.25, 3.25); excitation off
* and electrode switched in at 4; electrode off over [4.75, 5.75), on from
* 6, measured over [6.25, 7.25)
let frequency = 10e3
let period = 1/frequency
let cycles = 1
let t_reset = 0.125*period
let cal_off = 0.75*period
let cal_start = 2*period
let cal_on = 2.25*period
let el_switch = 4*period
let el_off = 4.75*period
let el_start = 6*period
let el_on = 6.25*period
let t_stop = 7.25*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset
alterparam ton_cal = $&cal_start
alterparam toff_cal = $&el_switch
alterparam tswap = $&el_switch
alterparam ton_el = $&el_start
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
