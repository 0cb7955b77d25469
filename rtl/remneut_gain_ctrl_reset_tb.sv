// Reset test of the gain control logic, for the RTL and the gate-level netlist alike.
`timescale 1ns / 1ps

module remneut_gain_ctrl_reset_tb #(
    parameter int READY_CYCLES            // the logic's default, given by the bench
);

    localparam real PERIOD = 10.0;        // ns
    localparam int  MAX_MESSAGES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic lowgain_req = 1'bx;
    logic chirp_active = 1'bx;
    logic lowgain;
    logic ready;
    bit   running = 1'b0;

    // The netlist has no parameters, so the logic keeps its own default.
    remneut_gain_ctrl dut (
        .clk(clk), .rst_n(rst_n), .lowgain_req(lowgain_req), .chirp_active(chirp_active),
        .lowgain(lowgain), .ready(ready)
    );

    int checks = 0;
    int unknown = 0;
    int failures = 0;
    int messages = 0;

    always #(PERIOD / 2.0) if (running) clk = !clk;

    // Every output is counted once at each look, and an unknown one is never compared.
    task automatic look(input string where, input logic expected_lowgain, input logic expected_ready);
        checks++;
        if ($isunknown(lowgain) || $isunknown(ready)) begin
            unknown += $isunknown(lowgain) + $isunknown(ready);
            if (messages++ < MAX_MESSAGES)
                $display("remneut_gain_ctrl_reset_tb: unknown output at %0.3f ns (%s): lowgain %b, ready %b",
                    $realtime, where, lowgain, ready);
        end else if ((expected_lowgain !== 1'bx && lowgain !== expected_lowgain)
                || (expected_ready !== 1'bx && ready !== expected_ready)) begin
            failures++;
            if (messages++ < MAX_MESSAGES)
                $display("remneut_gain_ctrl_reset_tb: FAIL at %0.3f ns (%s): lowgain %b, ready %b, expected %b and %b",
                    $realtime, where, lowgain, ready, expected_lowgain, expected_ready);
        end
    endtask

    task automatic cycles(input int count, input string where, input logic expected_lowgain,
            input logic expected_ready);
        repeat (count) begin
            @(negedge clk);
            look(where, expected_lowgain, expected_ready);
        end
    endtask

    int edge_count;

    initial begin
        // RESET WITHOUT A CLOCK, INPUTS UNKNOWN
        #3.0;
        rst_n = 1'b0;
        #1.0;
        look("reset asserted, no clock", 1'b1, 1'b0);

        running = 1'b1;
        cycles(4, "reset with a clock, inputs unknown", 1'b1, 1'b0);

        // RELEASE
        lowgain_req = 1'b1;
        chirp_active = 1'b0;
        cycles(2, "reset with known inputs", 1'b1, 1'b0);
        #3.3;
        rst_n = 1'b1;
        cycles(1 + READY_CYCLES, "settling count after release", 1'b1, 1'b0);
        cycles(4, "ready after the count", 1'b1, 1'b1);

        // ONE CHANGE AND ITS COUNT
        #1.7;
        lowgain_req = 1'b0;
        cycles(1, "change pending", 1'b1, 1'bx);
        cycles(1, "change pending", 1'b1, 1'b0);
        cycles(READY_CYCLES, "count after the change", 1'b0, 1'b0);
        cycles(4, "ready after the change", 1'b0, 1'b1);

        // A REQUEST INSIDE A CHIRP WAITS
        #2.1;
        chirp_active = 1'b1;
        cycles(3, "chirp seen", 1'b0, 1'b1);
        lowgain_req = 1'b1;
        cycles(8, "request held by the chirp", 1'b0, 1'bx);
        chirp_active = 1'b0;
        cycles(3, "chirp over", 1'bx, 1'b0);
        cycles(READY_CYCLES, "count after the held change", 1'b1, 1'bx);
        cycles(4, "ready after the held change", 1'b1, 1'b1);

        // RESET WITH THE CLOCK RUNNING
        lowgain_req = 1'b0;
        cycles(3 + READY_CYCLES, "toward the high-gain state", 1'bx, 1'bx);
        cycles(2, "high-gain state", 1'b0, 1'b1);
        #2.4;
        rst_n = 1'b0;
        #0.5;
        look("reset asserted between edges", 1'b1, 1'b0);
        cycles(3, "reset held", 1'b1, 1'b0);
        rst_n = 1'b1;
        cycles(4 + 2 * READY_CYCLES, "after the second release", 1'bx, 1'bx);
        cycles(4, "high-gain state after the second release", 1'b0, 1'b1);

        $display("remneut_gain_ctrl_reset_tb: READY_CYCLES = %0d, checks = %0d, unknown outputs = %0d, failures = %0d",
            READY_CYCLES, checks, unknown, failures);
        $finish;
    end

endmodule
