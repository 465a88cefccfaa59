// ==========================================================================
// divider_logic.sv   Divider counter for the co-simulated logic view
// ==========================================================================

// The timescale must be set here, because the co-simulation reads its time
// step from the compiled design even where the source has no delays.
`timescale 1ns / 1ps

// The outputs are taken ahead of the LO drivers, which the logic view holds
// as transistors. The RTL's clkbuf_2 are plain buffers in the kit's
// functional models.
//
// The co-simulation holds every output at 0 in the operating point. The
// complement outputs are therefore sent inverted and restored by inverting
// bridges, so the operating point has the reset state, with LOIB and LOQB
// high, and no output moves at the start.
module divider_logic (
    input  wire CK4,
    input  wire RESET_N,
    output wire Q_I,
    output wire Q_Q,
    output wire Q_N_I_INVERTED,
    output wire Q_N_Q_INVERTED
);

    wire q_n_i;
    wire q_n_q;

    divider core (
        .CK4(CK4), .RESET_N(RESET_N),
        .LOI(Q_I), .LOIB(q_n_i), .LOQ(Q_Q), .LOQB(q_n_q)
    );

    assign Q_N_I_INVERTED = ~q_n_i;
    assign Q_N_Q_INVERTED = ~q_n_q;

endmodule
