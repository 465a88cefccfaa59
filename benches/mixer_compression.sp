mixer_compression: mixer 1 dB compression at 100 kHz, fed from mirror legs
* ==========================================================================
* mixer_compression.sp   Mixer alone, 1 dB compression at 100 kHz
* ==========================================================================

.include cells/mixer.spice
.include cells/mirror.spice
.include cells/bias.spice

.param fexc=100k amp_ua=0.5 ton=0

xdut   IS IR LO LOB OUTP OUTN VDD 0 mixer

* --------------------------------------------------------------------------
* Supply and mirror legs
* --------------------------------------------------------------------------

vdd    VDD    0 {vdd}
ibias  VDD    IBIAS 1u
xbias  IBIAS  PB NB VBC PON DR VDD 0 bias

* The Q mixer is left out, so its two legs draw from VDD
xmirror D DR VBC IS IR VDD VDD 0 mirror

* --------------------------------------------------------------------------
* Diodes of the TIA, fed as by the common-gate drains
* --------------------------------------------------------------------------

* Signal diode: 5 uA plus amp_ua peak from ton, through the drain's own
* output resistance and capacitance
iin    VDD    D  dc 5u sin(5u {amp_ua*1u} {fexc} {ton})
rin    D      0  200meg
cin    D      0  50f
xmd1   D      D  ND  0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmd2   ND     D  0   0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Replica diode at 5 uA
irin   VDD    DR dc 5u
rrin   DR     0  200meg
crin   DR     0  50f
xmdr1  DR     DR NDR 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmdr2  NDR    DR 0   0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* --------------------------------------------------------------------------
* LO through 1 kOhm with 1 ns edges, outputs loaded as in the channel
* --------------------------------------------------------------------------

vlo    LOS    0   pulse(0 {vdd} 0 1n 1n {0.5/fexc-1n} {1/fexc})
rlo    LOS    LO  1k
vlob   LOBS   0   pulse({vdd} 0 0 1n 1n {0.5/fexc-1n} {1/fexc})
rlob   LOBS   LOB 1k

coutp  OUTP   0 2p
coutn  OUTN   0 2p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save outp outn

* Plan, in periods of f: excitation off over [1, 2), on from 2, measured
* over [3, 4)
let frequency = 100e3
let period = 1/frequency
let t_off = 1*period
let t_on = 2*period
let t_meas = 3*period
let cycles = 1
let t_stop = 4*period
let t_max = period/500
alterparam fexc = $&frequency
alterparam ton = $&t_on

* Signal diode amplitudes in uA peak. The top ones take the leg below zero
* current, so the 1 dB point is measured and not bounded.
compose amplitudes values 0.5 2.0 3.5 5.0 6.0 7.0 8.0
let index = 0
foreach n 1 2 3 4 5 6 7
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
  wrdata tran_a{$n}.txt v(outp) v(outn)
end
.endc
.end
