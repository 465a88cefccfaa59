primereceiver offset bench
* ==========================================================================
* offset.sp   Mixer output offset with the excitation off
* ==========================================================================

.include cells/receiver.spice

* --------------------------------------------------------------------------
* Plan
* --------------------------------------------------------------------------

.param f          = 10k
.param t_release  = 20u
.param t_start    = 100u
.param cycles     = 2
.param t_stop     = {t_start + cycles/f}

.csparam frequency = {f}
.csparam start     = {t_start}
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
* Pad at rest, 50 kOhm to VCM
* --------------------------------------------------------------------------

vpad     pad_src  0  1.25
rpad     pad_src  elec  50k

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

tran 20n $&stop 0 20n
wrdata tran_off.txt v(outip) v(outin) v(outqp) v(outqn)

let frequency_hz = frequency
let start_s      = start
let cycles       = window
print frequency_hz start_s cycles
.endc

.end
