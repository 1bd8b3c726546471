// =============================================================================
// tb_coaxpga.sv  Self-checking testbench of the coaxpga model
// =============================================================================

`timescale 1ps / 1fs

module tb_coaxpga;

    localparam real STEP_S       = 10e-12;
    localparam real TONE_HZ      = 1.5e9;
    localparam real LOW_TONE_HZ  = 0.3e9;
    localparam real LEVEL_V      = 0.01;
    localparam real TAU_S        = 100.0 * 20e-12;
    localparam real PI           = 3.141592653589793;
    localparam int  SETTLE       = 4000;     // 40 ns
    localparam int  WINDOW       = 2000;     // 30 periods of 1.5 GHz, 6 of 0.3 GHz
    localparam real TOLERANCE_DB = 0.02;

    // ---- Parameters under test ----------------------------------------------------
    // modes 1 to 4 are the settings at 50 ohm, 5 to 8 the same at 75 ohm
    function automatic real gain_db(input int mode);
        case (mode)
            1: return 10.5;   2: return 4.2;    3: return -2.6;   4: return -9.2;
            5: return 9.4;    6: return 3.5;    7: return -3.1;   default: return -9.6;
        endcase
    endfunction

    function automatic real pole_hz(input int mode);
        case (mode)
            1: return 3.9e9;  2: return 4.3e9;  3: return 5.2e9;  4: return 6.0e9;
            5: return 3.5e9;  6: return 4.0e9;  7: return 5.0e9;  default: return 5.8e9;
        endcase
    endfunction

    function automatic real zero_hz(input int mode);
        case (mode)
            1: return 0.15e9; 4: return 0.0;    5: return 0.12e9; default: return 0.1e9;
        endcase
    endfunction

    function automatic real shelf_hz(input int mode);
        case (mode)
            1: return 0.25e9; 4: return 0.05e9; 5: return 0.2e9;  default: return 0.1e9;
        endcase
    endfunction

    logic       clk  = 1'b0;
    logic       pd   = 1'b0;
    logic       z75  = 1'b0;
    logic [4:0] code = 5'b10000;
    real        rfin = 0.0;
    real        tone = TONE_HZ;
    real        rfout;
    int         errors = 0;
    int         sample = 0;

    coaxpga #(
        .GAIN1_DB           (gain_db(1)),  .GAIN2_DB           (gain_db(2)),
        .GAIN3_DB           (gain_db(3)),  .GAIN4_DB           (gain_db(4)),
        .POLE1_HZ           (pole_hz(1)),  .POLE2_HZ           (pole_hz(2)),
        .POLE3_HZ           (pole_hz(3)),  .POLE4_HZ           (pole_hz(4)),
        .SHELF_ZERO1_HZ     (zero_hz(1)),  .SHELF_ZERO2_HZ     (zero_hz(2)),
        .SHELF_ZERO3_HZ     (zero_hz(3)),  .SHELF_ZERO4_HZ     (zero_hz(4)),
        .SHELF_POLE1_HZ     (shelf_hz(1)), .SHELF_POLE2_HZ     (shelf_hz(2)),
        .SHELF_POLE3_HZ     (shelf_hz(3)), .SHELF_POLE4_HZ     (shelf_hz(4)),
        .GAIN1_Z75_DB       (gain_db(5)),  .GAIN2_Z75_DB       (gain_db(6)),
        .GAIN3_Z75_DB       (gain_db(7)),  .GAIN4_Z75_DB       (gain_db(8)),
        .POLE1_Z75_HZ       (pole_hz(5)),  .POLE2_Z75_HZ       (pole_hz(6)),
        .POLE3_Z75_HZ       (pole_hz(7)),  .POLE4_Z75_HZ       (pole_hz(8)),
        .SHELF_ZERO1_Z75_HZ (zero_hz(5)),  .SHELF_ZERO2_Z75_HZ (zero_hz(6)),
        .SHELF_ZERO3_Z75_HZ (zero_hz(7)),  .SHELF_ZERO4_Z75_HZ (zero_hz(8)),
        .SHELF_POLE1_Z75_HZ (shelf_hz(5)), .SHELF_POLE2_Z75_HZ (shelf_hz(6)),
        .SHELF_POLE3_Z75_HZ (shelf_hz(7)), .SHELF_POLE4_Z75_HZ (shelf_hz(8)),
        .NOISE1     (0.0), .NOISE2     (0.0), .NOISE3     (0.0), .NOISE4     (0.0),
        .NOISE1_Z75 (0.0), .NOISE2_Z75 (0.0), .NOISE3_Z75 (0.0), .NOISE4_Z75 (0.0),
        .CUBIC4     (0.0),
        .STEP_S     (STEP_S)
    ) dut (
        .clk   (clk),
        .hg    (code[4]),
        .att   (code[3]),
        .t1    (code[2]),
        .t2    (code[1]),
        .t3    (code[0]),
        .z75   (z75),
        .pd    (pd),
        .rfin  (rfin),
        .rfout (rfout)
    );

    function automatic logic [4:0] setting_code(input int mode);
        case ((mode - 1) % 4 + 1)
            1:       return 5'b10000;
            2:       return 5'b01100;
            3:       return 5'b01010;
            default: return 5'b01001;
        endcase
    endfunction

    // ---- One sample -------------------------------------------------------------
    task automatic tick();
        rfin = LEVEL_V * $cos(2.0 * PI * tone * STEP_S * sample);
        #(0.5e12 * STEP_S) clk = 1'b1;
        #(0.5e12 * STEP_S) clk = 1'b0;
        if (rfout != rfout) begin
            $display("FAIL: output is not a number at sample %0d", sample);
            errors++;
        end
        sample++;
    endtask

    // ---- Gain of one mode by a single-bin DFT -----------------------------------
    task automatic check_gain(input int mode, input real frequency);
        real in_re, in_im, out_re, out_im, phase, measured, expected, ratio, high_pass, shelf;

        code = setting_code(mode);
        z75  = mode > 4;
        pd   = 1'b0;
        tone = frequency;
        repeat (SETTLE) tick();

        in_re = 0.0; in_im = 0.0; out_re = 0.0; out_im = 0.0;
        repeat (WINDOW) begin
            phase = 2.0 * PI * tone * STEP_S * sample;
            in_re += rfin * $cos(phase);
            in_im -= rfin * $sin(phase);
            tick();
            out_re += rfout * $cos(phase);
            out_im -= rfout * $sin(phase);
        end
        measured = 20.0 * $log10($sqrt((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2)));

        ratio     = tone / pole_hz(mode);
        high_pass = 2.0 * PI * tone * TAU_S;
        shelf     = (tone ** 2 + zero_hz(mode) ** 2) / (tone ** 2 + shelf_hz(mode) ** 2);
        expected  = gain_db(mode) - 10.0 * $log10(1.0 + ratio ** 2) + 10.0 * $log10(shelf)
                  + 20.0 * $log10(high_pass / $sqrt(1.0 + high_pass ** 2));

        if (measured - expected > TOLERANCE_DB || expected - measured > TOLERANCE_DB) begin
            $display("FAIL: mode %0d at %.2f GHz gain %.3f dB, expected %.3f dB", mode, tone / 1e9,
                     measured, expected);
            errors++;
        end else
            $display("ok: mode %0d at %.2f GHz gain %.3f dB", mode, tone / 1e9, measured);
    endtask

    // ---- Codes and pins that hold the output at zero ----------------------------
    task automatic check_off(input logic [4:0] pins, input logic port, input logic down);
        code = pins;
        z75  = port;
        pd   = down;
        repeat (10) begin
            tick();
            if (rfout != 0.0) begin
                $display("FAIL: code %b z75 %b pd %b gives %g V, zero expected", pins, port, down,
                         rfout);
                errors++;
            end
        end
        $display("ok: code %b z75 %b pd %b holds the output at zero", pins, port, down);
    endtask

    initial begin
        for (int mode = 1; mode <= 8; mode++)
            check_gain(mode, TONE_HZ);

        // shelf below the band
        check_gain(1, LOW_TONE_HZ);
        check_gain(4, LOW_TONE_HZ);
        check_gain(5, LOW_TONE_HZ);

        // port change in the top setting, without a pass through zero
        check_gain(1, TONE_HZ);
        check_gain(5, TONE_HZ);
        check_gain(1, TONE_HZ);

        // illegal codes
        check_off(5'b11000, 1'b0, 1'b0);
        check_off(5'b01110, 1'b1, 1'b0);
        check_off(5'b00000, 1'b0, 1'b0);
        check_off(5'bx0000, 1'b0, 1'b0);

        // power-down and unknown pins
        check_off(5'b10000, 1'b0, 1'b1);
        check_off(5'b01001, 1'b1, 1'b1);
        check_off(5'b10000, 1'b0, 1'bx);
        check_off(5'b10000, 1'b1, 1'bz);
        check_off(5'b10000, 1'bx, 1'b0);
        check_off(5'b01001, 1'bz, 1'b0);

        // back from power-down
        check_gain(1, TONE_HZ);
        check_gain(8, TONE_HZ);

        if (errors != 0)
            $fatal(1, "tb_coaxpga: %0d checks failed", errors);
        $display("tb_coaxpga: PASS");
        $finish;
    end

endmodule
