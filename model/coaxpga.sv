// =============================================================================
// coaxpga.sv  Real-number model of the programmable-gain amplifier
// =============================================================================
// rfin is the voltage at the input port, rfout the voltage across the 100 ohm
// load, one sample per rising edge of clk, which must run at STEP_S. At each
// setting and port the model follows
//   H(s) = G / (1 + s/wp) * (s + wz) / (s + ws) * s tau / (1 + s tau)
// with G, wp = 2 pi POLE, wz = 2 pi SHELF_ZERO, ws = 2 pi SHELF_POLE and
// tau = LOAD_OHMS * OUTPUT_CAP, after the input noise and the cubic term.

`timescale 1ps / 1fs

module coaxpga #(
    // ---- Fitted at the corner, 50 ohm port (setting 1 is the top gain) --------
    parameter real GAIN1_DB           = 11.0,
    parameter real GAIN2_DB           = 5.1,
    parameter real GAIN3_DB           = -1.0,
    parameter real GAIN4_DB           = -8.0,
    parameter real POLE1_HZ           = 4.6e9,
    parameter real POLE2_HZ           = 5.6e9,
    parameter real POLE3_HZ           = 6.9e9,
    parameter real POLE4_HZ           = 8.2e9,
    parameter real SHELF_ZERO1_HZ     = 0.17e9,
    parameter real SHELF_ZERO2_HZ     = 0.1e9,
    parameter real SHELF_ZERO3_HZ     = 0.1e9,
    parameter real SHELF_ZERO4_HZ     = 0.1e9,
    parameter real SHELF_POLE1_HZ     = 0.2e9,
    parameter real SHELF_POLE2_HZ     = 0.1e9,
    parameter real SHELF_POLE3_HZ     = 0.1e9,
    parameter real SHELF_POLE4_HZ     = 0.1e9,
    parameter real NOISE1             = 0.5e-9,    // V/sqrt(Hz) at the port
    parameter real NOISE2             = 1.2e-9,
    parameter real NOISE3             = 2.1e-9,
    parameter real NOISE4             = 4.8e-9,

    // ---- Fitted at the corner, 75 ohm port ------------------------------------
    parameter real GAIN1_Z75_DB       = 11.0,
    parameter real GAIN2_Z75_DB       = 5.1,
    parameter real GAIN3_Z75_DB       = -1.0,
    parameter real GAIN4_Z75_DB       = -8.0,
    parameter real POLE1_Z75_HZ       = 4.6e9,
    parameter real POLE2_Z75_HZ       = 5.6e9,
    parameter real POLE3_Z75_HZ       = 6.9e9,
    parameter real POLE4_Z75_HZ       = 8.2e9,
    parameter real SHELF_ZERO1_Z75_HZ = 0.17e9,
    parameter real SHELF_ZERO2_Z75_HZ = 0.1e9,
    parameter real SHELF_ZERO3_Z75_HZ = 0.1e9,
    parameter real SHELF_ZERO4_Z75_HZ = 0.1e9,
    parameter real SHELF_POLE1_Z75_HZ = 0.2e9,
    parameter real SHELF_POLE2_Z75_HZ = 0.1e9,
    parameter real SHELF_POLE3_Z75_HZ = 0.1e9,
    parameter real SHELF_POLE4_Z75_HZ = 0.1e9,
    parameter real NOISE1_Z75         = 0.5e-9,
    parameter real NOISE2_Z75         = 1.2e-9,
    parameter real NOISE3_Z75         = 2.1e-9,
    parameter real NOISE4_Z75         = 4.8e-9,

    // ---- Cubic term -----------------------------------------------------------
    // Only setting 4 at 50 ohm, where the NPR is read, has a cubic term. Every
    // other setting and port is linear.
    parameter real CUBIC4             = -0.13,     // 1/V^2 at the port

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
    input  logic z75,
    input  logic pd,
    input  real  rfin,
    output real  rfout
);

    localparam real PI = 3.141592653589793;

    // ---- Gain code and port ---------------------------------------------------
    // Settings 1 to 4 at 50 ohm, 5 to 8 at 75 ohm. Any other code, an unknown pin
    // or pd gives 0: the output is held at zero and the filters are cleared.
    function automatic int decode(input logic [6:0] pins);
        int setting;
        if (pins[6] !== 1'b0 || (pins[5] !== 1'b0 && pins[5] !== 1'b1))
            return 0;
        case (pins[4:0])
            5'b10000: setting = 1;
            5'b01100: setting = 2;
            5'b01010: setting = 3;
            5'b01001: setting = 4;
            default:  return 0;
        endcase
        return pins[5] ? setting + 4 : setting;
    endfunction

    int  mode;
    real gain_db, pole_hz, zero_hz, shelf_hz, cubic, noise;

    task automatic select(input int mode);
        cubic = 0.0;
        case (mode)
            1: begin gain_db = GAIN1_DB;     pole_hz = POLE1_HZ;     zero_hz = SHELF_ZERO1_HZ;     shelf_hz = SHELF_POLE1_HZ;     noise = NOISE1;     end
            2: begin gain_db = GAIN2_DB;     pole_hz = POLE2_HZ;     zero_hz = SHELF_ZERO2_HZ;     shelf_hz = SHELF_POLE2_HZ;     noise = NOISE2;     end
            3: begin gain_db = GAIN3_DB;     pole_hz = POLE3_HZ;     zero_hz = SHELF_ZERO3_HZ;     shelf_hz = SHELF_POLE3_HZ;     noise = NOISE3;     end
            4: begin gain_db = GAIN4_DB;     pole_hz = POLE4_HZ;     zero_hz = SHELF_ZERO4_HZ;     shelf_hz = SHELF_POLE4_HZ;     noise = NOISE4;
                     cubic   = CUBIC4;                                                                                                        end
            5: begin gain_db = GAIN1_Z75_DB; pole_hz = POLE1_Z75_HZ; zero_hz = SHELF_ZERO1_Z75_HZ; shelf_hz = SHELF_POLE1_Z75_HZ; noise = NOISE1_Z75; end
            6: begin gain_db = GAIN2_Z75_DB; pole_hz = POLE2_Z75_HZ; zero_hz = SHELF_ZERO2_Z75_HZ; shelf_hz = SHELF_POLE2_Z75_HZ; noise = NOISE2_Z75; end
            7: begin gain_db = GAIN3_Z75_DB; pole_hz = POLE3_Z75_HZ; zero_hz = SHELF_ZERO3_Z75_HZ; shelf_hz = SHELF_POLE3_Z75_HZ; noise = NOISE3_Z75; end
            8: begin gain_db = GAIN4_Z75_DB; pole_hz = POLE4_Z75_HZ; zero_hz = SHELF_ZERO4_Z75_HZ; shelf_hz = SHELF_POLE4_Z75_HZ; noise = NOISE4_Z75; end
            default: begin gain_db = 0.0;    pole_hz = 1.0e9;        zero_hz = 0.0;                shelf_hz = 0.0;                noise = 0.0;        end
        endcase
    endtask

    // ---- Bilinear coefficients --------------------------------------------------
    // Every corner is prewarped, so the discrete poles, zero and high-pass corner
    // sit exactly at their analog frequencies.
    real alpha, beta, zero_tan, shelf_tan;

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
    real x, x_limit, u, u_last, v, v_last, w, y, y_last, z;

    task automatic clear();
        u_last = 0.0;
        v      = 0.0;
        v_last = 0.0;
        w      = 0.0;
        y_last = 0.0;
        z      = 0.0;
        rfout  = 0.0;
    endtask

    initial clear();

    always @(posedge clk) begin
        mode = decode({pd, z75, hg, att, t1, t2, t3});
        select(mode);
        alpha     = 1.0 / $tan(PI * pole_hz * STEP_S);
        zero_tan  = $tan(PI * zero_hz * STEP_S);
        shelf_tan = $tan(PI * shelf_hz * STEP_S);

        // Box-Muller
        state  = xorshift(state);
        draw1  = uniform(state);
        state  = xorshift(state);
        draw2  = uniform(state);
        normal = $sqrt(-2.0 * $ln(draw1)) * $cos(2.0 * PI * draw2);

        if (mode == 0)
            clear();
        else begin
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

            // low-frequency shelf, (s + wz) / (s + ws)
            w = ((1.0 + zero_tan) * v - (1.0 - zero_tan) * v_last + (1.0 - shelf_tan) * w)
                / (1.0 + shelf_tan);
            v_last = v;

            // gain
            y = 10.0 ** (gain_db / 20.0) * w;

            // output high-pass, 20 pF into the load
            z = (beta * (y - y_last) + (beta - 1.0) * z) / (beta + 1.0);
            y_last = y;

            rfout = z;
        end
    end

endmodule
