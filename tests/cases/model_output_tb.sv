`timescale 1ns / 1ps

module model_output_tb;

`include "vilnestbuffer_params.svh"

    localparam real SETTLE_NS = 40000.0;
    localparam int V03 = 2;
    localparam int PG = 4;
    localparam int GM4 = 3;
    localparam int SOURCE = 7;
    localparam int SERVO = 8;

    logic en = 1'b0;
    logic cal = 1'b0;
    logic [5:0] trim = 6'd32;
    real offset = trim_correction_v[32] + 1e-3;
    real vin = 0.0;
    real out;
    real idd;
    logic cmp;

    vilnestbuffer_model model (
        .en(en), .cal(cal), .trim(trim), .offset(offset), .vdd(VDD_V), .vin(vin), .out(out), .idd(idd),
        .cmp(cmp)
    );

    // The nodes are set between two model steps, and a change of vin wakes a settled model, so
    // the next step takes its stage currents from exactly these departures.
    task automatic set_departures(input real v03, input real pg);
        for (int i = 0; i < NODES; i++)
            model.node[i] = 0.0;
        model.node[V03] = v03;
        model.node[PG] = pg;
        vin = vin + 1e-15;
        #(STEP_NS);
        $display("excess v03 %.6e pg %.6e error %.15e gm4 %.9e gmp %.9e gms %.9e idd %.12e", v03, pg,
                 model.error, model.excess[GM4], model.excess[SOURCE], model.excess[SERVO], idd);
        $display("next n1b %.12e v02 %.12e v03 %.12e vout %.12e pg %.12e so %.12e", model.node[0],
                 model.node[1], model.node[2], model.node[3], model.node[4], model.node[5]);
    endtask

    initial begin
        #(SETTLE_NS / 4 + STEP_NS / 2);
        $display("rest out %.9e pg %.9e idd %.9e", out, model.node[PG], idd);
        en = 1'b1;
        #(SETTLE_NS);
        $display("regulation out %.9e pg %.12e idd %.12e", out, model.node[PG], idd);

        set_departures(-0.3, 0.0);
        set_departures(0.3, 0.0);
        set_departures(0.0, -0.3);
        set_departures(0.0, 0.3);
        $finish;
    end

endmodule
