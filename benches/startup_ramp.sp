startup_ramp: start-up after supply ramps of 1 us, 10 us and 1 ms
* ==========================================================================
* startup_ramp.sp   Start-up from supply ramps of 1 us to 1 ms
* ==========================================================================

.include cells/receiver.spice

.param tramp=1u

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply and bench sources, all ramped from 0 V over tramp
* --------------------------------------------------------------------------

vdd    VDD   0 pwl(0 0 {tramp} {vdd})
ibias  VDD   IBIAS pwl(0 0 {tramp} 1u)
vcm    VCMS  0 pwl(0 0 {tramp} 1.25)
rvcm   VCMS  VCMP 10k
vtest  VTS   0 pwl(0 0 {tramp} 1.25)
rtest  VTS   VTEST 10
vsel   TEST  0 0
vcap   TESTCAP 0 0

* Reference at 4f for f = 10 kHz, scaled with the supply during the ramp.
* RESET_N is released 10 us after the end of the ramp.
bref   REFS  0 v = min(time/{tramp}, 1)*(0.9 + 0.1*sin(2*pi*40k*time))
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 {tramp+10u} 0 {tramp+10.01u} {vdd})
rrst   RSTS  RESET_N 1k

* Pad fed through 50 kOhm from 10 mV above VCM, so the booster loop and not
* the source must bring it to VCM
vpad   PADS  0 pwl(0 0 {tramp} 1.26)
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

* Each record runs 0.8 ms past the end of its ramp, so the release of PON
* and the 100 us final window are inside it. A later settling stops the
* post, which fails the row.
let frequency = 10e3
let after = 0.8e-3
let t_max = 1e-6
let ramps = vector(3)
let ramps[0] = 1e-6
let ramps[1] = 10e-6
let ramps[2] = 1e-3

save v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xsquare.por)

let ramp = ramps[0]
let t_stop = ramp + after
alterparam tramp = $&ramp
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_ramp_1us.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xsquare.por)

let ramp = ramps[1]
let t_stop = ramp + after
alterparam tramp = $&ramp
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_ramp_10us.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xsquare.por)

let ramp = ramps[2]
let t_stop = ramp + after
alterparam tramp = $&ramp
reset
tran 50n $&t_stop 0 $&t_max uic
wrdata tran_ramp_1ms.txt v(elec) v(xdut.xtia.pbf) v(xdut.dr) i(vdd) v(xdut.ck4) v(xdut.loi) v(xdut.loq) v(xdut.loib) v(xdut.loqb) v(xdut.pon) v(xdut.xbias.det) v(xdut.xsquare.por)

* Supply current is judged over whole periods of f
setplot const
let startup_ramp_frequency_hz = frequency
let ramp_1us_s = ramps[0]
let ramp_10us_s = ramps[1]
let ramp_1ms_s = ramps[2]
print startup_ramp_frequency_hz ramp_1us_s ramp_10us_s ramp_1ms_s
.endc
.end
