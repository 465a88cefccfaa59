lo_drift: LOI phase drift after power-up at 400 Hz, release on a REFIN peak
* ==========================================================================
* lo_drift.sp   LOI phase after power-up, 400 Hz reference
* ==========================================================================

.param phase_ref=0 trst=1 aref=0.1

xsquare REFIN CK4 VDD 0 ref_squarer
xdiv    CK4 RESET_N LOI LOIB LOQ LOQB VDDD 0 divider

* --------------------------------------------------------------------------
* Supply ramp, reference and divider reset
* --------------------------------------------------------------------------

* The divider has a supply source of its own, so that the squarer's current
* can be read alone
vdd    VDD  0 pwl(0 0 10u {vdd})
vddd   VDDD 0 pwl(0 0 10u {vdd})
vref   REFS 0 sin(0.9 {aref} 400 0 0 {phase_ref})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS RESET_N 1k

* --------------------------------------------------------------------------
* Channel loads
* --------------------------------------------------------------------------

* Each LO net drives two mixer switch gates, with drains and sources held
* near the mixer's output and current-input levels
vout   SWD  0 1.2
vin    SWS  0 0.5
xli1   SWD  LOI  SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xli2   SWD  LOI  SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib1  SWD  LOIB SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib2  SWD  LOIB SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlq1   SWD  LOQ  SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlq2   SWD  LOQ  SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlqb1  SWD  LOQB SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlqb2  SWD  LOQB SWS 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_ck4  CK4  0 10f
cw_loi  LOI  0 15f
cw_loib LOIB 0 15f
cw_loq  LOQ  0 15f
cw_loqb LOQB 0 15f

* trtol = 0.1 alone still lets the divider miscount at 400 Hz, so reltol is
* cut as well (doc/failure_divider_reltol.rst)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

let frequency = 100
let reference = 4*frequency
let period = 1/frequency
let span = 200e-3
let cycles = 1

* Release time of the power-on bias, from a short run with the reference at
* zero phase. The timer does not see REFIN, so the long run releases at the
* same time, which it measures again.
save v(vdd) v(xsquare.por)
tran 50n 1m 0 1u uic
meas tran supply find v(vdd) at=0.9m
let half = supply/2
meas tran release when v(xsquare.por)=$&half fall=1
setplot const
let half = tran1.half
let release = tran1.release

* Reference phase that puts the release on the negative peak of REFIN. Short
* runs from either peak settled more slowly from this one at every corner.
let peak = 270
let turns = reference*release
let phase = peak - 360*(turns - floor(turns))
alterparam phase_ref = $&phase

* RESET_N released at the first falling crossing of REFIN after 1 ms, which is
* one eighth of a period of f after a rising crossing, midway between rising
* CK4 edges
let offset = phase/360
let crossing = floor(reference*1e-3 - 0.5 + offset) + 1
let t_reset = (crossing + 0.5 - offset)/reference
alterparam trst = $&t_reset

* Windows of one period of f, from the release of RESET_N and 200 ms later
let t_start = t_reset
let t_end = t_reset + span
let t_stop = t_end + period + 0.5/reference
let t_max = 5e-6
reset
save v(loi) v(xsquare.por) vdd#branch
tran 50n $&t_stop 0 $&t_max uic
meas tran release_again when v(xsquare.por)=$&half fall=1
meas tran squarer_current avg vdd#branch from=$&t_end to=$&t_stop
wrdata tran_lo.txt v(loi)

setplot const
let turns = reference*tran2.release_again + offset
let release_refin_deg = 360*(turns - floor(turns))
let lo_frequency_hz = frequency
let lo_cycles = cycles
let lo_start_s = t_start
let lo_end_s = t_end
let lo_edge_s = t_reset + 0.5/reference
let release_us = 1e6*tran2.release_again
let squarer_current_ua = -1e6*tran2.squarer_current
print lo_frequency_hz lo_cycles lo_start_s lo_end_s lo_edge_s
print release_us release_refin_deg squarer_current_ua
.endc
.end
