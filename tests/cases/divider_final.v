/* Routed divider in the flow's netlist form, for the generator's tests */
module divider (CK4,
    LOI,
    LOIB,
    LOQ,
    LOQB,
    RESET_N);
 input CK4;
 output LOI;
 output LOIB;
 output LOQ;
 output LOQB;
 input RESET_N;

 wire tie_low;
 wire load_i;
 wire load_q;
 wire q_i;
 wire q_n_i;
 wire q_n_q;
 wire q_q;
 wire clk_leaf_i;
 wire clk_leaf_q;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
 sky130_fd_sc_hd__conb_1 tie (.LO(tie_low));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_i (.A(CK4),
    .X(clk_leaf_i));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_q (.A(CK4),
    .X(clk_leaf_q));
 sky130_fd_sc_hd__diode_2 ANTENNA_ff_i_D (.DIODE(q_n_q));
 // Drivers
 sky130_fd_sc_hd__clkbuf_2 drive_i (.A(q_i),
    .X(LOI));
 sky130_fd_sc_hd__clkbuf_2 drive_ib (.A(q_n_i),
    .X(LOIB));
 sky130_fd_sc_hd__clkbuf_2 drive_q (.A(q_q),
    .X(LOQ));
 sky130_fd_sc_hd__clkbuf_2 drive_qb (.A(q_n_q),
    .X(LOQB));
 sky130_fd_sc_hd__nand2b_1 dummy_i (.A_N(q_n_i),
    .B(tie_low),
    .Y(load_i));
 sky130_fd_sc_hd__nand2b_1 dummy_q (.A_N(q_q),
    .B(tie_low),
    .Y(load_q));
 (* keep = 1 *)
 sky130_fd_sc_hd__dfrbp_1 ff_i (.D(q_n_q),
    .Q(q_i),
    .Q_N(q_n_i),
    .RESET_B(RESET_N),
    .CLK(clk_leaf_i));
 sky130_fd_sc_hd__dfrbp_1 ff_q (.D(q_i),
    .Q(q_q),
    .Q_N(q_n_q),
    .RESET_B(RESET_N),
    .CLK(clk_leaf_q));
endmodule
