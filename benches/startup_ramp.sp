startup_ramp: start-up after supply ramps, a stall and dips, judged against the settled channel
* ==========================================================================
* startup_ramp.sp   Start-up after supply ramps, a stall and dips
* ==========================================================================

.include cells/receiver.spice

* --------------------------------------------------------------------------
* Record shape, set for each record
* --------------------------------------------------------------------------

* Supply corners (time, level; a negative level stands for the corner's
* supply), source ramp time and start fraction, start of REFIN's AC part,
* first RESET_N release and a later RESET_N pulse
.param v0=0     t1=1u    v1=-1
.param t2=2u    v2=-1    t3=3u    v3=-1
.param t4=4u    v4=-1    t5=5u    v5=-1
.param tsrc=1u  s0=0     tac=0
.param trel=11u tlow=1   tback=1.1
.func supply(x) {x < 0 ? vdd : x}

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply and bench sources
* --------------------------------------------------------------------------

vdd    VDD   0 pwl(0 {supply(v0)} {t1} {supply(v1)} {t2} {supply(v2)} {t3} {supply(v3)} {t4} {supply(v4)} {t5} {supply(v5)})

* Bench sources ramp from s0 of their level over tsrc
ibias  VDD   IBIAS pwl(0 {s0*1u} {tsrc} 1u)
vcm    VCMS  0 pwl(0 {s0*1.25} {tsrc} 1.25)
rvcm   VCMS  VCMP 10k
vtest  VTS   0 pwl(0 {s0*1.25} {tsrc} 1.25)
rtest  VTS   VTEST 10
vsel   TEST  0 0
vcap   TESTCAP 0 0

* Reference at 4f for f = 10 kHz, scaled like the bench sources, its AC
* part starting from a rising zero crossing at tac
bref   REFS  0 v = (s0 + (1 - s0)*min(time/{tsrc}, 1))*(0.9 + (time >= {tac} ? 0.1*sin(2*pi*40k*(time - {tac})) : 0))
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 {trel} 0 {trel+10n} {vdd} {tlow} {vdd} {tlow+10n} 0 {tback} 0 {tback+10n} {vdd})
rrst   RSTS  RESET_N 1k

* Pad fed through 50 kOhm from 10 mV above VCM, so the booster loop and not
* the source must bring it to VCM
vpad   PADS  0 pwl(0 {s0*1.26} {tsrc} 1.26)
rpad   PADS  ELEC 50k
cpad   ELEC  0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The divider toggled on falling CK4 edges after a fast ramp at trtol = 1
* with the default reltol, abstol and vntol, and at ss still with reltol =
* 1e-4, abstol = 1e-13 and vntol = 1e-7. trtol = 0.5 with those counted
* right at every corner (doc/failure_power_on_ramp.rst). The post checks
* every LO period against four CK4 periods.
.options trtol=0.5 reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* --------------------------------------------------------------------------
* Plan
* --------------------------------------------------------------------------

* A record ends 0.8 ms after its ramp, which holds the release of PON and
* 100 us of settled record at every corner. A later settling stops the
* post, which fails the row.
let frequency = 10e3
let after = 0.8e-3
let t_max = 1e-6

* The dip records start from the operating point at the corner's supply
* and run the clocks for 150 us before the dip. That operating point gives
* the final PBF, DR and pad, and the period of f from 50 us the final
* supply current with the clocks running, which the operating point alone
* lacks. They hold for every record, so no record needs a long tail. RESET_N is released 12.5 us after REFIN's first rising zero
* crossing (midway between rising CK4 edges), and again after the dip at
* the same phase of f, 750 us after the return.
let dip_window = 50e-6
let dip_start = 150e-6
let dip_level = 1.2
let dip_hold = 100e-6
let dip_fall = 1e-6
let first_release = 12.5e-6
let judged = 750e-6
let restored = 160e-6

let stall_level = 1.3
let stall_rise = 10e-6
let stall_hold = 1e-3

let ramp_1us = 1e-6
let ramp_1ms = 1e-3
let stall_end = stall_rise + stall_hold
let ramp_stall = stall_end + stall_rise

let dip_1us_end = dip_start + dip_fall + dip_hold + 1e-6
let dip_1us_low = dip_1us_end + judged
let dip_1us_back = ceil((dip_1us_low + 5e-6 - first_release)*frequency)/frequency + first_release
let dip_10us_end = dip_start + dip_fall + dip_hold + 10e-6
let dip_10us_low = dip_10us_end + judged
let dip_10us_back = ceil((dip_10us_low + 5e-6 - first_release)*frequency)/frequency + first_release

