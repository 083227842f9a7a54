`timescale 1ns / 1ps

module logic_tb;

    `include "vilnestbuffer_params.svh"

    localparam real PERIOD_NS = 50000.0;
    localparam real DONE_LIMIT_NS = 500000.0;
    localparam real SETTLE_NS = 20000.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp, cal, done;
    logic [5:0] trim;
    real offset = 0.0;
    real out;

    integer first = 0;
    integer last = 63;
    real phase_ns = -1.0;
    integer failures = 0;
    integer calibrations = 0;
    integer misplaced = 0;

    sar_logic search (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .done(done));

    vilnestbuffer_model buffer (
        .en(en), .cal(cal), .trim(trim), .offset(offset), .vdd(VDD_V), .vin(0.0),
        .out(out), .cmp(cmp)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic integer nearest_code(real value);
        integer best = 0;
        for (int code = 1; code < 64; code++)
            if ((value - trim_correction_v[code]) ** 2 < (value - trim_correction_v[best]) ** 2)
                best = code;
        return best;
    endfunction

    // offset that the code corrects, a fraction of the way across its nearest span
    function automatic real offset_within(integer code, real fraction);
        real below, above;
        below = code == 0 ? 1.5 * trim_correction_v[0] - 0.5 * trim_correction_v[1]
                          : (trim_correction_v[code] + trim_correction_v[code - 1]) / 2.0;
        above = code == 63 ? 1.5 * trim_correction_v[63] - 0.5 * trim_correction_v[62]
                           : (trim_correction_v[code] + trim_correction_v[code + 1]) / 2.0;
        return below + fraction * (above - below);
    endfunction

    function automatic real transition_distance(real value);
        real distance = 1.0;
        for (int code = 1; code < 64; code++) begin
            real boundary = (trim_correction_v[code] + trim_correction_v[code - 1]) / 2.0;
            if ((value - boundary) ** 2 < distance ** 2)
                distance = value > boundary ? value - boundary : boundary - value;
        end
        return distance;
    endfunction

    task automatic calibrate(integer index, real value, bit interrupt);
        real t_enable, t_done, residual, bound, settle;
        integer expected;
        string verdict;

        offset = value;
        en = 1'b0;
        #(PERIOD_NS * 1.3);

        // EN rises at a fixed phase after a CLK edge, or at one that moves with the index
        @(posedge clk);
        #(phase_ns >= 0.0 ? phase_ns : 1000.0 * ((index * 7.3) - 50.0 * $floor(index * 7.3 / 50.0)));
        en = 1'b1;
        t_enable = $realtime;

        // EN dropped in mid-search, for less than a period
        if (interrupt) begin
            #(PERIOD_NS * (3.4 + 0.1 * (index % 5)));
            en = 1'b0;
            #(PERIOD_NS * 0.15);
            en = 1'b1;
            t_enable = $realtime;
        end

        fork
            @(posedge done);
            #(DONE_LIMIT_NS + PERIOD_NS);
        join_any
        disable fork;
        t_done = done === 1'b1 ? $realtime : -1.0;

        // OUT against VREF at every model step after DONE
        settle = 0.0;
        repeat ($rtoi(SETTLE_NS / STEP_NS)) begin
            #(STEP_NS);
            if ((out - VREF_V) ** 2 > settle ** 2)
                settle = out > VREF_V ? out - VREF_V : VREF_V - out;
        end

        expected = nearest_code(value);
        residual = out - VREF_V;
        bound = MEAN_STEP_V / 2.0 + TRIM_DNL_V;
        verdict = "ok";
        if (transition_distance(value) < 0.1 * MEAN_STEP_V)
            verdict = "too_close";
        else if (t_done < 0.0 || t_done - t_enable > DONE_LIMIT_NS)
            verdict = "late";
        else if (trim !== expected)
            verdict = "code";
        else if (residual ** 2 > bound ** 2)
            verdict = "residual";
        if (verdict == "too_close")
            misplaced++;
        else if (verdict != "ok")
            failures++;
        calibrations++;
        $display("calibration %0d offset_uv %0.2f margin_uv %0.2f interrupted %0d done_us %0.3f code %0d nearest %0d residual_uv %0.2f settle_uv %0.2f bound_uv %0.2f %s",
                 index, value * 1e6, transition_distance(value) * 1e6, interrupt,
                 t_done < 0.0 ? -1.0 : (t_done - t_enable) / 1000.0, trim, expected,
                 residual * 1e6, settle * 1e6, bound * 1e6, verdict);
    endtask

    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        void'($value$plusargs("phase_ns=%f", phase_ns));

        // every code once, the offset a fifth, half or four fifths across its span
        for (int code = first; code <= last; code++)
            calibrate(code, offset_within(code, 0.2 + 0.3 * (code % 3)), code % 8 == 5);

        $display("logic failures %0d of %0d calibrations, %0d offsets too close to a transition",
                 failures, calibrations, misplaced);
        $finish;
    end

endmodule
