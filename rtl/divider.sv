// ==========================================================================
// divider.sv   Johnson divide-by-4 and LO drivers
// ==========================================================================

// Every cell is a kit cell named here and kept, and the flow marks each one
// dont_touch. Synthesis would otherwise map the counter onto Q-only
// flip-flops with inverters, drop the dummy loads and resize the drivers,
// and the I and Q edges would no longer see equal loads and delays.

module divider (
    input  wire CK4,
    input  wire RESET_N,
    output wire LOI,
    output wire LOIB,
    output wire LOQ,
    output wire LOQB
);

    wire q_i;
    wire q_n_i;
    wire q_q;
    wire q_n_q;
    wire load_i;
    wire load_q;

    // ----------------------------------------------------------------------
    // Johnson counter
    // ----------------------------------------------------------------------

    // Both stages reset low, so Q_N of the second stage feeds a 1 into the
    // first. LOI rises on the first CK4 edge after RESET_N is released and
    // LOQ one CK4 period later.
    (* keep *) sky130_fd_sc_hd__dfrbp_1 ff_i (
        .CLK(CK4), .D(q_n_q), .RESET_B(RESET_N), .Q(q_i), .Q_N(q_n_i)
    );
    (* keep *) sky130_fd_sc_hd__dfrbp_1 ff_q (
        .CLK(CK4), .D(q_i), .RESET_B(RESET_N), .Q(q_q), .Q_N(q_n_q)
    );

    // q_i and q_n_q each drive a D input. The other two outputs get the A_N
    // input of a nand2b_1, the same 0.42 um inverter, as a dummy load.
    (* keep *) sky130_fd_sc_hd__nand2b_1 dummy_i (
        .A_N(q_n_i), .B(1'b0), .Y(load_i)
    );
    (* keep *) sky130_fd_sc_hd__nand2b_1 dummy_q (
        .A_N(q_q), .B(1'b0), .Y(load_q)
    );

    // ----------------------------------------------------------------------
    // LO drivers
    // ----------------------------------------------------------------------

    (* keep *) sky130_fd_sc_hd__clkbuf_2 drive_i  (.A(q_i),   .X(LOI));
    (* keep *) sky130_fd_sc_hd__clkbuf_2 drive_ib (.A(q_n_i), .X(LOIB));
    (* keep *) sky130_fd_sc_hd__clkbuf_2 drive_q  (.A(q_q),   .X(LOQ));
    (* keep *) sky130_fd_sc_hd__clkbuf_2 drive_qb (.A(q_n_q), .X(LOQB));

endmodule
