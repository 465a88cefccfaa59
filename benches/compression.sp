primereceiver compression bench
* ==========================================================================
* compression.sp   Channel 1 dB compression at 100 kHz
* ==========================================================================

.include cells/receiver.spice

* --------------------------------------------------------------------------
* Plan
* --------------------------------------------------------------------------

.param f          = 100k
.param t_release  = 5u
.param t_off      = 20u
.param cycles     = 2
.param t_excite   = {t_off + cycles/f}
.param t_on       = {t_excite + 1/f}
.param t_stop     = {t_on + cycles/f}
.param amp_ua     = 0.5
.param r_pad      = 100k

.csparam frequency = {f}
.csparam off_start = {t_off}
.csparam on_start  = {t_on}
.csparam window    = {cycles}
.csparam stop      = {t_stop}

* --------------------------------------------------------------------------
* Supply, bias and static pins
* --------------------------------------------------------------------------

vdd      vdd      0  {vdd}
ibias    vdd      ibias  1u
vvcm     vcm_src  0  1.25
rvcm     vcm_src  vcm  10k
vvtest   vtest    0  1.25
vtestpin test     0  0
vtestcap testcap  0  0

* --------------------------------------------------------------------------
* Reference clock and reset
* --------------------------------------------------------------------------

vref     ref_src  0  dc {vdd/2} sin({vdd/2} 0.1 {4*f})
rref     ref_src  refin  10k
vreset   rst_src  0  pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
rreset   rst_src  reset_n  1k

* --------------------------------------------------------------------------
* Pad current, amp_ua peak through 100 kOhm from VCM
* --------------------------------------------------------------------------

vpad     pad_src  0  dc 1.25 sin(1.25 {amp_ua*1e-6*r_pad} {f} {t_excite})
rpad     pad_src  elec  {r_pad}

* --------------------------------------------------------------------------
* Channel and output loads
* --------------------------------------------------------------------------

xrx vdd 0 ibias vcm elec vtest test testcap refin reset_n outip outin outqp outqn receiver
cip  outip  0  2p
cin  outin  0  2p
cqp  outqp  0  2p
cqn  outqn  0  2p

.control
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn

* Transients of rising amplitude, uA peak
compose amplitudes values 0.5 2.5 4.0 5.5 7.0 8.5
let index = 0
foreach n 1 2 3 4 5 6
  let amplitude = amplitudes[index]
  alterparam amp_ua = $&amplitude
  reset
  tran 10n $&stop 0 10n
  wrdata tran_a{$n}.txt v(outip) v(outin) v(outqp) v(outqn)

  let a{$n}_amplitude_ua = amplitude
  let a{$n}_frequency_hz = frequency
  let a{$n}_off_start_s  = off_start
  let a{$n}_on_start_s   = on_start
  let a{$n}_cycles       = window
  print a{$n}_amplitude_ua a{$n}_frequency_hz a{$n}_off_start_s a{$n}_on_start_s a{$n}_cycles
  let index = index + 1
end
.endc

.end
