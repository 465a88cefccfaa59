offset: mixer output offset with the excitation off, 10 kHz
* ==========================================================================
* offset.sp   Mixer output offset, excitation off
* ==========================================================================

.include cells/receiver.spice

.param fexc=10k trst=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* --------------------------------------------------------------------------
* Supply, bias, static pins
* --------------------------------------------------------------------------

vdd    VDD   0 {vdd}
ibias  VDD   IBIAS 1u
vcm    VCMS  0 1.25
rvcm   VCMS  VCMP 10k
vtest  VTEST 0 1.25
vsel   TEST  0 0
vcap   TESTCAP 0 0

* --------------------------------------------------------------------------
* Reference at 4f and divider reset
* --------------------------------------------------------------------------

vref   REFS  0 sin(0.9 0.1 {4*fexc})
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS  RESET_N 1k

* --------------------------------------------------------------------------
* Pad at rest, 50 kOhm to VCM
* --------------------------------------------------------------------------

vpad   PADS  0 1.25
rpad   PADS  ELEC 50k

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* reltol = 1e-3 with trtol = 0.1 and steps of at most a 400th of a period
* kept the divider right at tt, the only corner of the row's samples
* (doc/failure_divider_trtol.rst)
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15
save outip outin outqp outqn

* Plan, in periods of f: reset released midway between CK4 edges, outputs
* averaged over [0.75, 1.75)
let frequency = 10e3
let period = 1/frequency
let t_reset = 0.125*period
let t_meas = 0.75*period
let cycles = 1
let t_stop = 1.75*period
let t_max = period/400
alterparam fexc = $&frequency
alterparam trst = $&t_reset
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_off.txt v(outip) v(outin) v(outqp) v(outqn)

setplot const
let frequency_hz = frequency
let start_s = t_meas
print frequency_hz start_s cycles
.endc
.end
