// =============================================================================
// tb_coaxpga.sv  Self-checking testbench of the coaxpga model
// =============================================================================

`timescale 1ps / 1fs

module tb_coaxpga;

    localparam real STEP_S   = 10e-12;
    localparam real TONE_HZ  = 1.5e9;
    localparam real LEVEL_V  = 0.01;
    localparam real TAU_S    = 100.0 * 20e-12;
    localparam real PI       = 3.141592653589793;
    localparam int  SETTLE   = 4000;     // 40 ns
    localparam int  WINDOW   = 2000;     // 30 periods of the tone
    localparam real TOLERANCE_DB = 0.02;

    localparam real GAIN1_DB = 10.5, GAIN2_DB = 4.2, GAIN3_DB = -2.6, GAIN4_DB = -9.2;
    localparam real POLE1_HZ = 3.9e9, POLE2_HZ = 4.3e9, POLE3_HZ = 5.2e9, POLE4_HZ = 6.0e9;

    logic       clk  = 1'b0;
    logic [4:0] code = 5'b10000;
    real        rfin = 0.0;
    real        rfout;
    int         errors = 0;
    int         sample = 0;

    coaxpga #(
        .GAIN1_DB (GAIN1_DB), .GAIN2_DB (GAIN2_DB), .GAIN3_DB (GAIN3_DB), .GAIN4_DB (GAIN4_DB),
        .POLE1_HZ (POLE1_HZ), .POLE2_HZ (POLE2_HZ), .POLE3_HZ (POLE3_HZ), .POLE4_HZ (POLE4_HZ),
        .CUBIC1   (0.0), .CUBIC2 (0.0), .CUBIC3 (0.0), .CUBIC4 (0.0),
        .NOISE1   (0.0), .NOISE2 (0.0), .NOISE3 (0.0), .NOISE4 (0.0),
        .STEP_S   (STEP_S)
    ) dut (
        .clk   (clk),
        .hg    (code[4]),
        .att   (code[3]),
        .t1    (code[2]),
        .t2    (code[1]),
        .t3    (code[0]),
        .rfin  (rfin),
        .rfout (rfout)
    );

    function automatic real gain_db(input int setting);
        case (setting)
            1:       return GAIN1_DB;
            2:       return GAIN2_DB;
            3:       return GAIN3_DB;
            default: return GAIN4_DB;
        endcase
    endfunction

    function automatic real pole_hz(input int setting);
        case (setting)
            1:       return POLE1_HZ;
            2:       return POLE2_HZ;
            3:       return POLE3_HZ;
            default: return POLE4_HZ;
        endcase
    endfunction

    // ---- One sample -------------------------------------------------------------
    task automatic tick();
        rfin = LEVEL_V * $cos(2.0 * PI * TONE_HZ * STEP_S * sample);
        #(0.5e12 * STEP_S) clk = 1'b1;
        #(0.5e12 * STEP_S) clk = 1'b0;
        if (rfout != rfout) begin
            $display("FAIL: output is not a number at sample %0d", sample);
            errors++;
        end
        sample++;
    endtask

    // ---- Gain of one setting by a single-bin DFT --------------------------------
    task automatic check_gain(input int setting, input logic [4:0] pins);
        real in_re, in_im, out_re, out_im, phase, measured, expected, ratio, high_pass;

        code = pins;
        repeat (SETTLE) tick();

        in_re = 0.0; in_im = 0.0; out_re = 0.0; out_im = 0.0;
        repeat (WINDOW) begin
            phase = 2.0 * PI * TONE_HZ * STEP_S * sample;
            in_re += rfin * $cos(phase);
            in_im -= rfin * $sin(phase);
            tick();
            out_re += rfout * $cos(phase);
            out_im -= rfout * $sin(phase);
        end
        measured = 20.0 * $log10($sqrt((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2)));

        ratio     = TONE_HZ / pole_hz(setting);
        high_pass = 2.0 * PI * TONE_HZ * TAU_S;
        expected  = gain_db(setting) - 10.0 * $log10(1.0 + ratio ** 2)
                  + 20.0 * $log10(high_pass / $sqrt(1.0 + high_pass ** 2));

        if (measured - expected > TOLERANCE_DB || expected - measured > TOLERANCE_DB) begin
            $display("FAIL: setting %0d gain %.3f dB, expected %.3f dB", setting, measured, expected);
            errors++;
        end else
            $display("ok: setting %0d gain %.3f dB", setting, measured);
    endtask

    // ---- Codes outside the four settings ----------------------------------------
    task automatic check_off(input logic [4:0] pins);
        code = pins;
        repeat (10) begin
            tick();
            if (rfout != 0.0) begin
                $display("FAIL: code %b gives %g V, zero expected", pins, rfout);
                errors++;
            end
        end
        $display("ok: code %b holds the output at zero", pins);
    endtask

    initial begin
        check_gain(1, 5'b10000);
        check_gain(2, 5'b01100);
        check_gain(3, 5'b01010);
        check_gain(4, 5'b01001);
        check_off(5'b11000);
        check_off(5'b01110);
        check_off(5'b00000);
        check_off(5'bx0000);
        check_gain(1, 5'b10000);
        check_gain(4, 5'b01001);

        if (errors != 0)
            $fatal(1, "tb_coaxpga: %0d checks failed", errors);
        $display("tb_coaxpga: PASS");
        $finish;
    end

endmodule
