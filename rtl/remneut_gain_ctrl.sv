// Gain state control of remneut, changing the gain only between chirps.
`timescale 1ns / 1ps

module remneut_gain_ctrl #(
    // The slowest corner settles within 0.5 dB 16 ns after the gate edge (slow_cold, extracted
    // layouts). Eight periods at 100 MHz leave five times that, and by then the common-mode ring
    // is 18 dB below its peak at every corner. The wait is nothing against a 1 ms chirp.
    parameter int READY_CYCLES = 8   // clk cycles of settling after each change
) (
`ifdef USE_POWER_PINS
    inout  wire  vddd,
    inout  wire  vssd,
`endif
    input  logic clk,
    input  logic rst_n,
    input  logic lowgain_req,
    input  logic chirp_active,
    output logic lowgain,
    output logic ready
);

    localparam int COUNT_BITS = (READY_CYCLES > 1) ? $clog2(READY_CYCLES + 1) : 1;
    localparam logic [COUNT_BITS-1:0] COUNT_START = COUNT_BITS'(READY_CYCLES);

    if (READY_CYCLES < 1) begin : count_check
        $error("READY_CYCLES must be at least 1");
    end

    logic                  reset_meta_n;
    logic                  reset_sync_n;
    logic                  request_meta;
    logic                  request_sync;
    logic                  chirp_meta;
    logic                  chirp_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  change;
    logic                  lowgain_next;
    logic [COUNT_BITS-1:0] count_next;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // INPUT SYNCHRONISERS
    // Both reset high: the request then matches the reset state, and a chirp is assumed
    // until the real input has passed the synchroniser.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            request_meta <= 1'b1;
            request_sync <= 1'b1;
            chirp_meta   <= 1'b1;
            chirp_sync   <= 1'b1;
        end else begin
            request_meta <= lowgain_req;
            request_sync <= request_meta;
            chirp_meta   <= chirp_active;
            chirp_sync   <= chirp_meta;
        end
    end

    // GAIN STATE AND SETTLING COUNT
    assign change       = !chirp_sync && (request_sync != lowgain);
    assign lowgain_next = change ? request_sync : lowgain;
    assign count_next   = change ? COUNT_START : (count != '0) ? count - 1'b1 : count;

    // ready looks at the request one stage ahead, so it falls on the same edge that the
    // synchronised request takes a new value.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            lowgain <= 1'b1;
            count   <= COUNT_START;
            ready   <= 1'b0;
        end else begin
            lowgain <= lowgain_next;
            count   <= count_next;
            ready   <= (count_next == '0) && (request_meta == lowgain_next);
        end
    end

endmodule
