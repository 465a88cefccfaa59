compression: channel input amplitude at output 1 dB compression, 100 kHz
* ==========================================================================
* compression.sp   Channel 1 dB compression at 100 kHz
* ==========================================================================

.include cells/receiver.spice

.param fexc=100k trst=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 t1=1 t2=1 t3=1 t4=1 t5=1 t6=1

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

* Pad current steps from a1 to a6 uA peak through 100 kOhm. Each source adds
* one step at a whole number of periods, so their sum stays one coherent sine.
vexc1  EXC   S1    sin(1.25 {0.1*a1}        {fexc} {t1})
vexc2  S1    S2    sin(0    {0.1*(a2 - a1)} {fexc} {t2})
vexc3  S2    S3    sin(0    {0.1*(a3 - a2)} {fexc} {t3})
vexc4  S3    S4    sin(0    {0.1*(a4 - a3)} {fexc} {t4})
vexc5  S4    S5    sin(0    {0.1*(a5 - a4)} {fexc} {t5})
vexc6  S5    0     sin(0    {0.1*(a6 - a5)} {fexc} {t6})
rexc   EXC   ELEC 100k

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* reltol = 1e-3 with trtol = 0.1 and steps of at most a 500th of a period;
* the gain is taken from the magnitude of the demodulated output
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.1

.control
set wr_singlescale
set wr_vecnames

* Fifteen digits, because steps of a picosecond at tens of milliseconds
* repeat in the time column with signoff's ten
set numdgt=15
save outip outin outqp outqn

* Plan, in periods of f: reset released midway between CK4 edges, excitation
* off over [1, 2), amplitude n from 2n and measured over [2n + 1, 2n + 2)
let frequency = 100e3
let period = 1/frequency
let t_reset = 0.375*period
let t_off = 1*period
let cycles = 1
let t_stop = 14*period
let t_max = period/500
alterparam fexc = $&frequency
alterparam trst = $&t_reset

* Pad current amplitudes in uA peak. The top two overdrive the common-gate
* branch, whose bias is 5 uA, so the 1 dB point is measured and not bounded.
compose amplitudes values 0.5 2.5 4.0 5.5 7.0 8.5
let index = 0
foreach n 1 2 3 4 5 6
  setplot const
  let amplitude = amplitudes[index]
  let index = index + 1
  let t_on = 2*index*period
  let a{$n}_amplitude_ua = amplitude
  let a{$n}_frequency_hz = frequency
  let a{$n}_off_start_s = t_off
  let a{$n}_on_start_s = t_on + period
  let a{$n}_cycles = cycles
  print a{$n}_amplitude_ua a{$n}_frequency_hz a{$n}_off_start_s a{$n}_on_start_s a{$n}_cycles
  alterparam a{$n} = $&amplitude
  alterparam t{$n} = $&t_on
end

reset
tran $&t_max $&t_stop 0 $&t_max
wrdata tran_steps.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp)
.endc
.end