save v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

* --------------------------------------------------------------------------
* Supply ramps of 1 us and 1 ms
* --------------------------------------------------------------------------

let t_stop = ramp_1us + after
let t = ramp_1us + 10e-6
alterparam t1 = $&ramp_1us
alterparam tsrc = $&ramp_1us
alterparam trel = $&t
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_ramp_1us.txt v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

let t_stop = ramp_1ms + after
alterparam t1 = $&ramp_1ms
let t = ramp_1ms + 1e-6
alterparam t2 = $&t
let t = ramp_1ms + 2e-6
alterparam t3 = $&t
let t = ramp_1ms + 3e-6
alterparam t4 = $&t
let t = ramp_1ms + 4e-6
alterparam t5 = $&t
alterparam tsrc = $&ramp_1ms
alterparam tac = $&ramp_1ms
let t = ramp_1ms + 10e-6
alterparam trel = $&t
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_ramp_1ms.txt v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

* --------------------------------------------------------------------------
* Stall at 1.3 V for 1 ms
* --------------------------------------------------------------------------

* REFIN's AC part starts with the last ramp, as it does at the end of the
* 1 ms ramp above. The 1 us ramp already covers a reference present at
* power-on, and 1 ms of clocks would add about 130 CPU s at tt.
let t_stop = ramp_stall + after
let t = stall_rise
alterparam t1 = $&t
alterparam v1 = $&stall_level
alterparam t2 = $&stall_end
alterparam v2 = $&stall_level
alterparam t3 = $&ramp_stall
let t = ramp_stall + 1e-6
alterparam t4 = $&t
let t = ramp_stall + 2e-6
alterparam t5 = $&t
alterparam tsrc = $&stall_rise
alterparam tac = $&ramp_stall
let t = ramp_stall + 10e-6
alterparam trel = $&t
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_stall.txt v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

* --------------------------------------------------------------------------
* Dips to 1.2 V for 100 us, returns of 1 us and 10 us
* --------------------------------------------------------------------------

alterparam v0 = -1
alterparam v1 = -1
alterparam t1 = $&dip_start
let t = dip_start + dip_fall
alterparam t2 = $&t
alterparam v2 = $&dip_level
let t = dip_start + dip_fall + dip_hold
alterparam t3 = $&t
alterparam v3 = $&dip_level
alterparam v4 = -1
alterparam v5 = -1
alterparam s0 = 1
alterparam tsrc = 1e-6
alterparam tac = 0
alterparam trel = $&first_release

let t_stop = dip_1us_back + restored
alterparam t4 = $&dip_1us_end
let t = t_stop + 1e-6
alterparam t5 = $&t
alterparam tlow = $&dip_1us_low
alterparam tback = $&dip_1us_back
reset
tran 50n $&t_stop 0 $&t_max
wrdata tran_dip_1us.txt v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

let t_stop = dip_10us_back + restored
alterparam t4 = $&dip_10us_end
let t = t_stop + 1e-6
alterparam t5 = $&t
alterparam tlow = $&dip_10us_low
alterparam tback = $&dip_10us_back
reset
tran 50n $&t_stop 0 $&t_max
wrdata tran_dip_10us.txt v(vdd) v(refin) v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.ready) v(xdut.xsquare.por)

* --------------------------------------------------------------------------
* Plan for the post
* --------------------------------------------------------------------------

setplot const
let startup_ramp_frequency_hz = frequency
let ramp_1us_end_s = ramp_1us
let ramp_1ms_end_s = ramp_1ms
let stall_end_s = ramp_stall
let dip_window_s = dip_window
let dip_start_s = dip_start
let dip_1us_end_s = dip_1us_end
let dip_1us_low_s = dip_1us_low
let dip_1us_back_s = dip_1us_back
let dip_10us_end_s = dip_10us_end
let dip_10us_low_s = dip_10us_low
let dip_10us_back_s = dip_10us_back
print startup_ramp_frequency_hz ramp_1us_end_s ramp_1ms_end_s stall_end_s dip_window_s dip_start_s
print dip_1us_end_s dip_1us_low_s dip_1us_back_s dip_10us_end_s dip_10us_low_s dip_10us_back_s
.endc
.end
