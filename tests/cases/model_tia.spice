* tia, extracted by Magic (excerpt)
.subckt tia X SENSE VCM BST CG D DR PB NB PON VDD VSS
X0 X pbf VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X1 D CG X X sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 rp1 rp2 VSS sky130_fd_pr__res_high_po_0p35 l=99.08
X3 DR VSS sky130_fd_pr__cap_mim_m3_1 l=28.69 w=28.69
X4 xr pbf VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X5 PB rp1 VSS sky130_fd_pr__res_high_po_0p35 l=99.08
X6 rp2 pbf VSS sky130_fd_pr__res_high_po_0p35 l=99.08
X7 drd rf1 VSS sky130_fd_pr__res_high_po_0p35 l=99.08
X8 rf1 DR VSS sky130_fd_pr__res_high_po_0p35 l=99.08
X9 xr CG drd xr sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X10 D D nd VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X11 drd drd ndr VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X12 n1 SENSE nt VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X13 VSS NB nt VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X14 n2 nz VSS sky130_fd_pr__res_high_po_0p35 l=60
X15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=51.16 ps=366.18 w=8 l=16
X16 DR PON drd VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
+ m=1
.ends tia
