`timescale 1ns / 1ps

module calibration_tb;

`include "vilnestbuffer_params.svh"

    localparam real PERIOD_NS = 50000.0;
    localparam real AFTER_DONE_NS = 20000.0;
    localparam int RUNS = 3;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp;
    logic [5:0] trim;
    logic cal;
    logic done;
    real offset = 0.0;
    real vdd = VDD_V;
    real vin = 0.0;
    real out;

    real offsets [0:RUNS-1];
    real t_enable;
    real t_done;
    real worst_error;

    sar_logic search (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .done(done));
    vilnestbuffer_model model (
        .en(en), .cal(cal), .trim(trim), .offset(offset), .vdd(vdd), .vin(vin), .out(out), .cmp(cmp)
    );

    // CLK rises at 20 us and every period after
    initial begin
        #(PERIOD_NS * 0.4);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        offsets = '{trim_correction_v[0], (trim_correction_v[0] + trim_correction_v[63]) / 2.0,
                    trim_correction_v[63]};

        for (int run = 0; run < RUNS; run++) begin
            offset = offsets[run];
            en = 1'b0;

            // EN just after a CLK edge, the slowest phase
            @(posedge clk);
            #(100.0);
            en = 1'b1;
            t_enable = $realtime;
            fork
                @(posedge done);
                #(12 * PERIOD_NS);
            join_any
            disable fork;
            if (done !== 1'b1) begin
                $display("ERROR no DONE at offset %.6e V", offset);
                $finish;
            end
            t_done = $realtime;

            // OUT against VREF at every step after DONE
            worst_error = 0.0;
            repeat ($rtoi(AFTER_DONE_NS / STEP_NS)) begin
                #(STEP_NS);
                if (out - VREF_V > worst_error)
                    worst_error = out - VREF_V;
                if (VREF_V - out > worst_error)
                    worst_error = VREF_V - out;
            end
            $display("calibration offset_v %.6e done_s %.6e code %0d worst_error_v %.6e",
                     offset, (t_done - t_enable) * 1e-9, trim, worst_error);
        end
        $finish;
    end

endmodule
