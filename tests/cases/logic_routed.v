module remneut_gain_ctrl (chirp_active,
    clk,
    lowgain,
    lowgain_req,
    ready,
    rst_n);
 input chirp_active;
 input clk;
 output lowgain;
 input lowgain_req;
 output ready;
 input rst_n;

 sg13g2_tiehi _38__1 (.L_HI(net1));
endmodule
