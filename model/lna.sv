// Real-number model of the mudlark-gain LNA in both gain modes.
// On every clock the available source voltage, plus an input-referred noise
// sample when noise is enabled, goes through y = a1*x + a3*x^3 + b3*Q{x^3}
// with the coefficients of the mode that the gain input selects, where Q turns
// the carrier by 90 degrees. The output is the voltage across the mixer load,
// and it is held at zero while en is low and for WAKE_NS after en rises. An
// unknown en gives a NaN output.

`timescale 1ps / 1fs

module lna #(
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
) (
    input  logic clk,
    input  logic en,
    input  logic gain,
    input  logic noise_enable,
    input  real  vin,
    output real  vout
);

    localparam real PI = 3.141592653589793;
    localparam real CARRIER = 2.44e9;

    // A central difference is exactly 90 degrees, unity gain at the carrier and within 2 % at 2.40 and 2.48 GHz.
    localparam real QUADRATURE_SCALE = 1.0 / (2.0 * $sin(2.0 * PI * CARRIER / SAMPLE_RATE));

    // Source noise reference: k * T0 * Rs, 290 K and 50 ohm
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R_SOURCE = 50.0;

    // Added noise, white over the sampled band of SAMPLE_RATE / 2
    localparam real SIGMA_HIGH = $sqrt((F_HIGH - 1.0) * BOLTZMANN * T0 * R_SOURCE * SAMPLE_RATE / 2.0);
    localparam real SIGMA_LOW = $sqrt((F_LOW - 1.0) * BOLTZMANN * T0 * R_SOURCE * SAMPLE_RATE / 2.0);

    // $dist_normal returns integers, so we draw with a deviation of 1e6 and scale back.
    localparam integer NORMAL_SCALE = 1000000;

    initial begin
        if (F_HIGH < 1.0 || F_LOW < 1.0)
            $fatal(1, "lna: noise factors must be at least 1, got %g and %g", F_HIGH, F_LOW);
        if (!(WAKE_NS >= 0.0))
            $fatal(1, "lna: WAKE_NS, the wake-up time in ns, must be given and not negative, got %g", WAKE_NS);
    end

    function automatic real cube(input real x);
        return x * x * x;
    endfunction

    // Wake-up, timed from the last rise, so a pulse shorter than WAKE_NS never wakes it
    realtime rose_at = 0.0;
    real unknown = $bitstoreal(64'h7ff8000000000000);
    always @(posedge en)
        rose_at = $realtime;

    integer seed = SEED;
    real a1, a3, b3, sigma;
    real x_next = 0.0, x = 0.0, x_last = 0.0;
    real quadrature;

    always @(posedge clk) begin
        a1 = gain ? A1_HIGH : A1_LOW;
        a3 = gain ? A3_HIGH : A3_LOW;
        b3 = gain ? B3_HIGH : B3_LOW;
        sigma = gain ? SIGMA_HIGH : SIGMA_LOW;

        x_last = x;
        x = x_next;
        x_next = vin;
        if (noise_enable)
            x_next = x_next + sigma * $itor($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;

        quadrature = (cube(x_next) - cube(x_last)) * QUADRATURE_SCALE;
        if ($isunknown(en))
            vout <= unknown;
        else if (en && $realtime - rose_at >= WAKE_NS * 1.0e3)
            vout <= a1 * x + a3 * cube(x) + b3 * quadrature;
        else
            vout <= 0.0;
    end

endmodule
