// Two-tone, noise and wake-up testbench of the LNA model

`timescale 1ps / 1fs

module lna_tb #(
    parameter real A1_HIGH = 1.0,
    parameter real A3_HIGH = 0.0,
    parameter real B3_HIGH = 0.0,
    parameter real F_HIGH = 1.0,
    parameter real A1_LOW = 1.0,
    parameter real A3_LOW = 0.0,
    parameter real B3_LOW = 0.0,
    parameter real F_LOW = 1.0,
    parameter real SAMPLE_RATE = 40.0e9,
    parameter real WAKE_NS = -1.0,
    parameter integer SEED = 1
) ();

    // Records of 25 ns put 2.40, 2.44 and 2.48 GHz on bins 60, 61 and 62, and
    // every product up to 7.44 GHz stays below SAMPLE_RATE / 2 at 40 GHz.
    localparam real BIN_SPACING = 40.0e6;
    localparam integer SAMPLES = $rtoi(SAMPLE_RATE / BIN_SPACING + 0.5);
    localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE;
    localparam real TONE_LOW = 2.44e9;
    localparam real TONE_HIGH = 2.48e9;
    localparam real R_SOURCE = 50.0;
    localparam real PI = 3.141592653589793;

    // Output bins: the lower product, both tones and the upper product
    localparam integer BINS = 4;
    localparam integer BIN_FIRST = 60;

    // The model's output follows its input sample by one clock, the delay of
    // its quadrature term, so a record reads each output one step late.
    localparam integer LATENCY = 1;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic gain = 1'b1;
    logic noise_enable = 1'b0;
    real vin = 0.0;
    real vout;

    lna #(
        .A1_HIGH(A1_HIGH), .A3_HIGH(A3_HIGH), .B3_HIGH(B3_HIGH), .F_HIGH(F_HIGH),
        .A1_LOW(A1_LOW), .A3_LOW(A3_LOW), .B3_LOW(B3_LOW), .F_LOW(F_LOW),
        .SAMPLE_RATE(SAMPLE_RATE), .WAKE_NS(WAKE_NS), .SEED(SEED)
    ) dut (
        .clk(clk), .en(en), .gain(gain), .noise_enable(noise_enable), .vin(vin), .vout(vout)
    );

    always #(PERIOD_PS / 2.0) clk = ~clk;

    // One clock: the sample goes in after a falling edge, and the output is read
    // at the next falling edge.
    task automatic step(input real sample, output real response);
        vin = sample;
        @(posedge clk);
        @(negedge clk);
        response = vout;
    endtask

    // Two equal tones at the given available power each, and the output bins
    task automatic two_tone(input integer file, input real level_dbm);
        real amplitude, t, x, y, phase;
        real input_cos, input_sin;
        real bin_cos[BINS], bin_sin[BINS];
        integer n, b;

        amplitude = $sqrt(2.0 * R_SOURCE * 1.0e-3 * $pow(10.0, level_dbm / 10.0));
        input_cos = 0.0;
        input_sin = 0.0;
        for (b = 0; b < BINS; b++) begin
            bin_cos[b] = 0.0;
            bin_sin[b] = 0.0;
        end

        // The tones repeat every record, so the samples before the first one
        // fill the model's history with the same signal.
        for (n = -LATENCY; n < SAMPLES + LATENCY; n++) begin
            t = n / SAMPLE_RATE;
            x = amplitude * ($cos(2.0 * PI * TONE_LOW * t) + $cos(2.0 * PI * TONE_HIGH * t));
            step(x, y);

            if (n >= 0 && n < SAMPLES) begin
                phase = 2.0 * PI * (BIN_FIRST + 1) * n / SAMPLES;
                input_cos += x * $cos(phase);
                input_sin += x * $sin(phase);
            end
            if (n >= LATENCY) begin
                for (b = 0; b < BINS; b++) begin
                    phase = 2.0 * PI * (BIN_FIRST + b) * (n - LATENCY) / SAMPLES;
                    bin_cos[b] += y * $cos(phase);
                    bin_sin[b] += y * $sin(phase);
                end
            end
        end

        $fwrite(file, "%.4f %.12e", level_dbm,
                2.0 / SAMPLES * $sqrt(input_cos * input_cos + input_sin * input_sin));
        for (b = 0; b < BINS; b++)
            $fwrite(file, " %.12e", 2.0 / SAMPLES * $sqrt(bin_cos[b] * bin_cos[b] + bin_sin[b] * bin_sin[b]));
        $fwrite(file, "\n");
    endtask

    // One 2.44 GHz tone at the given available power, with en low for
    // before_ns and high for after_ns, one row per clock. Time is taken from
    // the rise of en. A pulse of pulse_ns opens the low time, and with unknown
    // set the rest of the low time drives en as x.
    task automatic wake(input integer file, input real level_dbm, input real before_ns,
                        input real after_ns, input real pulse_ns, input integer unknown);
        real amplitude, t, y;
        integer n, rise, pulse, count;

        amplitude = $sqrt(2.0 * R_SOURCE * 1.0e-3 * $pow(10.0, level_dbm / 10.0));
        rise = $rtoi(before_ns * 1.0e-9 * SAMPLE_RATE + 0.5);
        pulse = $rtoi(pulse_ns * 1.0e-9 * SAMPLE_RATE + 0.5);
        count = rise + $rtoi(after_ns * 1.0e-9 * SAMPLE_RATE + 0.5);
        for (n = 0; n < count; n++) begin
            t = n / SAMPLE_RATE;
            if (n >= rise || n < pulse)
                en = 1'b1;
            else
                en = unknown ? 1'bx : 1'b0;
            step(amplitude * $cos(2.0 * PI * TONE_LOW * t), y);
            $fwrite(file, "%.6f %0d %.12e\n", (n - rise) * 1.0e9 / SAMPLE_RATE, en, y);
        end
    endtask

    // Mean square output with no input, one row per block of SAMPLES
    task automatic noise_blocks(input integer file, input integer blocks);
        real y, sum;
        integer block, n;
        for (block = 0; block < blocks; block++) begin
            sum = 0.0;
            for (n = 0; n < SAMPLES; n++) begin
                step(0.0, y);
                sum += y * y;
            end
            $fwrite(file, "%0d %.12e\n", block, sum / SAMPLES);
        end
    endtask

    // en rises and the wake-up time passes before a tone or noise record.
    task automatic power_up;
        en = 1'b1;
        #(WAKE_NS * 1.0e3);
        @(negedge clk);
    endtask

    string run, path;
    integer file, count, blocks, level_index, high;
    real first, spacing, level, before_ns, after_ns, pulse_ns;
    integer unknown;

    initial begin
        if (SAMPLES * BIN_SPACING != SAMPLE_RATE || SAMPLE_RATE < 16.0e9)
            $fatal(1, "lna_tb: SAMPLE_RATE must be a multiple of 40 MHz and at least 16 GHz");
        if (!$value$plusargs("run=%s", run)) $fatal(1, "lna_tb: +run=tones, noise or wake is required");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "lna_tb: +out=FILE is required");
        if (!$value$plusargs("gain=%d", high)) high = 1;
        gain = (high != 0);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "lna_tb: cannot write %s", path);

        // settle the clock edge order before the first sample
        @(negedge clk);

        if (run == "tones") begin
            if (!$value$plusargs("first=%f", first)) first = -70.0;
            if (!$value$plusargs("spacing=%f", spacing)) spacing = 5.0;
            if (!$value$plusargs("count=%d", count)) count = 9;
            power_up;
            $fwrite(file, "level_dbm in_2440 out_2400 out_2440 out_2480 out_2520\n");
            for (level_index = 0; level_index < count; level_index++)
                two_tone(file, first + spacing * level_index);
        end else if (run == "noise") begin
            if (!$value$plusargs("blocks=%d", blocks)) blocks = 100;
            power_up;
            noise_enable = 1'b1;
            $fwrite(file, "block out_power\n");
            noise_blocks(file, blocks);
        end else if (run == "wake") begin
            if (!$value$plusargs("level=%f", level)) level = -30.0;
            if (!$value$plusargs("before=%f", before_ns)) before_ns = 1.0;
            if (!$value$plusargs("after=%f", after_ns)) after_ns = WAKE_NS + 1.0;
            if (!$value$plusargs("pulse=%f", pulse_ns)) pulse_ns = 0.0;
            if (!$value$plusargs("unknown=%d", unknown)) unknown = 0;
            $fwrite(file, "time_ns en vout\n");
            wake(file, level, before_ns, after_ns, pulse_ns, unknown);
        end else begin
            $fatal(1, "lna_tb: unknown run %s", run);
        end

        $fclose(file);
        $finish;
    end

endmodule
