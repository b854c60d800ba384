// boltrx sequencer: power-up and loop-mode control.
//
// en low clears every flop at once (pwr = 0, fast = 1), whatever clk does. The release is
// synchronised by two flops, so pwr rises on the second clock edge after en rises; a runt
// on en either misses every flop or gives a clean power-down that lasts at least one clock.
// After pwr rises the offset-cancellation loop runs in its fast mode for N_FAST clocks,
// then in its slow mode until en falls again.
//
// clk is the gated clock (the kit clock gate enabled by en), 10 MHz: N_FAST = 90 gives
// 9.0 us of fast mode, the settling time of the wake-up budget.
module seq #(
    parameter int N_FAST = 90
) (
    input  logic clk,
    input  logic en,
    output logic pwr,
    output logic fast
);
    localparam int W = $clog2(N_FAST + 1);

    logic          sync1;  // first synchroniser flop: may go metastable on en's release
    logic [W-1:0]  count;  // clocks spent in fast mode since pwr rose

    // Release synchroniser: its D is a constant, so only en's release is synchronised.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync1 <= 1'b0;
            pwr   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            pwr   <= sync1;
        end
    end

`ifndef SYNTHESIS
    // Simulation only: the state that en held low gives. A simulator starts a two-state
    // model (Verilator) at zero and wakes the clear only on an edge of en, so an en that is
    // low from time zero would leave fast at 0. The hardware's clear is a level.
    initial begin
        sync1 = 1'b0;
        pwr   = 1'b0;
        count = '0;
        fast  = 1'b1;
    end
`endif

    // Fast-mode counter: counts the clocks with pwr high; fast falls on the N_FAST-th one.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count <= '0;
            fast  <= 1'b1;
        end else if (pwr && fast) begin
            if (count == W'(N_FAST - 1)) fast <= 1'b0;
            else count <= count + 1'b1;
        end
    end
endmodule
