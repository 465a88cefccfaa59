plot_compression: demodulated output against pad current amplitude at 100 kHz
* ==========================================================================
* plot_compression.sp   Compression sweep at 100 kHz for the datasheet
* ==========================================================================

.include cells/receiver.spice

.param fexc=100k amp_ua=0.5 ton=0 trst=0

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
* Pad current of amp_ua peak, through 100 kOhm from VCM
* --------------------------------------------------------------------------

vexc   EXC   0 sin(1.25 {amp_ua*0.1} {fexc} {ton})
rexc   EXC   ELEC 100k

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

* Plan, in periods of f: reset released midway between CK4 edges, excitation
* off over [1, 2), on from 2, measured over [3, 4)
let frequency = 100e3
let period = 1/frequency
let t_reset = 0.375*period
let t_off = 1*period
let t_on = 2*period
let t_meas = 3*period
let cycles = 1
let t_stop = 4*period
let t_max = period/500
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset

* Pad current amplitudes in uA peak, the smallest as the small-signal
* reference, closer together around the knee near 7 uA
compose amplitudes values 0.5 1.5 2.5 3.5 4.5 5.5 6.0 6.5 7.0 7.5 8.5 10.0
let index = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12
  setplot const
  let amplitude = amplitudes[index]
  let index = index + 1
  let a{$n}_amplitude_ua = amplitude
  let a{$n}_frequency_hz = frequency
  let a{$n}_off_start_s = t_off
  let a{$n}_on_start_s = t_meas
  let a{$n}_cycles = cycles
  print a{$n}_amplitude_ua a{$n}_frequency_hz a{$n}_off_start_s a{$n}_on_start_s a{$n}_cycles

  alterparam amp_ua = $&amplitude
  reset
  tran $&t_max $&t_stop 0 $&t_max
  wrdata tran_a{$n}.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)
end
.endc
.end
