`timescale 1ns / 1ps

module trim_sweep_tb;

`include "vilnestbuffer_params.svh"

    localparam real PERIOD_NS = 50000.0;
    localparam int POINTS_PER_STEP = 100;
    localparam int POINTS = 63 * POINTS_PER_STEP + 1;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp = 1'b0;
    logic [5:0] trim;
    logic cal;
    logic done;

    real offset;
    real low;
    real high;
    real residual;
    real worst_residual = 0.0;
    real worst_offset = 0.0;
    int worst_code = -1;

    sar_logic search (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .done(done));

    always #(PERIOD_NS / 2) clk = ~clk;

    // open-loop OUT at DC against the detector threshold, settled half a period after each code
    always @(negedge clk)
        cmp <= cal && VREF_V + DC_GAIN * (offset - trim_correction_v[trim] + HALF_STEP_V)
                      > DETECTOR_THRESHOLD_V;

    initial begin
        low = trim_correction_v[0] < trim_correction_v[63] ? trim_correction_v[0] : trim_correction_v[63];
        high = trim_correction_v[0] < trim_correction_v[63] ? trim_correction_v[63] : trim_correction_v[0];

        for (int point = 0; point < POINTS; point++) begin
            offset = low + (high - low) * point / (POINTS - 1);
            en = 1'b0;
            #(2 * PERIOD_NS);
            en = 1'b1;
            fork
                @(posedge done);
                #(12 * PERIOD_NS);
            join_any
            disable fork;
            if (done !== 1'b1) begin
                $display("ERROR no DONE at offset %.6e V", offset);
                $finish;
            end

            // closed loop at the final code
            residual = (offset - trim_correction_v[trim]) * DC_GAIN / (1.0 + DC_GAIN);
            if (residual < 0.0)
                residual = -residual;
            if (residual > worst_residual) begin
                worst_residual = residual;
                worst_offset = offset;
                worst_code = trim;
            end
        end
        $display("sweep offsets %0d worst_residual_v %.6e worst_offset_v %.6e worst_code %0d",
                 POINTS, worst_residual, worst_offset, worst_code);
        $finish;
    end

endmodule
