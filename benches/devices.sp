devices: gate-source voltages of the planned devices at their currents
* ==========================================================================
* devices.sp   Device data for the headroom stack
* ==========================================================================

vdd  VDD 0 {vdd}
vcm  X   0 1.25

* Diode and mirror legs, 2 x (W 8, L 20) at 5 uA
id1  VDD D   5u
xd1  D   D   DM  0   sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6
xd2  DM  D   0   0   sky130_fd_pr__nfet_01v8     w=8  l=20  ad=2.32 as=2.32 pd=16.6 ps=16.6

* M_CG at 5 uA, well tied to source, against pfet_01v8 of the same size
icg  CG  0   5u
xcg  CG  CG  X   X   sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
ich  CGH 0   5u
xch  CGH CGH X   X   sky130_fd_pr__pfet_01v8     w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Current-source unit at 1 uA, and a copy at M1's drain voltage
ipb  PB  0   1u
xpb  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6
xpc  X   PB  VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=16  ad=2.32 as=2.32 pd=16.6 ps=16.6

* Bias diode unit at 1 uA
inb  VDD NB  1u
xnb  NB  NB  0   0   sky130_fd_pr__nfet_01v8     w=2  l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let diode_vgs_v = v(d)
let mcg_lvt_vsg_v = 1.25 - v(cg)
let mcg_std_vsg_v = 1.25 - v(cgh)
let cg_level_v = v(cg)
let source_unit_vsg_v = v(vdd) - v(pb)
let bias_unit_vgs_v = v(nb)
let mcg_drain_headroom_v = 1.25 - v(d)
let source_unit_vsd_v = v(vdd) - 1.25
let source_unit_vdsat_v = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
print diode_vgs_v mcg_lvt_vsg_v mcg_std_vsg_v cg_level_v source_unit_vsg_v bias_unit_vgs_v mcg_drain_headroom_v
let source_unit_margin_v = source_unit_vsd_v - source_unit_vdsat_v
print source_unit_vsd_v source_unit_vdsat_v source_unit_margin_v
.endc
.end
