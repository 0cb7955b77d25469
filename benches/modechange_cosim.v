// Routed gain control netlist as the single root that the modechange bench runs under d_cosim.
`timescale 1ns / 1ps

module remneut_gain_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire lowgain_req,
    input  wire chirp_active,
    output wire lowgain,
    output wire ready
);

    remneut_gain_ctrl control (
        .clk         (clk),
        .rst_n       (rst_n),
        .lowgain_req (lowgain_req),
        .chirp_active(chirp_active),
        .lowgain     (lowgain),
        .ready       (ready)
    );

endmodule
