* Subcircuit headers of the kit cells that divider_final.v uses, in the
* kit's port order; the generator reads nothing else of a cell
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dfrbp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q Q_N
.ends
.subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__nand2b_1 A_N B VGND VNB VPB VPWR Y
.ends
