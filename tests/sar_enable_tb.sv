`timescale 1ns / 1ps

module sar_enable_tb;

    localparam real PERIOD_NS = 50000.0;
    localparam real STEP_UV = 350.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic cmp;
    logic [5:0] trim;
    logic cal, done;
    real offset_uv;
    real t_enable, t_cal, t_done;

    sar_logic search (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .done(done));

    always #(PERIOD_NS / 2) clk = ~clk;

    // ideal amplifier and detector, half-step unit on while CAL is high
    always_comb cmp = offset_uv - STEP_UV * (real'(trim) - 31.5) + (cal ? STEP_UV / 2 : 0.0) > 0.0;

    always @(negedge cal) t_cal = $realtime;
    always @(posedge done) t_done = $realtime;

    initial begin
        #(1.0);
        for (int phase = 0; phase < 10; phase++) begin
            offset_uv = -8877.0 + 2000.0 * phase;
            en = 1'b0;
            #(1000.0);
            if ((^{trim, cal, done}) === 1'bx)
                $display("unknown outputs in reset at phase %0d: %b %b %b", phase, trim, cal, done);
            if (trim !== 6'b100000 || cal !== 1'b1 || done !== 1'b0)
                $display("wrong reset state at phase %0d", phase);

            // release EN at a phase of the clock that moves in 5 us steps
            #(PERIOD_NS * 3 + 5000.0 * phase);
            en = 1'b1;
            t_enable = $realtime;
            t_cal = 0.0;
            t_done = 0.0;
            #(PERIOD_NS * 12);
            $display("phase %0d offset_uv %0.1f cal_us %0.3f done_us %0.3f code %0d",
                     phase, offset_uv, (t_cal - t_enable) / 1000.0,
                     (t_done - t_enable) / 1000.0, trim);
        end

        // EN falling mid-search returns to reset
        en = 1'b0;
        #(PERIOD_NS * 2);
        en = 1'b1;
        #(PERIOD_NS * 4.5);
        en = 1'b0;
        #(10.0);
        $display("abort trim %0d cal %0b done %0b", trim, cal, done);
        $finish;
    end

endmodule
