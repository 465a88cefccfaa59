// ==========================================================================
// divider_reset_tb.sv   Divider outputs known after reset
// ==========================================================================

`timescale 1ns / 1ps
`default_nettype none

module divider_reset_tb;

    localparam real    PERIOD = 2500.0;
    localparam integer CYCLES = 12;

    logic   ck4_idle    = 1'b0;
    logic   ck4_running = 1'b0;
    logic   reset_n     = 1'b0;
    wire    [3:0] idle;
    wire    [3:0] running;

    integer samples = 0;
    integer unknown = 0;

    // Both copies power up with unknown state. One sees no CK4 edge while
    // RESET_N is low, the other a running CK4.
    divider dut_idle (
        .CK4(ck4_idle), .RESET_N(reset_n),
        .LOI(idle[3]), .LOIB(idle[2]), .LOQ(idle[1]), .LOQB(idle[0])
    );
    divider dut_running (
        .CK4(ck4_running), .RESET_N(reset_n),
        .LOI(running[3]), .LOIB(running[2]), .LOQ(running[1]), .LOQB(running[0])
    );

    always #(PERIOD / 2) ck4_running = ~ck4_running;

    // Every output of both copies counts once a sample
    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            samples += 2;
            if ($isunknown(idle[bit_index]) || $isunknown(running[bit_index])) begin
                unknown += $isunknown(idle[bit_index]) + $isunknown(running[bit_index]);
                $display("unknown output at %t, %s (idle %b, running %b)",
                         $time, when, idle, running);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset held over three CK4 periods
        #(PERIOD / 100) sample("just after power-up in reset");
        repeat (3) begin
            #(PERIOD) sample("in reset");
        end

        // Released midway between rising edges, both clocks then running
        @(negedge ck4_running);
        reset_n = 1'b1;
        fork
            forever #(PERIOD / 2) ck4_idle = ~ck4_idle;
        join_none
        repeat (CYCLES) begin
            @(posedge ck4_running);
            #(PERIOD / 4) sample("counting after the release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

`default_nettype wire
