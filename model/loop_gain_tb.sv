`timescale 1ns / 1ps

module loop_gain_tb;

`include "vilnestbuffer_params.svh"

    localparam int TONES = 10;
    localparam int SETTLE = 1000;
    localparam int WINDOW = 1000;
    localparam real AMPLITUDE_V = 1e-3;
    localparam real START_NS = 20000.0;

    // whole periods in a window of 1000 steps
    int cycles [0:TONES-1] = '{10, 14, 20, 28, 40, 56, 80, 112, 160, 224};

    logic en = 1'b1;
    logic cal = 1'b0;
    logic [5:0] trim = 6'd32;
    real offset = 0.0;
    real vdd = VDD_V;
    real vin = 0.0;
    real out;
    real idd;
    logic cmp;

    real frequency_hz;
    real omega;
    real now_s;
    real out_cos, out_sin, vin_cos, vin_sin;

    vilnestbuffer_model model (
        .en(en), .cal(cal), .trim(trim), .offset(offset), .vdd(vdd), .vin(vin), .out(out), .idd(idd),
        .cmp(cmp)
    );

    initial begin
        // settle, then act half a step away from the model's own steps
        #(START_NS + STEP_NS / 2);
        $display("supply idd_a %.9e", idd);

        for (int tone = 0; tone < TONES; tone++) begin
            frequency_hz = cycles[tone] / (WINDOW * STEP_NS * 1e-9);
            omega = 2.0 * 3.14159265358979 * frequency_hz;
            out_cos = 0.0;
            out_sin = 0.0;
            vin_cos = 0.0;
            vin_sin = 0.0;
            for (int k = 0; k < SETTLE + WINDOW; k++) begin
                now_s = $realtime * 1e-9;
                vin = AMPLITUDE_V * $sin(omega * now_s);

                // out was taken half a step ago, vin is sampled by the model half a step from now
                if (k >= SETTLE) begin
                    out_cos += out * $cos(omega * (now_s - STEP_NS * 0.5e-9));
                    out_sin += out * $sin(omega * (now_s - STEP_NS * 0.5e-9));
                    vin_cos += vin * $cos(omega * now_s);
                    vin_sin += vin * $sin(omega * now_s);
                end
                #(STEP_NS);
            end
            $display("tone frequency_hz %.9e out_cos %.9e out_sin %.9e vin_cos %.9e vin_sin %.9e",
                     frequency_hz, out_cos, out_sin, vin_cos, vin_sin);
        end
        $finish;
    end

endmodule
