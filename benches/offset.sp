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

* With the default trtol of 7 the time step strides across CK4 edges and the
* Johnson counter takes states it never has on silicon, so trtol is cut.
.options trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15
save outip outin outqp outqn

* Plan, in periods of f: reset released midway between CK4 edges, outputs
* averaged over [1, 3)
let frequency = 10e3
let period = 1/frequency
let t_reset = 0.375*period
let t_meas = 1*period
let cycles = 2
let t_stop = 3*period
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
