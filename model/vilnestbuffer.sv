`timescale 1ns / 1ps

module vilnestbuffer_model (
    input  logic       en,      // bias on
    input  logic       cal,     // inputs shorted to VREF, loop open, detector and half-step unit on
    input  logic [5:0] trim,
    input  real        offset,  // input-referred offset of the sample, V
    input  real        vdd,     // supply, V
    input  real        vin,     // differential test input at the amplifier's input, V (0 in use)
    output real        out,     // V
    output logic       cmp      // detector output, low while cal is low
);

`include "vilnestbuffer_params.svh"

    localparam real REST_V = 1e-12;

    // stage outputs and the source's gate less their operating point, PG resting at VDD like its
    // power-down hold
    real n1b = -N1B_V;
    real v02 = -V02_V;
    real v03 = -V03_V;
    real vout = -VREF_V;
    real pg = VDD_V - PG_V;
    real n1b_next, v02_next, v03_next, vout_next, pg_next;

    // stage currents into their nodes, and the share that their devices cannot carry
    real gm1, gm2, gm3, gm4, gmf1, gmf2, gmf3, gmp;
    real gm1_excess, gm2_excess, gm3_excess, gm4_excess, gmf1_excess, gmf2_excess, gmf3_excess, gmp_excess;

    // step matrices of the present mode
    real state [0:4][0:4];
    real drive [0:4][0:1];
    real current [0:4][0:7];
    logic mode = 1'bx;

    real wait_ns = STEP_NS;
    real error;
    real supply;
    real seen;
    real moved;

    function automatic real limit(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real beyond(input real value, input real low, input real high);
        return en ? value - limit(value, low, high) : value;
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    initial begin
        out = VREF_V + vout;
        cmp = 1'b0;
    end

    always begin
        #(wait_ns);
        wait_ns = STEP_NS;
        out = VREF_V + vout;
        cmp = cal && out > DETECTOR_THRESHOLD_V;

        if (cal !== mode) begin
            for (int i = 0; i < 5; i++) begin
                for (int j = 0; j < 5; j++)
                    state[i][j] = cal ? state_calibration[i][j] : state_regulation[i][j];
                for (int j = 0; j < 2; j++)
                    drive[i][j] = cal ? input_calibration[i][j] : input_regulation[i][j];
                for (int j = 0; j < 8; j++)
                    current[i][j] = cal ? current_calibration[i][j] : current_regulation[i][j];
            end
            mode = cal;
        end

        // input-referred error, and the input of Gm1 and Gmf1
        error = offset - trim_correction_v[trim] + (cal ? HALF_STEP_V : 0.0) + vin;
        supply = vdd - VDD_V;
        seen = cal ? error : error - vout;

        gm1 = -GM1_S * seen;
        gm2 = GM2_S * n1b;
        gm3 = GM3_S * v02;
        gm4 = -GM4_S * v03;
        gmf1 = GMF1_S * seen;
        gmf2 = -GMF2_S * n1b;
        gmf3 = -GMF3_S * v02;
        gmp = GMP_S * (supply - pg);

        // slew, and no stage conducts without bias
        gm1_excess = beyond(gm1, -GM1_BIAS_A, GM1_BIAS_A);
        gm2_excess = beyond(gm2, -GM2_BIAS_A, GM2_BIAS_A);
        gm3_excess = beyond(gm3, -GM3_BIAS_A, GM3_BIAS_A);
        gmf1_excess = beyond(gmf1, -GMF1_BIAS_A, GMF1_BIAS_A);
        gmf2_excess = beyond(gmf2, -GMF2_BIAS_A, GMF2_BIAS_A);
        gmf3_excess = beyond(gmf3, -GMF3_BIAS_A, GMF3_BIAS_A);

        // The output pair only cuts off, Gm4 where it would push more than its bias into OUT and
        // the source where it would pull. Either conducts as much as its gate asks otherwise.
        gm4_excess = beyond(gm4, gm4, GM4_BIAS_A);
        gmp_excess = beyond(gmp, -GMP_BIAS_A, gmp);

        // exact step of the linear part, the excess held over the step
        n1b_next = state[0][0] * n1b + state[0][1] * v02 + state[0][2] * v03 + state[0][3] * vout
                 + state[0][4] * pg + drive[0][0] * error + drive[0][1] * supply
                 - current[0][0] * gm1_excess - current[0][1] * gm2_excess - current[0][2] * gm3_excess
                 - current[0][3] * gm4_excess - current[0][4] * gmf1_excess - current[0][5] * gmf2_excess
                 - current[0][6] * gmf3_excess - current[0][7] * gmp_excess;
        v02_next = state[1][0] * n1b + state[1][1] * v02 + state[1][2] * v03 + state[1][3] * vout
                 + state[1][4] * pg + drive[1][0] * error + drive[1][1] * supply
                 - current[1][0] * gm1_excess - current[1][1] * gm2_excess - current[1][2] * gm3_excess
                 - current[1][3] * gm4_excess - current[1][4] * gmf1_excess - current[1][5] * gmf2_excess
                 - current[1][6] * gmf3_excess - current[1][7] * gmp_excess;
        v03_next = state[2][0] * n1b + state[2][1] * v02 + state[2][2] * v03 + state[2][3] * vout
                 + state[2][4] * pg + drive[2][0] * error + drive[2][1] * supply
                 - current[2][0] * gm1_excess - current[2][1] * gm2_excess - current[2][2] * gm3_excess
                 - current[2][3] * gm4_excess - current[2][4] * gmf1_excess - current[2][5] * gmf2_excess
                 - current[2][6] * gmf3_excess - current[2][7] * gmp_excess;
        vout_next = state[3][0] * n1b + state[3][1] * v02 + state[3][2] * v03 + state[3][3] * vout
                  + state[3][4] * pg + drive[3][0] * error + drive[3][1] * supply
                  - current[3][0] * gm1_excess - current[3][1] * gm2_excess - current[3][2] * gm3_excess
                  - current[3][3] * gm4_excess - current[3][4] * gmf1_excess - current[3][5] * gmf2_excess
                  - current[3][6] * gmf3_excess - current[3][7] * gmp_excess;
        pg_next = state[4][0] * n1b + state[4][1] * v02 + state[4][2] * v03 + state[4][3] * vout
                + state[4][4] * pg + drive[4][0] * error + drive[4][1] * supply
                - current[4][0] * gm1_excess - current[4][1] * gm2_excess - current[4][2] * gm3_excess
                - current[4][3] * gm4_excess - current[4][4] * gmf1_excess - current[4][5] * gmf2_excess
                - current[4][6] * gmf3_excess - current[4][7] * gmp_excess;

        // rails, or rest without bias
        if (en) begin
            n1b_next = limit(n1b_next, -N1B_V, vdd - N1B_V);
            v02_next = limit(v02_next, -V02_V, vdd - V02_V);
            v03_next = limit(v03_next, -V03_V, vdd - V03_V);
            vout_next = limit(vout_next, -VREF_V, vdd - VREF_V);
            pg_next = limit(pg_next, -PG_V, vdd - PG_V);
        end else begin
            n1b_next = -N1B_V;
            v02_next = -V02_V;
            v03_next = -V03_V;
            vout_next = -VREF_V;
            pg_next = vdd - PG_V;
        end

        moved = larger(larger(n1b_next - n1b, n1b - n1b_next), larger(v02_next - v02, v02 - v02_next));
        moved = larger(moved, larger(larger(v03_next - v03, v03 - v03_next), larger(vout_next - vout, vout - vout_next)));
        moved = larger(moved, larger(pg_next - pg, pg - pg_next));
        n1b = n1b_next;
        v02 = v02_next;
        v03 = v03_next;
        vout = vout_next;
        pg = pg_next;

        // A settled state waits for its next input change and then rejoins its own step grid. A
        // 550 us calibration spends most of its time settled between clock edges.
        if (moved < REST_V) begin
            out = VREF_V + vout;
            cmp = cal && out > DETECTOR_THRESHOLD_V;
            @(en or cal or trim or offset or vdd or vin);
            wait_ns = STEP_NS * ($floor($realtime / STEP_NS) + 1.0) - $realtime;
        end
    end

endmodule
