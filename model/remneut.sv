// Real-number model of the remneut differential amplifier, sampled on clk.
`timescale 1fs / 1fs

module remneut #(
    parameter real    GAIN_DB     = 15.0,   // Sdd21, 20 log10(vout / vin)
    parameter real    NF_DB       = 3.0,
    parameter real    K1          = 1.0,    // 1 after normalisation
    parameter real    K3          = 0.0,    // 1/V^2
    parameter real    K5          = 0.0,    // 1/V^4
    parameter real    GAIN_DB_LOW = 2.0,    // low-gain state
    parameter real    NF_DB_LOW   = 17.0,
    parameter real    K3_LOW      = 0.0,
    parameter real    K5_LOW      = 0.0,
    parameter real    SAMPLE_RATE = 1.0e12, // Hz, of clk
    parameter integer SEED        = 1,
    parameter bit     NOISE_ON    = 1'b1
) (
    input  logic clk,
    input  logic lowgain,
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
    localparam real GAIN_LOW = 10.0 ** (GAIN_DB_LOW / 20.0);
    localparam real FACTOR_LOW = 10.0 ** (NF_DB_LOW / 10.0);
    localparam real SIGMA_LOW = $sqrt((FACTOR_LOW - 1.0) * BOLTZMANN * T0 * PORT_OHMS * SAMPLE_RATE / 2.0);

    real    peak_in;      // input where the slope of the polynomial reaches zero, 0 if never
    real    peak_out;
    real    peak_in_low;
    real    peak_out_low;
    real    gain;
    real    sigma;
    real    k3;
    real    k5;
    real    peak;
    real    peak_value;
    real    vin;
    real    vout;
    integer seed;

    function automatic real polynomial(input real x, input real k3, input real k5);
        polynomial = K1 * x + k3 * x ** 3 + k5 * x ** 5;
    endfunction

    // Smallest positive root of K1 + 3 K3 u + 5 K5 u^2 with u = x^2, in the stable form so that
    // a small K5 keeps the cubic's root
    function automatic real first_peak(input real k3, input real k5);
        real a, b, c, disc, q, root, u;
        a = 5.0 * k5;
        b = 3.0 * k3;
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
        peak_in = first_peak(K3, K5);
        peak_out = polynomial(peak_in, K3, K5);
        peak_in_low = first_peak(K3_LOW, K5_LOW);
        peak_out_low = polynomial(peak_in_low, K3_LOW, K5_LOW);
        outp = 0.0;
        outn = 0.0;
    end

    // TRANSFER
    // Noise enters at the input, so it is compressed with the signal. The state is read at
    // each sample, and an unknown lowgain reads as the high-gain state.
    always @(posedge clk) begin
        if (lowgain === 1'b1) begin
            gain = GAIN_LOW;
            sigma = SIGMA_LOW;
            k3 = K3_LOW;
            k5 = K5_LOW;
            peak = peak_in_low;
            peak_value = peak_out_low;
        end else begin
            gain = GAIN;
            sigma = SIGMA;
            k3 = K3;
            k5 = K5;
            peak = peak_in;
            peak_value = peak_out;
        end
        vin = inp - inn;
        if (NOISE_ON)
            vin = vin + sigma * real'($dist_normal(seed, 0, NORMAL_STEPS)) / real'(NORMAL_STEPS);
        if (peak > 0.0 && vin >= peak)
            vout = gain * peak_value;
        else if (peak > 0.0 && vin <= -peak)
            vout = -gain * peak_value;
        else
            vout = gain * polynomial(vin, k3, k5);
        outp <= 0.5 * vout;
        outn <= -0.5 * vout;
    end

endmodule
