// =============================================================================
// coaxpga.sv  Real-number model of the programmable-gain amplifier
// =============================================================================
// rfin is the voltage at the input port, rfout the voltage across the 100 ohm
// load, one sample per rising edge of clk, which must run at STEP_S.

`timescale 1ps / 1fs

module coaxpga #(
    // ---- Fitted at the corner (setting 1 is the top gain) ---------------------
    parameter real GAIN1_DB   = 10.5,
    parameter real GAIN2_DB   = 4.2,
    parameter real GAIN3_DB   = -2.6,
    parameter real GAIN4_DB   = -9.2,
    parameter real POLE1_HZ   = 3.9e9,
    parameter real POLE2_HZ   = 4.3e9,
    parameter real POLE3_HZ   = 5.2e9,
    parameter real POLE4_HZ   = 6.0e9,
    parameter real CUBIC1     = -0.5,      // 1/V^2 at the port
    parameter real CUBIC2     = -0.5,
    parameter real CUBIC3     = -0.5,
    parameter real CUBIC4     = -0.13,
    parameter real NOISE1     = 0.5e-9,    // V/sqrt(Hz) at the port
    parameter real NOISE2     = 1.0e-9,
    parameter real NOISE3     = 2.0e-9,
    parameter real NOISE4     = 4.0e-9,

    // ---- Fixed ----------------------------------------------------------------
    parameter real         STEP_S     = 10e-12,
    parameter real         LOAD_OHMS  = 100.0,
    parameter real         OUTPUT_CAP = 20e-12,
    parameter int unsigned SEED       = 1
) (
    input  logic clk,
    input  logic hg,
    input  logic att,
    input  logic t1,
    input  logic t2,
    input  logic t3,
    input  real  rfin,
    output real  rfout
);

    localparam real PI = 3.141592653589793;

    // ---- Gain code ------------------------------------------------------------
    // Any other code, or an unknown pin, gives setting 0: the output is held at
    // zero and the filters are cleared.
    function automatic int decode(input logic [4:0] pins);
        case (pins)
            5'b10000: return 1;
            5'b01100: return 2;
            5'b01010: return 3;
            5'b01001: return 4;
            default:  return 0;
        endcase
    endfunction

    int  setting;
    real gain_db, pole_hz, cubic, noise;

    // ---- Bilinear coefficients --------------------------------------------------
    // Both corners are prewarped, so the discrete pole and high-pass corner sit
    // exactly at their analog frequencies.
    real alpha, beta;

    assign beta = 1.0 / $tan(STEP_S / (2.0 * LOAD_OHMS * OUTPUT_CAP));

    // ---- Seeded Gaussian noise --------------------------------------------------
    // an odd product spreads small seeds over the word and is never zero
    logic [31:0] state = (SEED * 32'd2654435761) | 32'd1;

    function automatic logic [31:0] xorshift(input logic [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    function automatic real uniform(input logic [31:0] value);
        return (real'({1'b0, value}) + 0.5) / 4294967296.0;
    endfunction

    // ---- Signal path ------------------------------------------------------------
    real draw1, draw2, normal;
    real x, x_limit, u, u_last, v, y, y_last, z;

    initial begin
        u_last = 0.0;
        v      = 0.0;
        y_last = 0.0;
        z      = 0.0;
        rfout  = 0.0;
    end

    always @(posedge clk) begin
        setting = decode({hg, att, t1, t2, t3});
        case (setting)
            1:       begin gain_db = GAIN1_DB; pole_hz = POLE1_HZ; cubic = CUBIC1; noise = NOISE1; end
            2:       begin gain_db = GAIN2_DB; pole_hz = POLE2_HZ; cubic = CUBIC2; noise = NOISE2; end
            3:       begin gain_db = GAIN3_DB; pole_hz = POLE3_HZ; cubic = CUBIC3; noise = NOISE3; end
            4:       begin gain_db = GAIN4_DB; pole_hz = POLE4_HZ; cubic = CUBIC4; noise = NOISE4; end
            default: begin gain_db = 0.0;      pole_hz = 1.0e9;    cubic = 0.0;    noise = 0.0;    end
        endcase
        alpha = 1.0 / $tan(PI * pole_hz * STEP_S);

        // Box-Muller
        state  = xorshift(state);
        draw1  = uniform(state);
        state  = xorshift(state);
        draw2  = uniform(state);
        normal = $sqrt(-2.0 * $ln(draw1)) * $cos(2.0 * PI * draw2);

        if (setting == 0) begin
            u_last = 0.0;
            v      = 0.0;
            y_last = 0.0;
            z      = 0.0;
            rfout  = 0.0;
        end else begin
            // input noise, white up to half the sample rate
            x = rfin + noise * $sqrt(0.5 / STEP_S) * normal;

            // cubic, held at its peak beyond the turning point
            if (cubic < 0.0) begin
                x_limit = $sqrt(-1.0 / (3.0 * cubic));
                if (x > x_limit)  x = x_limit;
                if (x < -x_limit) x = -x_limit;
            end
            u = x + cubic * x * x * x;

            // one pole
            v = (u + u_last + (alpha - 1.0) * v) / (alpha + 1.0);
            u_last = u;

            // gain
            y = 10.0 ** (gain_db / 20.0) * v;

            // output high-pass, 20 pF into the load
            z = (beta * (y - y_last) + (beta - 1.0) * z) / (beta + 1.0);
            y_last = y;

            rfout = z;
        end
    end

endmodule
