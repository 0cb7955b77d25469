// Self-checking testbench of the gain control logic driving the two-state model.
`timescale 1ps / 1fs

module remneut_gain_ctrl_tb #(
    parameter int  READY_CYCLES,            // the logic's default, given by the bench
    parameter int  SEED        = 11,
    parameter int  CHIRPS      = 200,       // random chirps after the directed cases
    parameter real GAIN_DB     = 15.0,
    parameter real NF_DB       = 3.0,
    parameter real K3          = -30.0,
    parameter real K5          = 300.0,
    parameter real GAIN_DB_LOW = 2.0,
    parameter real NF_DB_LOW   = 17.0,
    parameter real K3_LOW      = -3.0,
    parameter real K5_LOW      = 3.0
);

    localparam real PERIOD = 10000.0;                // ps, clk at 100 MHz
    localparam real HALF = PERIOD / 2.0;
    localparam int  RAMP_DELAY = 3;                  // clk periods from chirp_active to the ramp
    localparam int  SAMPLES = 16;                    // model samples per clk period
    localparam real SAMPLE_PERIOD = PERIOD / SAMPLES;
    localparam real SAMPLE_OFFSET = 10.0;            // ps from a clk rising edge to the next sample
    localparam int  TONE_CYCLES = 3;                 // per clk period, 300 MHz
    localparam real TONE_DBM = -30.0;
    localparam real TONE_AMPLITUDE = $sqrt(0.2 * 10.0 ** (TONE_DBM / 10.0));  // V peak, incident
    localparam real TOLERANCE_DB = 0.25;
    localparam int  MAX_CYCLES = 400000;
    localparam int  MAX_MESSAGES = 20;
    localparam real TWO_PI = 6.283185307179586;

    logic clk = 1'b0;
    logic sample_clk = 1'b0;
    logic rst_n = 1'b0;
    logic lowgain_req = 1'b1;
    logic chirp_active = 1'b0;
    logic lowgain;
    logic ready;
    real  inp = 0.0;
    real  inn = 0.0;
    real  outp;
    real  outn;

    // The routed netlist has no parameters, so the logic keeps its own default in both views.
    // The checks hold it to READY_CYCLES, the default that the bench read from the RTL.
    remneut_gain_ctrl dut (
        .clk(clk), .rst_n(rst_n), .lowgain_req(lowgain_req), .chirp_active(chirp_active),
        .lowgain(lowgain), .ready(ready)
    );

    remneut #(
        .GAIN_DB(GAIN_DB), .NF_DB(NF_DB), .K1(1.0), .K3(K3), .K5(K5),
        .GAIN_DB_LOW(GAIN_DB_LOW), .NF_DB_LOW(NF_DB_LOW), .K3_LOW(K3_LOW), .K5_LOW(K5_LOW),
        .SAMPLE_RATE(1.0e12 / SAMPLE_PERIOD), .SEED(SEED), .NOISE_ON(1'b1)
    ) amplifier (
        .clk(sample_clk), .lowgain(lowgain), .inp(inp), .inn(inn), .outp(outp), .outn(outn)
    );

    // COUNTS
    int  checks = 0;
    int  failures = 0;
    int  messages = 0;
    int  cycles = 0;
    int  chirps = 0;
    int  ramps = 0;
    int  given_up = 0;
    int  requests = 0;
    int  requests_in_ramp = 0;
    int  changes = 0;
    int  resets = 0;
    int  gain_checks_high = 0;
    int  gain_checks_low = 0;
    int  directed = 0;
    bit  directed_done = 1'b0;
    bit  done = 1'b0;

    // CHECKER STATE
    logic previous_lowgain = 1'b1;
    bit   chirp_flag = 1'b0;
    bit   window_ready = 1'b0;
    bit   window_valid = 1'b0;
    logic window_state;
    bit   expected_ready;

    task automatic fail(input string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("remneut_gain_ctrl_tb: FAIL at %0.3f ns: %s", $realtime / 1000.0, text);
        messages++;
    endtask

    // CLOCKS AND TONE
    always #(HALF) clk = !clk;

    real cosine [SAMPLES];
    real sine [SAMPLES];
    int  phase = 0;
    real tone;
    real in_re, in_im, out_re, out_im;
    int  window_samples = 0;

    // The first sample of each clk period comes 10 ps after its rising edge, so every sample
    // of the period sees the state that the edge set.
    initial begin
        for (int k = 0; k < SAMPLES; k++) begin
            cosine[k] = $cos(TWO_PI * TONE_CYCLES * k / SAMPLES);
            sine[k] = $sin(TWO_PI * TONE_CYCLES * k / SAMPLES);
        end
        #(SAMPLE_OFFSET);
        while (1) begin
            tone = TONE_AMPLITUDE * cosine[phase];
            inp = 0.5 * tone;
            inn = -0.5 * tone;
            sample_clk = 1'b1;
            #(SAMPLE_PERIOD / 2.0);
            sample_clk = 1'b0;
            in_re += tone * cosine[phase];
            in_im -= tone * sine[phase];
            out_re += (outp - outn) * cosine[phase];
            out_im -= (outp - outn) * sine[phase];
            window_samples++;
            phase = (phase + 1) % SAMPLES;
            #(SAMPLE_PERIOD / 2.0);
        end
    end

    // STIMULUS HELPERS
    integer seed_sequencer = SEED;
    integer seed_requests = SEED + 1;
    integer seed_reset = SEED + 2;
    real chirp_rise = 0.0;
    real last_change = 0.0;

    // Keeps an input edge at least 2 ps from every clk edge, so the logic and the checker
    // sample the same value.
    task automatic off_edge();
        real offset;
        offset = $realtime - HALF * $floor($realtime / HALF);
        if (offset < 2.0 || offset > HALF - 2.0)
            #(5.0);
    endtask

    task automatic toggle_request();
        off_edge();
        lowgain_req = !lowgain_req;
        requests++;
        if (chirp_active === 1'b1 && $realtime >= chirp_rise + RAMP_DELAY * PERIOD)
            requests_in_ramp++;
    endtask

    task automatic raise_chirp();
        off_edge();
        chirp_active = 1'b1;
        chirp_rise = $realtime;
        chirps++;
    endtask

    // The ramp is due RAMP_DELAY periods after the rise, or later. It starts only if ready is
    // high, and is given up otherwise, so that a pending change can pass before the next try.
    task automatic end_chirp(input real extra, input real length);
        #(RAMP_DELAY * PERIOD + extra);
        off_edge();
        if (ready === 1'b1) begin
            ramps++;
            checks++;
            if ($isunknown(lowgain) || $realtime - last_change < READY_CYCLES * PERIOD)
                fail($sformatf("ramp starts %0.3f ns after the last change, before the count of %0d",
                    ($realtime - last_change) / 1000.0, READY_CYCLES));
            #(length);
        end else
            given_up++;
        off_edge();
        chirp_active = 1'b0;
    endtask

    // RACES
    // Request and chirp at offsets from a clk rising edge, with the number of changes that
    // may happen while chirp_active is high.
    task automatic race(input real request_at, input real chirp_at, input int allowed);
        int changes_at_rise;
        wait (ready === 1'b1 && chirp_active === 1'b0);
        @(posedge clk);
        fork
            begin
                #(request_at);
                toggle_request();
            end
            begin
                #(chirp_at);
                raise_chirp();
            end
        join
        changes_at_rise = changes;
        end_chirp(0.0, 200000.0);
        directed++;
        checks++;
        if (changes - changes_at_rise != allowed)
            fail($sformatf("race with the request at %0.1f ns and the chirp at %0.1f ns: %0d changes inside chirp_active, expected %0d",
                request_at / 1000.0, chirp_at / 1000.0, changes - changes_at_rise, allowed));
        #(5 * PERIOD);
    endtask

    // SEQUENCE
    int  index;
    bit  wait_ready;
    initial begin
        #(23456.0);
        rst_n = 1'b1;
        wait (ready === 1'b1);
        toggle_request();
        #(RAMP_DELAY * PERIOD);
        wait (ready === 1'b1);

        // Both in one period are sampled on the same edge, so nothing changes in the chirp.
        // A request one edge ahead of the chirp changes the state within two periods of the
        // rise, before the ramp, and the ramp is then given up.
        race(2000.0, 7000.0, 0);
        race(8000.0, 3000.0, 0);
        race(9800.0, 10200.0, 1);
        race(10200.0, 9800.0, 0);
        race(4321.0, 4321.5, 0);
        directed_done = 1'b1;

        for (index = 0; index < CHIRPS; index++) begin
            #($dist_uniform(seed_sequencer, 5000, 300000));
            wait_ready = ($dist_uniform(seed_sequencer, 0, 3) != 0);
            if (wait_ready) begin
                wait (ready === 1'b1);
                #($dist_uniform(seed_sequencer, 100, 20000));
            end
            raise_chirp();
            end_chirp($dist_uniform(seed_sequencer, 0, 30000), $dist_uniform(seed_sequencer, 50000, 800000));
        end
        done = 1'b1;
        #(10 * PERIOD);
        report();
    end

    initial begin : random_requests
        wait (directed_done);
        while (!done) begin
            #($dist_uniform(seed_requests, 20000, 600000));
            toggle_request();
            if ($dist_uniform(seed_requests, 0, 9) == 0) begin
                #($dist_uniform(seed_requests, 500, 15000));
                toggle_request();
            end
        end
    end

    initial begin : random_reset
        wait (chirps >= CHIRPS / 2 + 5);
        #($dist_uniform(seed_reset, 1000, 400000));
        off_edge();
        rst_n = 1'b0;
        #($dist_uniform(seed_reset, 3000, 40000));
        off_edge();
        rst_n = 1'b1;
    end

    // REFERENCE OF THE SYNCHRONISERS
    // The request as the logic sees it after its two flops, the raw inputs at the last three
    // rising edges, and the edge from which the settling count runs.
    int   release_edges = 0;
    bit   active = 1'b0;
    logic request_meta = 1'b1;
    logic request_sync = 1'b1;
    logic [2:0] request_history;
    logic [2:0] chirp_history;
    int   active_edges = 0;
    int   edge_index = 0;
    int   event_edge = 0;

    always @(negedge rst_n) begin
        release_edges = 0;
        active = 1'b0;
        request_meta = 1'b1;
        request_sync = 1'b1;
        active_edges = 0;
        window_valid = 1'b0;
        resets++;
    end

    always @(posedge clk) begin
        edge_index++;
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail($sformatf("no end after %0d clk cycles", MAX_CYCLES));
            report();
        end
        if (rst_n === 1'b1 && !active) begin
            release_edges++;
            if (release_edges == 2) begin
                active = 1'b1;
                event_edge = edge_index;
                last_change = $realtime;
            end
        end else if (active) begin
            request_sync = request_meta;
            request_meta = lowgain_req;
            request_history = {request_history[1:0], lowgain_req};
            chirp_history = {chirp_history[1:0], chirp_active};
            active_edges++;
        end
        gain_window();
    end

    // STATE AND READY CHECKS
    always @(lowgain) begin
        if (rst_n === 1'b1) begin
            last_change = $realtime;
            changes++;
            if (chirp_active === 1'b1 && $realtime >= chirp_rise + RAMP_DELAY * PERIOD)
                chirp_flag = 1'b1;
        end
    end

    always @(negedge clk) begin
        if (chirp_flag) begin
            fail("the state changed inside a ramp");
            chirp_flag = 1'b0;
        end
        if (chirp_active === 1'b1 && $realtime >= chirp_rise + RAMP_DELAY * PERIOD)
            checks++;

        checks++;
        if (rst_n !== 1'b1 || !active) begin
            if (lowgain !== 1'b1 || ready !== 1'b0)
                fail($sformatf("in reset lowgain = %b and ready = %b, expected 1 and 0", lowgain, ready));
            previous_lowgain = lowgain;
            window_ready = 1'b0;
        end else begin
            if (lowgain !== previous_lowgain)
                event_edge = edge_index;
            previous_lowgain = lowgain;

            expected_ready = (edge_index - event_edge >= READY_CYCLES) && (request_sync === lowgain);
            if (ready !== expected_ready)
                fail($sformatf("ready = %b, expected %b, %0d edges after the last change, synchronised request %b, state %b",
                    ready, expected_ready, edge_index - event_edge, request_sync, lowgain));

            if (active_edges >= 3 && (request_history == 3'b000 || request_history == 3'b111)
                    && chirp_history == 3'b000) begin
                checks++;
                if (lowgain !== request_history[0])
                    fail($sformatf("the state %b does not follow a steady request %b between chirps",
                        lowgain, request_history[0]));
            end

            window_ready = (ready === 1'b1);
            window_state = lowgain;
        end
    end

    // MODEL GAIN
    // The samples of the period that ends at this edge, where ready was high in its middle.
    real gain_db;
    real expected_db;
    real worst_error_db = 0.0;

    task automatic gain_window();
        if (window_valid && window_ready && window_samples == SAMPLES) begin
            checks++;
            expected_db = (window_state === 1'b1) ? GAIN_DB_LOW : GAIN_DB;
            gain_db = 10.0 * $log10((out_re * out_re + out_im * out_im) / (in_re * in_re + in_im * in_im));
            if (window_state === 1'b1)
                gain_checks_low++;
            else
                gain_checks_high++;
            if ($abs(gain_db - expected_db) > worst_error_db)
                worst_error_db = $abs(gain_db - expected_db);
            if (gain_db > expected_db + TOLERANCE_DB || gain_db < expected_db - TOLERANCE_DB)
                fail($sformatf("model gain %0.3f dB in state %b, expected %0.3f dB", gain_db,
                    window_state, expected_db));
        end
        window_valid = (rst_n === 1'b1);
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        window_samples = 0;
    endtask

    // REPORT
    // A run that never reached a case it exists for counts one failure for each.
    task automatic report();
        if (ramps == 0)
            fail("no ramp started");
        if (given_up == 0)
            fail("no ramp was given up");
        if (requests_in_ramp == 0)
            fail("no request came inside a ramp");
        if (gain_checks_high == 0 || gain_checks_low == 0)
            fail("the model gain was not checked in both states");
        if (resets == 0)
            fail("no reset during the run");
        $display("remneut_gain_ctrl_tb: READY_CYCLES = %0d, %0d clk cycles, %0d chirps, %0d ramps, %0d given up, %0d directed races",
            READY_CYCLES, cycles, chirps, ramps, given_up, directed);
        $display("remneut_gain_ctrl_tb: %0d requests, %0d inside ramps, %0d changes, %0d resets",
            requests, requests_in_ramp, changes, resets);
        $display("remneut_gain_ctrl_tb: gain checked %0d times high and %0d low, largest error %0.3f dB",
            gain_checks_high, gain_checks_low, worst_error_db);
        $display("remneut_gain_ctrl_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    endtask

endmodule
