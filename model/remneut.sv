// Real-number model of the remneut differential amplifier, sampled on clk.
`timescale 1fs / 1fs

module remneut #(
    parameter real    GAIN_DB     = 15.0,   // Sdd21, 20 log10(vout / vin)
    parameter real    NF_DB       = 3.0,
    parameter real    K1          = 1.0,    // 1 after normalisation
    parameter real    K3          = 0.0,    // 1/V^2
    parameter real    K5          = 0.0,    // 1/V^4
    parameter real    SAMPLE_RATE = 1.0e12, // Hz, of clk
    parameter integer SEED        = 1,
    parameter bit     NOISE_ON    = 1'b1
) (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real PORT_OHMS = 100.0;
    localparam integer NORMAL_STEPS = 1000000;  // $dist_normal returns integers

    localparam real GAIN = 10.0 ** (GAIN_DB / 20.0);
    localparam real FACTOR = 10.0 ** (NF_DB / 10.0);
    localparam real SIGMA = $sqrt((FACTOR - 1.0) * BOLTZMANN * T0 * PORT_OHMS * SAMPLE_RATE / 2.0);

    real    peak_in;      // input where the slope of the polynomial reaches zero, 0 if never
    real    peak_out;
    real    vin;
    real    vout;
    integer seed;

    function automatic real polynomial(input real x);
        polynomial = K1 * x + K3 * x ** 3 + K5 * x ** 5;
    endfunction

    // Smallest positive root of K1 + 3 K3 u + 5 K5 u^2 with u = x^2, in the stable form so that
    // a small K5 keeps the cubic's root
    function automatic real first_peak();
        real a, b, c, disc, q, root, u;
        a = 5.0 * K5;
        b = 3.0 * K3;
        c = K1;
        u = 0.0;
        if (a == 0.0) begin
            if (b != 0.0 && -c / b > 0.0)
                u = -c / b;
        end else begin
            disc = b * b - 4.0 * a * c;
            if (disc >= 0.0) begin
                q = (b < 0.0) ? -0.5 * (b - $sqrt(disc)) : -0.5 * (b + $sqrt(disc));
                if (q != 0.0) begin
                    root = q / a;
                    if (root > 0.0)
                        u = root;
                    root = c / q;
                    if (root > 0.0 && (u == 0.0 || root < u))
                        u = root;
                end
            end
        end
        first_peak = $sqrt(u);
    endfunction

    initial begin
        seed = SEED;
        peak_in = first_peak();
        peak_out = polynomial(peak_in);
        outp = 0.0;
        outn = 0.0;
    end

    // TRANSFER
    // Noise enters at the input, so it is compressed with the signal.
    always @(posedge clk) begin
        vin = inp - inn;
        if (NOISE_ON)
            vin = vin + SIGMA * real'($dist_normal(seed, 0, NORMAL_STEPS)) / real'(NORMAL_STEPS);
        if (peak_in > 0.0 && vin >= peak_in)
            vout = GAIN * peak_out;
        else if (peak_in > 0.0 && vin <= -peak_in)
            vout = -GAIN * peak_out;
        else
            vout = GAIN * polynomial(vin);
        outp <= 0.5 * vout;
        outn <= -0.5 * vout;
    end

endmodule
