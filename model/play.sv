// =============================================================================
// play.sv  Sample file through the coaxpga model
// =============================================================================
// Each line of +in= holds the pins {pd, z75, hg, att, t1, t2, t3} as an integer
// and the input sample in volts. Each line of +out= gets the output sample. The
// fitted parameters come from fitted.svh, on the include path.

`timescale 1ps / 1fs

module play #(
    parameter real STEP_S = 10e-12
);

    logic       clk  = 1'b0;
    logic [6:0] code = 7'b0;
    real        rfin = 0.0;
    real        rfout;

    coaxpga #(.STEP_S(STEP_S)) dut (
        .clk   (clk),
        .hg    (code[4]),
        .att   (code[3]),
        .t1    (code[2]),
        .t2    (code[1]),
        .t3    (code[0]),
        .z75   (code[5]),
        .pd    (code[6]),
        .rfin  (rfin),
        .rfout (rfout)
    );

    `include "fitted.svh"

    localparam real HALF_PS = 0.5e12 * STEP_S;

    string  stimulus, response;
    integer in, out, status, count;

    initial begin
        if (!$value$plusargs("in=%s", stimulus) || !$value$plusargs("out=%s", response))
            $fatal(1, "play: give +in=FILE and +out=FILE");
        in  = $fopen(stimulus, "r");
        out = $fopen(response, "w");
        if (in == 0 || out == 0)
            $fatal(1, "play: cannot open %s or %s", stimulus, response);

        count = 0;
        forever begin
            status = $fscanf(in, "%d %f\n", code, rfin);
            if (status == -1)
                break;
            if (status != 2)
                $fatal(1, "play: %s: line %0d is not a code and a sample", stimulus, count + 1);
            #(HALF_PS) clk = 1'b1;
            #(HALF_PS) clk = 1'b0;
            if (rfout != rfout)
                $fatal(1, "play: output is not a number at sample %0d", count + 1);
            $fwrite(out, "%.9e\n", rfout);
            count = count + 1;
        end

        $fclose(in);
        $fclose(out);
        $display("play: %0d samples", count);
        $finish;
    end

endmodule
