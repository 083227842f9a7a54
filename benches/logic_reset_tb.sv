`timescale 1ns / 1ps

module logic_reset_tb;

    `include "vilnestbuffer_params.svh"

    localparam real PERIOD_NS = 50000.0;
    localparam real CHECK_NS = 1000.0;

    // every register and EN start unknown
    logic clk;
    logic en;
    logic cmp, cal, done;
    logic [5:0] trim;
    real out;
    real release_ns = 0.0;
    logic [7:0] unknown = 8'b0;

    sar_logic search (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .done(done));

    vilnestbuffer_model buffer (
        .en(en), .cal(cal), .trim(trim), .offset(0.0), .vdd(VDD_V), .vin(0.0),
        .out(out), .cmp(cmp)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    task automatic check;
        logic [7:0] outputs;
        outputs = {done, cal, trim};
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("release_ns=%f", release_ns));
        en = 1'b0;

        // held in reset
        #(1.0);
        check();
        repeat (int'(3.0 * PERIOD_NS / CHECK_NS)) begin
            #(CHECK_NS);
            check();
        end

        // released at the chosen phase of CLK, checked up to DONE and one period after
        #(release_ns);
        en = 1'b1;
        repeat (int'(11.0 * PERIOD_NS / CHECK_NS)) begin
            #(CHECK_NS);
            check();
        end

        $display("release_ns %0.3f trim %b cal %b done %b unknown %b unknown_outputs %0d",
                 release_ns, trim, cal, done, unknown, $countones(unknown));
        $finish;
    end

endmodule
