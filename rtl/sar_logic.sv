module sar_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

    logic [1:0] enable_sync;
    logic       running;
    logic [5:0] trial;

    // enable synchroniser, cleared at once by en low
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    // search: trial marks the bit judged on the next edge
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            trim  <= 6'b100000;
            trial <= 6'b100000;
            cal   <= 1'b1;
            done  <= 1'b0;
        end else if (cal) begin
            trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0])
                cal <= 1'b0;
        end else begin
            done <= 1'b1;
        end
    end

endmodule
