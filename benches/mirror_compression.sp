mirror_compression: mirror signal legs at 1 dB compression, 100 kHz
* ==========================================================================
* mirror_compression.sp   Mirror signal legs, 1 dB compression at 100 kHz
* ==========================================================================

.include cells/bias.spice

.param fexc=100k amp_ua=0.5

xdut D DR VBC ISI IRI ISQ IRQ 0 mirror

* --------------------------------------------------------------------------
* Supply and cascode bias
* --------------------------------------------------------------------------

vdd    VDD   0 {vdd}
ibias  VDD   IBIAS 1u
xbias  IBIAS PB NB VBC PON DR VDD 0 bias

* --------------------------------------------------------------------------
* Diodes as in the tia, fed like the common-gate drain
* --------------------------------------------------------------------------

* 10 MOhm stands for the output resistance of the common-gate branch
isig   VDD   D   dc 5u sin(5u {amp_ua*1e-6} {fexc})
rsig   VDD   D   10meg
xmd1   D     D   ND    0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2   ND    D   0     0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

irep   VDD   DR  5u
rrep   VDD   DR  10meg
xmr1   DR    DR  NR    0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2   NR    DR  0     0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Mixer loads: a switch held on, 82 kOhm to VDD, 2 pF
* --------------------------------------------------------------------------

vgate  VG    0   {vdd}
rgate  VG    G   100k

xssi   OSI   G   ISI   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsi   VDD   OSI 0       sky130_fd_pr__res_high_po w=1.41 l=354.8
csi    OSI   0   2p

xssq   OSQ   G   ISQ   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsq   VDD   OSQ 0       sky130_fd_pr__res_high_po w=1.41 l=354.8
csq    OSQ   0   2p

xsri   ORI   G   IRI   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlri   VDD   ORI 0       sky130_fd_pr__res_high_po w=1.41 l=354.8
cri    ORI   0   2p

xsrq   ORQ   G   IRQ   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrq   VDD   ORQ 0       sky130_fd_pr__res_high_po w=1.41 l=354.8
crq    ORQ   0   2p

.control
set wr_singlescale
set wr_vecnames
save osi osq

* Two settling periods, then two measured
let frequency = 100e3
let period = 1/frequency
let t_start = 2*period
let cycles = 2
let t_stop = t_start + cycles*period
let t_max = period/400
alterparam fexc = $&frequency

* Input amplitudes in uA peak. The diode's bias is 5 uA, so the top ones cut
* the legs off over part of each period and the 1 dB point is measured.
compose amplitudes values 0.5 2.0 3.0 3.5 4.0 4.5 5.0 5.5 6.0 7.0 8.0
let index = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11
  setplot const
  let amplitude = amplitudes[index]
  let index = index + 1
  let a{$n}_amplitude_ua = amplitude
  let a{$n}_frequency_hz = frequency
  let a{$n}_start_s = t_start
  let a{$n}_cycles = cycles
  print a{$n}_amplitude_ua a{$n}_frequency_hz a{$n}_start_s a{$n}_cycles

  alterparam amp_ua = $&amplitude
  reset
  tran $&t_max $&t_stop 0 $&t_max
  wrdata tran_a{$n}.txt v(osi) v(osq)
end
.endc
.end
