* ==========================================================================
* mirror.spice   Cascoded NMOS mirror legs for the two mixers
* ==========================================================================

.subckt mirror D DR VBC ISI IRI ISQ IRQ VSS

* Each leg copies its diode at ratio 1. The two 20 um devices in series
* make the 40 um length of the diode, because the nfet_01v8 model bins end
* at L = 20.2 um. Every device is its own instance so that each leg draws
* its own mismatch.
*
* The W = 8, L = 1 cascodes saturate at about 0.1 V, so a leg holds its
* current with the mixer output down to 0.7 V at ss and 0 C. Their gate VBC
* sets the leg drains near 0.48 V.

* Signal leg, I mixer
xbisi isim  D    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xtisi isix  D    isim  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xcisi ISI   VBC  isix  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Signal leg, Q mixer
xbisq isqm  D    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xtisq isqx  D    isqm  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xcisq ISQ   VBC  isqx  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Replica leg, I mixer
xbiri irim  DR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xtiri irix  DR   irim  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xciri IRI   VBC  irix  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Replica leg, Q mixer
xbirq irqm  DR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xtirq irqx  DR   irqm  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
xcirq IRQ   VBC  irqx  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Wire loads (estimates, before layout)
cw_isix isix VSS 5f
cw_isqx isqx VSS 5f
cw_irix irix VSS 5f
cw_irqx irqx VSS 5f

.ends mirror
