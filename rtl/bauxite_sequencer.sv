`timescale 1ns/1ps

// Mode and phase sequencer of the BAUXITE-SPAN buffer, on the SAR converter's clock.
// FAST and SWAP_REQ are synchronised by two flops each. A mode change moves TAIL_FAST and
// COMP_FAST one at a time through the split state, a swap moves SWAP alone, and neither
// starts before the other has ended, the mode change first when both pins change together.
// READY drops at any change of a synchronised pin and rises once the reset count and the
// settle count of the last control or SWAP edge have run out, and the output may be sampled
// when READY is high and SETTLED_FAST and SETTLED_SWAP (the mode and phase in force) equal
// the requested FAST and SWAP_REQ, because READY stays high for up to two clocks after a pin changes.
module bauxite_sequencer #(
    // Lead and settle counts are twice the worst settling time in the mode change settling
    // record, and the swap count in the swap settling record, rounded up to 5 clocks. An edge
    // whose error never leaves 5 mV there gets 25 clocks.
    parameter int unsigned RESET_COUNT = 2500,       // clocks after reset release, covers the 50 us start-up row
    parameter int unsigned TAIL_LEAD_COUNT = 40,     // TAIL_FAST rise to COMP_FAST rise, going to fast mode (record 352 ns)
    parameter int unsigned COMP_LEAD_COUNT = 25,     // COMP_FAST fall to TAIL_FAST fall, going to low mode (record 0 ns)
    parameter int unsigned FAST_SETTLE_COUNT = 25,   // last control edge to READY, fast mode (record 0 ns)
    parameter int unsigned LOW_SETTLE_COUNT = 65,    // last control edge to READY, low mode (record 649 ns)
    parameter int unsigned SWAP_SETTLE_COUNT = 125   // SWAP edge to READY (swap record 1229 ns)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fast,
    output logic tail_fast,
    output logic comp_fast,
    output logic ready,
    output logic settled_fast,
    input  logic swap_req,
    output logic swap,
    output logic settled_swap
);

    localparam int unsigned LEAD_MAX = (TAIL_LEAD_COUNT > COMP_LEAD_COUNT) ? TAIL_LEAD_COUNT : COMP_LEAD_COUNT;
    localparam int unsigned SETTLE_MAX = (FAST_SETTLE_COUNT > LOW_SETTLE_COUNT) ? FAST_SETTLE_COUNT : LOW_SETTLE_COUNT;
    localparam int LEAD_BITS = $clog2(LEAD_MAX + 1) > 0 ? $clog2(LEAD_MAX + 1) : 1;
    localparam int SETTLE_BITS = $clog2(SETTLE_MAX + 1) > 0 ? $clog2(SETTLE_MAX + 1) : 1;
    localparam int RESET_BITS = $clog2(RESET_COUNT + 1) > 0 ? $clog2(RESET_COUNT + 1) : 1;
    localparam int SWAP_BITS = $clog2(SWAP_SETTLE_COUNT + 1) > 0 ? $clog2(SWAP_SETTLE_COUNT + 1) : 1;

    logic fast_meta;
    logic fast_sync;
    logic [LEAD_BITS-1:0] lead_count;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [RESET_BITS-1:0] reset_count;
    logic swap_meta;
    logic swap_sync;
    logic [SWAP_BITS-1:0] swap_count;
    logic swap_quiet;
    logic mode_waiting;
    logic mode_quiet;
    logic swap_start;
    logic steady;

    // pin synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast_meta <= 1'b0;
            fast_sync <= 1'b0;
            swap_meta <= 1'b0;
            swap_sync <= 1'b0;
        end else begin
            fast_meta <= fast;
            fast_sync <= fast_meta;
            swap_meta <= swap_req;
            swap_sync <= swap_meta;
        end
    end

    // start-up count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_count <= RESET_BITS'(RESET_COUNT);
        else if (reset_count != '0)
            reset_count <= reset_count - 1'b1;
    end

    // turns of the mode change and the swap
    // Either one starts only once the other's settle count has run out, and a waiting mode
    // change goes ahead of a waiting swap.
    assign swap_quiet = (swap_count == '0);
    assign mode_waiting = (tail_fast == comp_fast) && (tail_fast != fast_sync);
    assign mode_quiet = (tail_fast == comp_fast) && (settle_count == '0);
    assign swap_start = (swap != swap_sync) && swap_quiet && mode_quiet && !mode_waiting;

    // control order
    // The split state is left only when its lead count has run out, whichever edge
    // started it, so a pin that turns back mid-change never gives a short pulse.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail_fast <= 1'b0;
            comp_fast <= 1'b0;
            settled_fast <= 1'b0;
            lead_count <= '0;
            settle_count <= '0;
        end else begin
            if (lead_count != '0)
                lead_count <= lead_count - 1'b1;
            if (settle_count != '0)
                settle_count <= settle_count - 1'b1;

            case ({tail_fast, comp_fast})
                2'b00: if (fast_sync && swap_quiet) begin
                    tail_fast <= 1'b1;
                    lead_count <= LEAD_BITS'(TAIL_LEAD_COUNT);
                end
                2'b10: if (lead_count == '0) begin
                    if (fast_sync) begin
                        comp_fast <= 1'b1;
                        settled_fast <= 1'b1;
                        settle_count <= SETTLE_BITS'(FAST_SETTLE_COUNT);
                    end else begin
                        tail_fast <= 1'b0;
                        settled_fast <= 1'b0;
                        settle_count <= SETTLE_BITS'(LOW_SETTLE_COUNT);
                    end
                end
                2'b11: if (!fast_sync && swap_quiet) begin
                    comp_fast <= 1'b0;
                    lead_count <= LEAD_BITS'(COMP_LEAD_COUNT);
                end
                default: begin
                    // comp_fast without tail_fast is never entered; it drops COMP_FAST back to low mode
                    comp_fast <= 1'b0;
                    settled_fast <= 1'b0;
                    lead_count <= LEAD_BITS'(COMP_LEAD_COUNT);
                end
            endcase
        end
    end

    // swap
    // SWAP moves again only after its settle count, so a request that turns back mid-swap
    // never gives a short pulse.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap <= 1'b0;
            settled_swap <= 1'b0;
            swap_count <= '0;
        end else if (swap_start) begin
            swap <= swap_sync;
            settled_swap <= swap_sync;
            swap_count <= SWAP_BITS'(SWAP_SETTLE_COUNT);
        end else if (swap_count != '0) begin
            swap_count <= swap_count - 1'b1;
        end
    end

    // readiness
    // The first flops are the next values of the synchronised pins, so READY drops on the same edge as they do.
    assign steady = (tail_fast == fast_sync) && (comp_fast == fast_sync) && (fast_meta == fast_sync)
                    && (swap == swap_sync) && (swap_meta == swap_sync);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready <= 1'b0;
        else
            ready <= steady && (settle_count == '0) && swap_quiet && (reset_count == '0);
    end

endmodule
