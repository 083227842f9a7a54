`timescale 1ns / 1ps

module vilnestbuffer_model (
    input  logic       en,      // bias on
    input  logic       cal,     // inputs shorted to VREF, loop open, detector and half-step unit on
    input  logic [5:0] trim,
    input  real        offset,  // input-referred offset of the sample, V
    input  real        vdd,     // supply, V
    input  real        vin,     // differential test input at the amplifier's input, V (0 in use)
    output real        out,     // V
    output real        idd,     // current into the VDD pin, A
    output logic       cmp      // detector output, low while cal is low
);

`include "vilnestbuffer_params.svh"

    localparam real REST_V = 1e-12;

    // node departures from their operating point
    real node [0:NODES-1];
    real next [0:NODES-1];

    // current that each stage's drive asks for, and the share that its devices cannot carry
    real asked [0:STAGES-1];
    real excess [0:STAGES-1];

    // step matrices of the present mode
    real state [0:NODES-1][0:NODES-1];
    real drive [0:NODES-1][0:1];
    real current [0:NODES-1][0:STAGES-1];
    logic mode = 1'bx;

    real wait_ns = STEP_NS;
    real error;
    real supply;
    real inputs [0:1];
    real seen;
    real gate;
    real conducted;
    real moved;

    function automatic real limit(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // rest as the power-down holds set the nodes
    initial begin
        for (int i = 0; i < NODES; i++)
            node[i] = (rest_at_vdd[i] ? VDD_V : 0.0) - operating_point_v[i];
        out = VREF_V + node[OUT_NODE];
        idd = 0.0;
        cmp = 1'b0;
    end

    always begin
        #(wait_ns);
        wait_ns = STEP_NS;
        out = VREF_V + node[OUT_NODE];
        cmp = cal && out > DETECTOR_THRESHOLD_V;

        if (cal !== mode) begin
            for (int i = 0; i < NODES; i++) begin
                for (int j = 0; j < NODES; j++)
                    state[i][j] = cal ? state_calibration[i][j] : state_regulation[i][j];
                for (int j = 0; j < 2; j++)
                    drive[i][j] = cal ? input_calibration[i][j] : input_regulation[i][j];
                for (int j = 0; j < STAGES; j++)
                    current[i][j] = cal ? current_calibration[i][j] : current_regulation[i][j];
            end
            mode = cal;
        end

        // input-referred error, and the input of Gm1 and Gmf1
        error = offset - trim_correction_v[trim] + (cal ? HALF_STEP_V : 0.0) + vin;
        supply = vdd - VDD_V;
        inputs[0] = error;
        inputs[1] = supply;
        seen = cal ? error : error - node[OUT_NODE];

        // Every stage slews at its bias, except that Gm4 and the driven source only cut off and
        // conduct as much as their gates ask otherwise. No stage conducts without bias.
        idd = en ? IDD_A : 0.0;
        for (int s = 0; s < STAGES; s++) begin
            gate = stage_drive[s] == NODES ? seen : node[stage_drive[s]];
            asked[s] = stage_gain_s[s] * (stage_from_vdd[s] ? supply - gate : gate);
            conducted = asked[s];
            if (stage_cutoff[s] <= 0 && conducted < -stage_bias_a[s])
                conducted = -stage_bias_a[s];
            else if (stage_cutoff[s] >= 0 && conducted > stage_bias_a[s])
                conducted = stage_bias_a[s];
            excess[s] = en ? asked[s] - conducted : asked[s];
            if (en && stage_from_vdd[s])
                idd += conducted;
        end

        // exact step of the linear part, the excess held over the step
        for (int i = 0; i < NODES; i++) begin
            next[i] = 0.0;
            for (int j = 0; j < NODES; j++)
                next[i] += state[i][j] * node[j];
            for (int j = 0; j < 2; j++)
                next[i] += drive[i][j] * inputs[j];
        end

        // Stages within their limits are skipped, because Icarus takes most of a step's time on
        // indexed loops and a settling model has few stages beyond a limit.
        for (int s = 0; s < STAGES; s++)
            if (excess[s] != 0.0)
                for (int i = 0; i < NODES; i++)
                    next[i] -= current[i][s] * excess[s];

        // rails, or rest without bias
        moved = 0.0;
        for (int i = 0; i < NODES; i++) begin
            if (en)
                next[i] = limit(next[i], -operating_point_v[i], vdd - operating_point_v[i]);
            else
                next[i] = (rest_at_vdd[i] ? vdd : 0.0) - operating_point_v[i];
            moved = larger(moved, larger(next[i] - node[i], node[i] - next[i]));
            node[i] = next[i];
        end

        // A settled state waits for its next input change and then rejoins its own step grid. A
        // 550 us calibration spends most of its time settled between clock edges.
        if (moved < REST_V) begin
            out = VREF_V + node[OUT_NODE];
            cmp = cal && out > DETECTOR_THRESHOLD_V;
            @(en or cal or trim or offset or vdd or vin);
            wait_ns = STEP_NS * ($floor($realtime / STEP_NS) + 1.0) - $realtime;
        end
    end

endmodule
