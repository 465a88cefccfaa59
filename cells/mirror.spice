* ==========================================================================
* mirror.spice   Cascoded NMOS mirror legs for the two mixers
* ==========================================================================

.subckt mirror D DR VBC ISI IRI ISQ IRQ VSS

* Each leg copies its diode at ratio 1. Every device is its own instance so
* that each leg draws its own mismatch. The layout's shorted dummies at the
* row ends are dropped by LVS and not listed here.

* Signal leg, I mixer
* Lower half of the diode's 40 um, split because the model bins end at L = 20.2 um
xbisi isim  D    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Upper half of the 40 um, which keeps flicker noise down
xtisi isix  D    isim  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Short cascode, saturated at 0.1 V, so the leg holds its current with the mixer output down to 0.7 V at ss
xcisi ISI   VBC  isix  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Signal leg, Q mixer
* Lower half of the 40 um, as in the I leg
xbisq isqm  D    VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Upper half of the 40 um
xtisq isqx  D    isqm  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Cascode as in the I leg
xcisq ISQ   VBC  isqx  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Replica leg, I mixer
* Lower half, equal to the signal leg, so both inputs of the quad carry the same DC
xbiri irim  DR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Upper half, equal to the signal leg
xtiri irix  DR   irim  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Cascode equal to the signal leg's
xciri IRI   VBC  irix  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* Replica leg, Q mixer
* Lower half, equal to the signal leg
xbirq irqm  DR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Upper half, equal to the signal leg
xtirq irqx  DR   irqm  VSS  sky130_fd_pr__nfet_01v8 w=8    l=20  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Cascode equal to the signal leg's
xcirq IRQ   VBC  irqx  VSS  sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

.ends mirror
