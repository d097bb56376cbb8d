// Real-number model of the mudlark-gain LNA in both gain modes.
// On every clock the available source voltage, plus an input-referred noise
// sample when noise is enabled, goes through y = a1*x + a3*x^3 with the
// coefficients of the mode that the gain input selects. The output is the
// voltage across the mixer load, one clock after its input sample.

`timescale 1ps / 1fs

module lna #(
    parameter real A1_HIGH = 1.0,
    parameter real A3_HIGH = 0.0,
    parameter real F_HIGH = 1.0,
    parameter real A1_LOW = 1.0,
    parameter real A3_LOW = 0.0,
    parameter real F_LOW = 1.0,
    parameter real SAMPLE_RATE = 40.0e9,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic gain,
    input  logic noise_enable,
    input  real  vin,
    output real  vout
);

    // Source noise reference: k * T0 * Rs, 290 K and 50 ohm
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R_SOURCE = 50.0;

    // Added noise, white over the sampled band of SAMPLE_RATE / 2
    localparam real SIGMA_HIGH = $sqrt((F_HIGH - 1.0) * BOLTZMANN * T0 * R_SOURCE * SAMPLE_RATE / 2.0);
    localparam real SIGMA_LOW = $sqrt((F_LOW - 1.0) * BOLTZMANN * T0 * R_SOURCE * SAMPLE_RATE / 2.0);

    // $dist_normal returns integers, so we draw with a deviation of 1e6 and scale back.
    localparam integer NORMAL_SCALE = 1000000;

    initial
        if (F_HIGH < 1.0 || F_LOW < 1.0)
            $fatal(1, "lna: noise factors must be at least 1, got %g and %g", F_HIGH, F_LOW);

    integer seed = SEED;
    real a1, a3, sigma, x;

    always @(posedge clk) begin
        a1 = gain ? A1_HIGH : A1_LOW;
        a3 = gain ? A3_HIGH : A3_LOW;
        sigma = gain ? SIGMA_HIGH : SIGMA_LOW;

        x = vin;
        if (noise_enable)
            x = x + sigma * $itor($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;

        vout <= a1 * x + a3 * x * x * x;
    end

endmodule
