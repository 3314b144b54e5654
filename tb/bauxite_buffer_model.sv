`timescale 1ns/1ps

// Follower error of the buffer after its mode control edges and its SWAP edges.
// Each edge adds an error that starts at that edge's glitch and decays exponentially,
// with its time constant chosen so that the error, on top of the steady offset, falls
// through 5 mV exactly at that edge's settling time.
module bauxite_buffer_model #(
    parameter real STEADY_MV = 1.0,
    parameter real LIMIT_MV = 5.0,
    parameter real TAIL_RISE_GLITCH_MV = 10.0,
    parameter real TAIL_RISE_SETTLE_NS = 1000.0,
    parameter real COMP_RISE_GLITCH_MV = 10.0,
    parameter real COMP_RISE_SETTLE_NS = 1000.0,
    parameter real COMP_FALL_GLITCH_MV = 10.0,
    parameter real COMP_FALL_SETTLE_NS = 1000.0,
    parameter real TAIL_FALL_GLITCH_MV = 10.0,
    parameter real TAIL_FALL_SETTLE_NS = 1000.0,
    parameter real SWAP_GLITCH_MV = 10.0,
    parameter real SWAP_SETTLE_NS = 1000.0,
    parameter real STEP_NS = 10.0
) (
    input  logic tail_fast,
    input  logic comp_fast,
    input  logic swap,
    output logic within_limit
);

    localparam int TAIL_RISE = 0;
    localparam int COMP_RISE = 1;
    localparam int COMP_FALL = 2;
    localparam int TAIL_FALL = 3;
    localparam int SWAP_EDGE = 4;
    localparam int EDGES = 5;

    real glitch_mv [EDGES];
    real settle_ns [EDGES];
    real tau_ns [EDGES];
    realtime edge_time [EDGES];
    logic seen [EDGES];
    real error_mv;

    function automatic real time_constant(real glitch, real settle);
        // an edge whose glitch stays under the limit decays within a step
        if (glitch <= LIMIT_MV - STEADY_MV || settle <= 0.0)
            return STEP_NS / 10.0;
        return settle / $ln(glitch / (LIMIT_MV - STEADY_MV));
    endfunction

    initial begin
        glitch_mv = '{TAIL_RISE_GLITCH_MV, COMP_RISE_GLITCH_MV, COMP_FALL_GLITCH_MV, TAIL_FALL_GLITCH_MV,
                      SWAP_GLITCH_MV};
        settle_ns = '{TAIL_RISE_SETTLE_NS, COMP_RISE_SETTLE_NS, COMP_FALL_SETTLE_NS, TAIL_FALL_SETTLE_NS,
                      SWAP_SETTLE_NS};
        for (int k = 0; k < EDGES; k++) begin
            tau_ns[k] = time_constant(glitch_mv[k], settle_ns[k]);
            seen[k] = 1'b0;
            edge_time[k] = 0;
        end
        error_mv = STEADY_MV;
        within_limit = 1'b1;
    end

    // control edges
    always @(posedge tail_fast) begin edge_time[TAIL_RISE] = $realtime; seen[TAIL_RISE] = 1'b1; end
    always @(posedge comp_fast) begin edge_time[COMP_RISE] = $realtime; seen[COMP_RISE] = 1'b1; end
    always @(negedge comp_fast) begin edge_time[COMP_FALL] = $realtime; seen[COMP_FALL] = 1'b1; end
    always @(negedge tail_fast) begin edge_time[TAIL_FALL] = $realtime; seen[TAIL_FALL] = 1'b1; end
    always @(posedge swap or negedge swap) begin edge_time[SWAP_EDGE] = $realtime; seen[SWAP_EDGE] = 1'b1; end

    // error
    always #(STEP_NS) begin
        error_mv = STEADY_MV;
        for (int k = 0; k < EDGES; k++)
            if (seen[k])
                error_mv += glitch_mv[k] * $exp(-($realtime - edge_time[k]) / tau_ns[k]);
        within_limit = (error_mv < LIMIT_MV);
    end

endmodule
