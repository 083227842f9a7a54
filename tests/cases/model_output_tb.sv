`timescale 1ns / 1ps

module model_output_tb;

`include "vilnestbuffer_params.svh"

    localparam real SETTLE_NS = 40000.0;

    logic en = 1'b0;
    logic cal = 1'b0;
    logic [5:0] trim = 6'd32;
    real offset = trim_correction_v[32] + 1e-3;
    real vin = 0.0;
    real out;
    logic cmp;

    vilnestbuffer_model model (
        .en(en), .cal(cal), .trim(trim), .offset(offset), .vdd(VDD_V), .vin(vin), .out(out), .cmp(cmp)
    );

    // The nodes are set between two model steps, and a change of vin wakes a settled model, so
    // the next step takes its stage currents from exactly these departures.
    task automatic set_departures(input real v03, input real pg);
        model.n1b = 0.0;
        model.v02 = 0.0;
        model.v03 = v03;
        model.vout = 0.0;
        model.pg = pg;
        vin = vin + 1e-15;
        #(STEP_NS);
        $display("excess v03 %.6e pg %.6e error %.15e gm4 %.9e gmp %.9e", v03, pg, model.error,
                 model.gm4_excess, model.gmp_excess);
        $display("next n1b %.12e v02 %.12e v03 %.12e vout %.12e pg %.12e", model.n1b, model.v02, model.v03,
                 model.vout, model.pg);
    endtask

    initial begin
        #(SETTLE_NS / 4 + STEP_NS / 2);
        $display("rest out %.9e pg %.9e", out, model.pg);
        en = 1'b1;
        #(SETTLE_NS);
        $display("regulation out %.9e", out);

        set_departures(-0.3, 0.0);
        set_departures(0.3, 0.0);
        set_departures(0.0, -0.3);
        set_departures(0.0, 0.3);
        $finish;
    end

endmodule
