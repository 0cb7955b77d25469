// Testbench that drives remneut with one or two tones and writes every sample.
`timescale 1fs / 1fs

module remneut_tb #(
    parameter real    GAIN_DB     = 15.0,
    parameter real    NF_DB       = 3.0,
    parameter real    K3          = 0.0,
    parameter real    K5          = 0.0,
    parameter real    GAIN_DB_LOW = 2.0,
    parameter real    NF_DB_LOW   = 17.0,
    parameter real    K3_LOW      = 0.0,
    parameter real    K5_LOW      = 0.0,
    parameter integer LOWGAIN     = 0,       // state at the first sample
    parameter integer SWITCH_AT   = -1,      // sample of the record where the state toggles, -1 for never
    parameter integer SEED        = 1,
    parameter integer NOISE_ON    = 1,
    parameter real    TONE1_HZ    = 24.125e9,
    parameter real    TONE2_HZ    = 0.0,     // 0 for a single tone
    parameter real    AMPLITUDE   = 0.0,     // V peak of each tone, incident (emf / 2)
    parameter integer SKIP        = 100,     // samples before the record
    parameter integer SAMPLES     = 16000,
    parameter real    SAMPLE_RATE = 1.0e12   // Hz, a whole number of fs per half period
);

    localparam integer HALF_PERIOD = $rtoi(1.0e15 / SAMPLE_RATE / 2.0 + 0.5);  // fs
    localparam real TWO_PI = 6.283185307179586;

    logic   clk = 1'b0;
    logic   lowgain = (LOWGAIN != 0);
    real    vin = 0.0;
    real    inp = 0.0;
    real    inn = 0.0;
    real    outp;
    real    outn;
    real    t;
    integer n;
    integer file;

    remneut #(
        .GAIN_DB(GAIN_DB), .NF_DB(NF_DB), .K1(1.0), .K3(K3), .K5(K5),
        .GAIN_DB_LOW(GAIN_DB_LOW), .NF_DB_LOW(NF_DB_LOW), .K3_LOW(K3_LOW), .K5_LOW(K5_LOW),
        .SAMPLE_RATE(SAMPLE_RATE), .SEED(SEED), .NOISE_ON(NOISE_ON != 0)
    ) dut (
        .clk(clk), .lowgain(lowgain), .inp(inp), .inn(inn), .outp(outp), .outn(outn)
    );

    initial begin
        file = $fopen("remneut_tb.dat", "w");
        if (file == 0) begin
            $display("remneut_tb: cannot open remneut_tb.dat");
            $finish;
        end
        $fdisplay(file, "sample vin vout");
        for (n = 0; n < SKIP + SAMPLES; n = n + 1) begin
            t = n / SAMPLE_RATE;
            vin = AMPLITUDE * $cos(TWO_PI * TONE1_HZ * t);
            if (TONE2_HZ > 0.0)
                vin = vin + AMPLITUDE * $cos(TWO_PI * TONE2_HZ * t);
            inp = 0.5 * vin;
            inn = -0.5 * vin;
            if (SWITCH_AT >= 0 && n == SKIP + SWITCH_AT)
                lowgain = !lowgain;
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            if (n >= SKIP)
                $fdisplay(file, "%0d %.17e %.17e", n - SKIP, vin, outp - outn);
        end
        $fclose(file);
        $display("remneut_tb: %0d samples", SAMPLES);
        $finish;
    end

endmodule
