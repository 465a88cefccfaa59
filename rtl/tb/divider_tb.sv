// ==========================================================================
// divider_tb.sv   Divider against its reference model
// ==========================================================================

`timescale 1ns / 1ps
`default_nettype none

module divider_tb;

    localparam real    PERIOD = 2500.0;
    localparam integer COUNTS = 9;

    logic   ck4     = 1'b0;
    logic   reset_n = 1'b0;
    wire    loi, loib, loq, loqb;

    integer checks    = 0;
    integer failures  = 0;
    integer edges     = 0;
    integer loi_rises = 0;
    integer loq_rises = 0;
    integer last_loi_rise;

    divider dut (
        .CK4(ck4), .RESET_N(reset_n),
        .LOI(loi), .LOIB(loib), .LOQ(loq), .LOQB(loqb)
    );

    always #(PERIOD / 2) ck4 = ~ck4;

    // ----------------------------------------------------------------------
    // Reference model
    // ----------------------------------------------------------------------

    logic model_i;
    logic model_q;

    always @(posedge ck4 or negedge reset_n)
        if (!reset_n) begin
            model_i <= 1'b0;
            model_q <= 1'b0;
        end else begin
            model_i <= ~model_q;
            model_q <= model_i;
        end

    task automatic fail(input string what);
        failures += 1;
        $display("FAIL at %t: %s (LOI LOIB LOQ LOQB %b%b%b%b, model I Q %b%b, edge %0d)",
                 $time, what, loi, loib, loq, loqb, model_i, model_q, edges);
    endtask

    task automatic compare(input string where);
        checks += 1;
        if ({loi, loib, loq, loqb} !== {model_i, ~model_i, model_q, ~model_q})
            fail({"outputs differ from the model ", where});
    endtask

    task automatic expect_reset_state(input string where);
        checks += 1;
        if ({loi, loib, loq, loqb} !== 4'b0101)
            fail({"outputs not in the reset state ", where});
    endtask

    // ----------------------------------------------------------------------
    // Sampling away from the edges
    // ----------------------------------------------------------------------

    always @(posedge ck4) begin
        #(PERIOD / 8)      compare("an eighth period after the edge");
        #(PERIOD / 2)      compare("five eighths of a period after the edge");
    end

    // ----------------------------------------------------------------------
    // Quadrature order, counted in CK4 edges since the release
    // ----------------------------------------------------------------------

    always @(posedge ck4)
        if (reset_n === 1'b1)
            edges += 1;

    always @(posedge loi) begin
        checks += 1;
        if (edges % 4 != 1)
            fail("LOI rose on an edge other than 1, 5, 9 after the release");
        last_loi_rise = edges;
        loi_rises += 1;
    end

    always @(posedge loq) begin
        checks += 1;
        if (edges % 4 != 2 || edges != last_loi_rise + 1)
            fail("LOQ did not rise one CK4 period after LOI");
        loq_rises += 1;
    end

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    // Phases are fractions of a CK4 period after a rising edge, so 0.25 is
    // with CK4 high and 0.75 with CK4 low
    function automatic real release_phase(input integer index);
        return 0.25 * (index + 1);
    endfunction

    function automatic real assert_phase(input integer index);
        return 0.25 + 0.5 * index;
    endfunction

    task automatic release_reset(input real phase);
        @(posedge ck4);
        #(phase * PERIOD);
        reset_n = 1'b1;
        edges   = 0;
    endtask

    // RESET_N falls after COUNT CK4 edges of counting, and must clear the
    // outputs at once, with no CK4 edge
    task automatic assert_reset(input integer count, input real released, input real phase);
        if (count == 0)
            #((phase - released) * PERIOD);
        else begin
            repeat (count) @(posedge ck4);
            #(phase * PERIOD);
        end
        reset_n = 1'b0;
        #(PERIOD / 100) expect_reset_state("just after RESET_N fell");
        repeat (2) @(posedge ck4);
        #(PERIOD / 4) expect_reset_state("two CK4 edges into the reset");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(PERIOD / 4) expect_reset_state("at the start, RESET_N low");

        for (int r = 0; r < 3; r++)
            for (int a = 0; a < 2; a++)
                for (int count = 0; count <= COUNTS; count++)
                    if (count > 0 || assert_phase(a) > release_phase(r)) begin
                        release_reset(release_phase(r));
                        assert_reset(count, release_phase(r), assert_phase(a));
                    end

        // Long run from one release
        release_reset(0.5);
        repeat (40) @(posedge ck4);
        #(PERIOD / 4);

        if (loi_rises == 0 || loq_rises == 0)
            fail("LOI or LOQ never rose");

        $display("loi_rises = %0d", loi_rises);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
