// Wake-up sequencer
// clk_seq runs at about 57 MHz (17.5 ns a count). In the unit's wake-up runs fine_settle rises about
// 85 ns after en, the first LO pulse follows lo_en 189 to 193 ns after en, fast_settle falls one count
// after lo_en, and ready rises about 240 ns after en.

module wake_sequencer #(
    parameter int unsigned FINE_COUNT   = 3,
    parameter int unsigned LO_COUNT     = 9,
    parameter int unsigned SETTLE_COUNT = 10,
    parameter int unsigned READY_COUNT  = 12
) (
    input  logic clk_seq,
    input  logic en,
    output logic fast_settle,
    output logic fast_settle_b,
    output logic fine_settle,
    output logic lo_en,
    output logic ready
);

    // Synchronise the release of en, which resets every flop at once while low
    logic [1:0] release_sync;

    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};
    end

    // Count clk_seq periods after the release, saturating
    logic [3:0] count;

    always_ff @(posedge clk_seq or negedge en) begin
        if (!en)                                   count <= '0;
        else if (release_sync[1] && count != 4'hf) count <= count + 4'd1;
    end

    // Register the outputs so that none can glitch
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) begin
            lo_en         <= 1'b0;
            fast_settle   <= 1'b1;
            fast_settle_b <= 1'b0;
            fine_settle   <= 1'b0;
            ready         <= 1'b0;
        end else begin
            lo_en         <= count >= 4'(LO_COUNT - 1);
            fast_settle   <= count < 4'(SETTLE_COUNT - 1);
            fast_settle_b <= count >= 4'(SETTLE_COUNT - 1);
            fine_settle   <= count >= 4'(FINE_COUNT - 1);
            ready         <= count >= 4'(READY_COUNT - 1);
        end
    end

endmodule
