`timescale 1ns/1ps

// Self-checking testbench of the mode and phase sequencer around a behavioural follower.
// The limits below are the bench's own, from the transistor settling record
// (mode change settling record, worst of the four locked corners and three input
// levels), and never from the RTL's parameters, so that a count cut short in the
// RTL is caught. The pins move at seeded random times.
module bauxite_sequencer_tb;

    localparam real PERIOD_NS = 20.0;

    // settling record
    localparam real TAIL_RISE_GLITCH_MV = 129.46;
    localparam real TAIL_RISE_SETTLE_NS = 352.0;
    localparam real COMP_RISE_GLITCH_MV = 2.57;
    localparam real COMP_RISE_SETTLE_NS = 0.0;
    localparam real COMP_FALL_GLITCH_MV = 3.75;
    localparam real COMP_FALL_SETTLE_NS = 0.0;
    localparam real TAIL_FALL_GLITCH_MV = 24.48;
    localparam real TAIL_FALL_SETTLE_NS = 649.0;
    localparam real STEADY_MV = 0.53;

    // swap settling record
    // The bench keeps its own copy of the swap count. A swap ends, and READY may rise, on the clock
    // after that count has run out. The follower's SWAP edge starts from the record's largest kick
    // beyond the two settled values plus its largest step, and settles in the record's worst time,
    // here taken to the bench's 5 mV, where the record's is to 0.05 mV.
    localparam int SWAP_CLOCKS = 125;
    localparam real SWAP_END_NS = (SWAP_CLOCKS + 1) * PERIOD_NS;
    localparam real SWAP_GLITCH_MV = 15.91 + 5.121;
    localparam real SWAP_SETTLE_NS = 1229.0;

    // limits held by the bench
    localparam real TAIL_LEAD_MIN_NS = TAIL_RISE_SETTLE_NS;
    localparam real COMP_LEAD_MIN_NS = COMP_FALL_SETTLE_NS;
    localparam real FAST_SETTLE_MIN_NS = COMP_RISE_SETTLE_NS;
    localparam real LOW_SETTLE_MIN_NS = TAIL_FALL_SETTLE_NS;
    localparam real RESET_MIN_NS = 50000.0;
    // A change left alone must end with READY high within 20 us, many times what the record's slowest change needs.
    localparam real READY_DEADLINE_NS = 20000.0;

    localparam int SEED = 1;
    localparam int TOGGLES = 600;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic fast = 1'b0;
    logic tail_fast;
    logic comp_fast;
    logic ready;
    logic settled_fast;
    logic swap_req = 1'b0;
    logic swap;
    logic settled_swap;
    logic within_limit;

    bauxite_sequencer dut (
        .clk(clk), .rst_n(rst_n), .fast(fast),
        .tail_fast(tail_fast), .comp_fast(comp_fast), .ready(ready), .settled_fast(settled_fast),
        .swap_req(swap_req), .swap(swap), .settled_swap(settled_swap)
    );

    bauxite_buffer_model #(
        .STEADY_MV(STEADY_MV),
        .TAIL_RISE_GLITCH_MV(TAIL_RISE_GLITCH_MV), .TAIL_RISE_SETTLE_NS(TAIL_RISE_SETTLE_NS),
        .COMP_RISE_GLITCH_MV(COMP_RISE_GLITCH_MV), .COMP_RISE_SETTLE_NS(COMP_RISE_SETTLE_NS),
        .COMP_FALL_GLITCH_MV(COMP_FALL_GLITCH_MV), .COMP_FALL_SETTLE_NS(COMP_FALL_SETTLE_NS),
        .TAIL_FALL_GLITCH_MV(TAIL_FALL_GLITCH_MV), .TAIL_FALL_SETTLE_NS(TAIL_FALL_SETTLE_NS),
        .SWAP_GLITCH_MV(SWAP_GLITCH_MV), .SWAP_SETTLE_NS(SWAP_SETTLE_NS)
    ) buffer (
        .tail_fast(tail_fast), .comp_fast(comp_fast), .swap(swap), .within_limit(within_limit)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;
    int ready_rises = 0;
    int toggles_in_reset = 0;
    int toggles_in_reset_count = 0;
    int toggles_mid_change = 0;
    int stale_ready_to_fast = 0;
    int stale_ready_to_low = 0;
    int samples_allowed_to_fast = 0;
    int samples_allowed_to_low = 0;
    int swap_edges = 0;
    int swap_ready_rises = 0;
    int swap_toggles_mid_change = 0;
    int fast_toggles_mid_swap = 0;
    int swap_toggles_mid_swap = 0;
    int toggles_together = 0;
    int stale_ready_to_swap_high = 0;
    int stale_ready_to_swap_low = 0;
    int samples_allowed_swap_high = 0;
    int samples_allowed_swap_low = 0;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endfunction

    // reference synchronisers
    logic pin_meta;
    logic pin_sync;
    logic swap_pin_meta;
    logic swap_pin_sync;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pin_meta <= 1'b0;
            pin_sync <= 1'b0;
            swap_pin_meta <= 1'b0;
            swap_pin_sync <= 1'b0;
        end else begin
            pin_meta <= fast;
            pin_sync <= pin_meta;
            swap_pin_meta <= swap_req;
            swap_pin_sync <= swap_pin_meta;
        end
    end

    // edge times
    realtime release_time = 0;
    realtime tail_rise_time = -1e9;
    realtime comp_fall_time = -1e9;
    realtime last_edge_time = -1e9;
    realtime swap_time = -1e9;
    logic comp_fell_since_tail_rose = 1'b0;

    // control order
    always @(tail_fast or comp_fast) begin
        if (comp_fast === 1'b1 && tail_fast !== 1'b1)
            fail("COMP_FAST high while TAIL_FAST is low");
        if (ready === 1'b1 && rst_n === 1'b1)
            fail("control edge while READY is high");
        if (rst_n === 1'b1 && swap_time > release_time && $realtime - swap_time < SWAP_END_NS)
            fail($sformatf("control edge %0.1f ns after the SWAP edge, the swap count needs %0.1f ns",
                           $realtime - swap_time, SWAP_END_NS));
        if (rst_n === 1'b1)
            last_edge_time = $realtime;
    end

    // SWAP edges
    // Reset clears SWAP without a swap, so only edges out of reset count.
    always @(swap) begin
        if (rst_n === 1'b1 && !$isunknown(swap)) begin
            if (ready === 1'b1)
                fail("SWAP edge while READY is high");
            swap_time = $realtime;
            swap_edges++;
        end
    end

    always @(posedge tail_fast) begin
        tail_rise_time = $realtime;
        comp_fell_since_tail_rose = 1'b0;
    end

    always @(posedge comp_fast) begin
        if ($realtime - tail_rise_time < TAIL_LEAD_MIN_NS)
            fail($sformatf("COMP_FAST rose %0.1f ns after TAIL_FAST, the record needs %0.1f ns",
                           $realtime - tail_rise_time, TAIL_LEAD_MIN_NS));
    end

    always @(negedge comp_fast) begin
        if (rst_n === 1'b1) begin
            comp_fall_time = $realtime;
            comp_fell_since_tail_rose = 1'b1;
        end
    end

    always @(negedge tail_fast) begin
        if (rst_n === 1'b1 && comp_fell_since_tail_rose && $realtime - comp_fall_time < COMP_LEAD_MIN_NS)
            fail($sformatf("TAIL_FAST fell %0.1f ns after COMP_FAST, the record needs %0.1f ns",
                           $realtime - comp_fall_time, COMP_LEAD_MIN_NS));
    end

    // READY timing
    always @(posedge ready) begin : ready_rise
        realtime since_edge;
        real settle_min;
        ready_rises++;
        since_edge = $realtime - last_edge_time;
        settle_min = (tail_fast === 1'b1) ? FAST_SETTLE_MIN_NS : LOW_SETTLE_MIN_NS;
        if ($realtime - release_time < RESET_MIN_NS)
            fail($sformatf("READY rose %0.1f ns after reset release, the start-up needs %0.1f ns",
                           $realtime - release_time, RESET_MIN_NS));
        if (last_edge_time > release_time && since_edge < settle_min)
            fail($sformatf("READY rose %0.1f ns after the last control edge, the record needs %0.1f ns",
                           since_edge, settle_min));
        if (swap_time > release_time && $realtime - swap_time < SWAP_END_NS)
            fail($sformatf("READY rose %0.1f ns after the SWAP edge, the swap count needs %0.1f ns",
                           $realtime - swap_time, SWAP_END_NS));
        if (swap_time > release_time && swap_time > last_edge_time)
            swap_ready_rises++;
    end

    // READY against the controls and the follower, between clock edges
    logic error_reported = 1'b0;
    always @(negedge clk) begin
        if (ready === 1'b1) begin
            if (tail_fast !== pin_sync || comp_fast !== pin_sync)
                fail($sformatf("READY high with TAIL_FAST %b, COMP_FAST %b and the pin synchronised at %b",
                               tail_fast, comp_fast, pin_sync));
            if (swap !== swap_pin_sync)
                fail($sformatf("READY high with SWAP %b and the request synchronised at %b", swap, swap_pin_sync));
            if (!within_limit && !error_reported) begin
                fail($sformatf("READY high with the follower error at %0.2f mV", buffer.error_mv));
                error_reported = 1'b1;
            end
        end else begin
            error_reported = 1'b0;
        end
        if (rst_n === 1'b1 && (ready === 1'bx || tail_fast === 1'bx || comp_fast === 1'bx || settled_fast === 1'bx
                               || swap === 1'bx || settled_swap === 1'bx))
            fail("unknown output");
    end

    // SETTLED_FAST against the controls, between clock edges
    // It follows the controls whenever they agree and holds while they differ.
    logic settled_before = 1'b0;
    always @(negedge clk) begin
        if (rst_n === 1'b0 && settled_fast !== 1'b0)
            fail($sformatf("SETTLED_FAST %b in reset", settled_fast));
        if (tail_fast === comp_fast && settled_fast !== tail_fast)
            fail($sformatf("SETTLED_FAST %b with both controls at %b", settled_fast, tail_fast));
        if (tail_fast !== comp_fast && rst_n === 1'b1 && settled_fast !== settled_before)
            fail($sformatf("SETTLED_FAST moved to %b with TAIL_FAST %b and COMP_FAST %b",
                           settled_fast, tail_fast, comp_fast));
        settled_before = settled_fast;
    end

    // SWAP against the synchronised request and the mode change, between clock edges
    // The values kept from the last falling edge are those the sequencer saw on the rising edge since.
    logic swap_before = 1'b0;
    logic swap_sync_before = 1'b0;
    logic fast_sync_before = 1'b0;
    realtime previous_swap_time = -1e9;
    always @(negedge clk) begin : swap_against_mode
        realtime since_edge;
        real settle_min;
        if (rst_n === 1'b0 && (swap !== 1'b0 || settled_swap !== 1'b0))
            fail($sformatf("SWAP %b and SETTLED_SWAP %b in reset", swap, settled_swap));
        if (settled_swap !== swap)
            fail($sformatf("SETTLED_SWAP %b with SWAP %b", settled_swap, swap));
        if (rst_n === 1'b1 && swap !== swap_before) begin
            if (swap !== swap_sync_before)
                fail($sformatf("SWAP moved to %b with the request synchronised at %b", swap, swap_sync_before));
            if (tail_fast !== comp_fast || tail_fast !== fast_sync_before)
                fail($sformatf("SWAP moved with TAIL_FAST %b, COMP_FAST %b and the pin synchronised at %b",
                               tail_fast, comp_fast, fast_sync_before));
            // The record asks no settling after COMP_FAST rises, yet the same clock is an overlap.
            since_edge = swap_time - last_edge_time;
            settle_min = (tail_fast === 1'b1) ? FAST_SETTLE_MIN_NS : LOW_SETTLE_MIN_NS;
            if (last_edge_time > release_time && (since_edge < settle_min || since_edge < PERIOD_NS))
                fail($sformatf("SWAP moved %0.1f ns after the last control edge, the record needs %0.1f ns",
                               since_edge, settle_min));
            if (previous_swap_time > release_time && swap_time - previous_swap_time < SWAP_END_NS)
                fail($sformatf("SWAP moved again %0.1f ns after the last SWAP edge, the swap count needs %0.1f ns",
                               swap_time - previous_swap_time, SWAP_END_NS));
            previous_swap_time = swap_time;
        end
        swap_before = swap;
        swap_sync_before = swap_pin_sync;
        fast_sync_before = pin_sync;
    end

    // controller sampling on the first three clocks after a pin change
    // The values are read on the clock edge before the sequencer's flops update, as the
    // converter would read them, and the sampling rule is checked against the requests.
    int samples_left = 0;
    logic swap_changed_alone = 1'b0;
    always @(posedge clk) begin : sample_after_change
        realtime since_edge;
        real settle_min;
        if (samples_left > 0) begin
            samples_left--;
            if (ready === 1'b1 && settled_fast === fast && settled_swap === swap_req) begin
                if (swap_changed_alone) begin
                    if (swap_req) samples_allowed_swap_high++; else samples_allowed_swap_low++;
                end else begin
                    if (fast) samples_allowed_to_fast++; else samples_allowed_to_low++;
                end
                since_edge = $realtime - last_edge_time;
                settle_min = fast ? FAST_SETTLE_MIN_NS : LOW_SETTLE_MIN_NS;
                if (tail_fast !== fast || comp_fast !== fast)
                    fail($sformatf("sample allowed with TAIL_FAST %b and COMP_FAST %b for FAST %b",
                                   tail_fast, comp_fast, fast));
                if (last_edge_time > release_time && since_edge < settle_min)
                    fail($sformatf("sample allowed %0.1f ns after the last control edge, the record needs %0.1f ns",
                                   since_edge, settle_min));
                if ($realtime - release_time < RESET_MIN_NS)
                    fail($sformatf("sample allowed %0.1f ns after reset release", $realtime - release_time));
                if (swap !== swap_req)
                    fail($sformatf("sample allowed with SWAP %b for SWAP_REQ %b", swap, swap_req));
                if (swap_time > release_time && $realtime - swap_time < SWAP_END_NS)
                    fail($sformatf("sample allowed %0.1f ns after the SWAP edge, the swap count needs %0.1f ns",
                                   $realtime - swap_time, SWAP_END_NS));
            end else if (ready === 1'b1) begin
                if (settled_fast !== fast) begin
                    if (fast) stale_ready_to_fast++; else stale_ready_to_low++;
                end
                if (settled_swap !== swap_req) begin
                    if (swap_req) stale_ready_to_swap_high++; else stale_ready_to_swap_low++;
                end
            end
        end
    end

    // READY must come back after every change that is left alone long enough
    realtime deadline = 0;
    realtime deadline_wait = 0;
    logic deadline_armed = 1'b0;

    task automatic expect_ready(realtime wait_ns);
        deadline = $realtime + wait_ns;
        deadline_wait = wait_ns;
        deadline_armed = 1'b1;
    endtask

    // Reset drops READY and its release arms a deadline of its own.
    always @(posedge clk) begin
        if (rst_n === 1'b0)
            deadline_armed = 1'b0;
        if (deadline_armed && $realtime >= deadline) begin
            deadline_armed = 1'b0;
            if (ready !== 1'b1)
                fail($sformatf("READY still low %0.1f ns after the last pin change or reset release", deadline_wait));
            else if (settled_fast !== fast || settled_swap !== swap_req)
                fail($sformatf("READY high %0.1f ns after the last pin change with SETTLED_FAST %b and SETTLED_SWAP %b",
                               deadline_wait, settled_fast, settled_swap));
        end
    end

    // stimulus
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    task automatic set_pins(logic fast_level, logic swap_level);
        logic fast_moves;
        logic swap_moves;
        logic swapping;
        fast_moves = (fast_level !== fast);
        swap_moves = (swap_level !== swap_req);
        swapping = (swap_time > release_time && $realtime - swap_time < SWAP_END_NS);
        if (!fast_moves && !swap_moves)
            return;
        if (rst_n === 1'b0) begin
            toggles_in_reset++;
        end else if ($realtime - release_time < RESET_MIN_NS) begin
            toggles_in_reset_count++;
        end else begin
            if (fast_moves && tail_fast !== comp_fast) toggles_mid_change++;
            if (swap_moves && tail_fast !== comp_fast) swap_toggles_mid_change++;
            if (fast_moves && swapping) fast_toggles_mid_swap++;
            if (swap_moves && swapping) swap_toggles_mid_swap++;
            if (fast_moves && swap_moves) toggles_together++;
        end
        fast = fast_level;
        swap_req = swap_level;
        swap_changed_alone = swap_moves && !fast_moves;
        samples_left = 3;
        if (rst_n === 1'b1)
            expect_ready(($realtime - release_time < RESET_MIN_NS)
                         ? RESET_MIN_NS - ($realtime - release_time) + READY_DEADLINE_NS
                         : READY_DEADLINE_NS);
    endtask

    task automatic set_pin(logic level);
        set_pins(level, swap_req);
    endtask

    task automatic set_swap(logic level);
        set_pins(fast, level);
    endtask

    task automatic expect_settled(string what);
        if (ready !== 1'b1 || tail_fast !== fast || comp_fast !== fast || settled_fast !== fast
            || swap !== swap_req || settled_swap !== swap_req)
            fail($sformatf("%s: READY %b, TAIL_FAST %b, COMP_FAST %b, SWAP %b for FAST %b and SWAP_REQ %b",
                           what, ready, tail_fast, comp_fast, swap, fast, swap_req));
    endtask

    task automatic reset_for(int count);
        rst_n = 1'b0;
        deadline_armed = 1'b0;
        clocks(count);
        rst_n = 1'b1;
        release_time = $realtime;
        expect_ready(RESET_MIN_NS + READY_DEADLINE_NS);
    endtask

    int seed = SEED;
    int gap;
    int kind;
    int edges_before;
    realtime change_time;
    logic expected_ready;
    logic expected_swap;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    initial begin
        // R9: pin low throughout, READY must rise after the reset count
        fast = 1'b0;
        clocks(5);
        reset_for(3);
        clocks(int'((RESET_MIN_NS + READY_DEADLINE_NS) / PERIOD_NS) + 10);
        if (ready !== 1'b1 || tail_fast !== 1'b0 || comp_fast !== 1'b0)
            fail("pin held low: not ready in low mode after the reset count");

        // reset released with both pins already high
        rst_n = 1'b0;
        clocks(3);
        set_pins(1'b1, 1'b1);
        clocks(3);
        reset_for(2);
        clocks(int'((RESET_MIN_NS + READY_DEADLINE_NS) / PERIOD_NS) + 10);
        expect_settled("pins high at reset release");

        // Sampling right after a change from a settled mode, both directions. READY is
        // still high on the first two clocks, and SETTLED_FAST must hold the old mode.
        for (int k = 0; k < 2; k++) begin
            set_pin(~fast);
            for (int edge_number = 1; edge_number <= 3; edge_number++) begin
                @(posedge clk);
                if (edge_number < 3 && ready !== 1'b1)
                    fail($sformatf("READY low on clock %0d after a change from a settled mode", edge_number));
                if (settled_fast !== ~fast)
                    fail($sformatf("SETTLED_FAST %b on clock %0d after FAST went to %b", settled_fast, edge_number, fast));
            end
            clocks(int'(READY_DEADLINE_NS / PERIOD_NS) + 10);
            if (ready !== 1'b1 || settled_fast !== fast)
                fail($sformatf("READY %b and SETTLED_FAST %b after the change to FAST %b", ready, settled_fast, fast));
        end

        // A swap from a settled state, both directions, clock by clock. READY is still high on
        // the first two clocks, falls with the synchronised request, SWAP and SETTLED_SWAP move
        // one clock later and READY rises on the clock after the swap count. Each edge reads the
        // values from before its own update, so a move on edge n shows on edge n + 1.
        for (int k = 0; k < 2; k++) begin
            set_swap(~swap_req);
            for (int edge_number = 1; edge_number <= SWAP_CLOCKS + 8; edge_number++) begin
                @(posedge clk);
                expected_ready = (edge_number <= 2 || edge_number >= SWAP_CLOCKS + 5);
                expected_swap = (edge_number >= 4) ? swap_req : ~swap_req;
                if (ready !== expected_ready)
                    fail($sformatf("READY %b on clock %0d after SWAP_REQ went to %b", ready, edge_number, swap_req));
                if (swap !== expected_swap || settled_swap !== expected_swap)
                    fail($sformatf("SWAP %b and SETTLED_SWAP %b on clock %0d after SWAP_REQ went to %b",
                                   swap, settled_swap, edge_number, swap_req));
            end
            clocks(10);
            expect_settled("swap from a settled state");
        end

        // SWAP_REQ changed during a mode change, and FAST during a swap, both directions each.
        // The later one must wait for the earlier one to end.
        for (int k = 0; k < 4; k++) begin
            if (k < 2) set_pin(~fast); else set_swap(~swap_req);
            clocks(10);
            if (k < 2) set_swap(~swap_req); else set_pin(~fast);
            clocks(int'(READY_DEADLINE_NS / PERIOD_NS));
            expect_settled(k < 2 ? "swap asked for during a mode change" : "mode change asked for during a swap");
            if (k < 2 && swap_time < last_edge_time)
                fail("swap asked for during a mode change came before its end");
            if (k >= 2 && last_edge_time < swap_time)
                fail("mode change asked for during a swap came before its end");
        end

        // Both pins in the same clock, in each of the four combinations of directions.
        // The mode change goes first and the swap follows its end.
        for (int k = 0; k < 5; k++) begin
            change_time = $realtime;
            if (k == 2) set_swap(~swap_req); else set_pins(~fast, ~swap_req);
            clocks(int'(READY_DEADLINE_NS / PERIOD_NS));
            expect_settled("both pins changed in the same clock");
            if (k != 2 && !(change_time < last_edge_time && last_edge_time < swap_time))
                fail("both pins changed in the same clock: the swap did not follow the mode change");
        end

        // SWAP_REQ back mid-swap, after SWAP has moved, and in the synchroniser before it has.
        // SWAP must come back to where it started, with no more than the two edges.
        for (int k = 0; k < 2; k++) begin
            edges_before = swap_edges;
            set_swap(~swap_req);
            clocks(k == 0 ? 10 : 1);
            set_swap(~swap_req);
            clocks(int'(READY_DEADLINE_NS / PERIOD_NS));
            expect_settled("SWAP_REQ back mid-swap");
            if (swap_edges - edges_before != 2 && !(k == 1 && swap_edges == edges_before))
                fail($sformatf("SWAP_REQ back mid-swap: %0d SWAP edges", swap_edges - edges_before));
        end

        // random toggles, through a reset with toggles inside it and inside its count
        rst_n = 1'b0;
        for (int k = 0; k < 6; k++) begin
            clocks(1 + draw(4));
            set_pin(~fast);
        end
        reset_for(2);
        for (int k = 0; k < TOGGLES; k++) begin
            kind = draw(8);
            case (kind)
                0, 1, 2: gap = 1 + draw(8);
                3, 4: gap = 8 + draw(200);
                5: gap = 200 + draw(1000);
                default: gap = int'(READY_DEADLINE_NS / PERIOD_NS) + draw(500);
            endcase
            clocks(gap);
            case (draw(5))
                0, 1: set_pin(~fast);
                2, 3: set_swap(~swap_req);
                default: set_pins(~fast, ~swap_req);
            endcase
            if (k == TOGGLES / 2) begin
                reset_for(1 + draw(5));
            end
        end
        clocks(int'((RESET_MIN_NS + READY_DEADLINE_NS) / PERIOD_NS) + 10);
        expect_settled("at the end");

        // the cases above must have been reached
        if (toggles_in_reset == 0) fail("no pin change during reset");
        if (toggles_in_reset_count == 0) fail("no pin change during the reset count");
        if (toggles_mid_change == 0) fail("no pin change in the middle of a change");
        if (ready_rises < 10) fail("READY rose fewer than 10 times");
        if (stale_ready_to_fast == 0) fail("no sample with READY high before the change to fast mode");
        if (stale_ready_to_low == 0) fail("no sample with READY high before the change to low mode");
        if (swap_ready_rises < 10) fail("READY rose after a swap fewer than 10 times");
        if (swap_toggles_mid_change == 0) fail("no SWAP_REQ change in the middle of a mode change");
        if (fast_toggles_mid_swap == 0) fail("no pin change in the middle of a swap");
        if (swap_toggles_mid_swap == 0) fail("no SWAP_REQ change in the middle of a swap");
        if (toggles_together == 0) fail("no change of both pins in the same clock");
        if (stale_ready_to_swap_high == 0) fail("no sample with READY high before the swap to phase 1");
        if (stale_ready_to_swap_low == 0) fail("no sample with READY high before the swap to phase 0");

        $display("toggles_in_reset = %0d", toggles_in_reset);
        $display("toggles_in_reset_count = %0d", toggles_in_reset_count);
        $display("toggles_mid_change = %0d", toggles_mid_change);
        $display("ready_rises = %0d", ready_rises);
        $display("stale_ready_to_fast = %0d", stale_ready_to_fast);
        $display("stale_ready_to_low = %0d", stale_ready_to_low);
        $display("samples_allowed_to_fast = %0d", samples_allowed_to_fast);
        $display("samples_allowed_to_low = %0d", samples_allowed_to_low);
        $display("swap_edges = %0d", swap_edges);
        $display("swap_ready_rises = %0d", swap_ready_rises);
        $display("swap_toggles_mid_change = %0d", swap_toggles_mid_change);
        $display("fast_toggles_mid_swap = %0d", fast_toggles_mid_swap);
        $display("swap_toggles_mid_swap = %0d", swap_toggles_mid_swap);
        $display("toggles_together = %0d", toggles_together);
        $display("stale_ready_to_swap_high = %0d", stale_ready_to_swap_high);
        $display("stale_ready_to_swap_low = %0d", stale_ready_to_swap_low);
        $display("samples_allowed_swap_high = %0d", samples_allowed_swap_high);
        $display("samples_allowed_swap_low = %0d", samples_allowed_swap_low);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
