// ============================================================================
// wakeup_ctrl.v    sequencer of bias, ring and clock gate
// ============================================================================

module wakeup_ctrl (
    input  wire reset_n,
    input  wire en,
    input  wire bias_ok,
    input  wire gate_open,
    input  wire clk_ring,
    output wire bias_en,
    output wire ring_en,
    output reg  gate_en,
    output wire clk_ready
);

    // State encoding
    //   State   kill  ring_on  busy  gate_en  stop
    //   OFF     1     0        0     0        0
    //   BIAS    0     0        0     0        0
    //   COUNT   0     1        0, 1  0        0
    //   RUN     0     1        1     1        0
    //   STOP    0     1        1     0        1

    // Latches and asynchronous paths, all intended
    //   kill        set-dominant SR latch, clears every flop but the synchroniser
    //   ring_on     reset-dominant SR latch, cleared by kill or the level stop
    //   busy low    sets en_meta and en_sync
    //   en falling  sets en_dropped

    // The two latches are intended, so Verilator is told not to flag them
    /* verilator lint_off LATCH */
    /* verilator lint_off UNOPTFLAT */
    reg       kill;
    reg       ring_on;
    reg       busy;
    reg       stop;
    reg [3:0] edge_count;
    reg       en_meta;
    reg       en_sync;
    reg       en_dropped;
    reg       ready;

    wire kill_set;
    wire cleared;
    wire ring_clear;
    wire last_edge;

    // ------------------------------------------------------------------------
    // Kill flag
    // ------------------------------------------------------------------------

    // A stopped ring with busy still set also kills, so the end of every stop
    // and every early abort pass through the same level-held clear. The flag
    // is released only once the macro is off (bias_ok low, clk_ring low) and
    // every flop reads cleared, so no clear pulse is cut short.
    assign kill_set = !reset_n || (!en && !busy) || (busy && !ring_on);
    assign cleared  = !busy && !stop && !gate_en && edge_count == 4'd0
                      && !en_dropped && !ready
                      && !ring_on && !clk_ring && !bias_ok;

    always @*
        if (kill_set)
            kill = 1'b1;
        else if (en && cleared)
            kill = 1'b0;

    // ------------------------------------------------------------------------
    // Ring enable
    // ------------------------------------------------------------------------

    // Level stop, gate closed, clk_ready low and clk_ring low
    assign ring_clear = kill || (stop && !gate_open && !ready && !clk_ring);

    always @*
        if (ring_clear)
            ring_on = 1'b0;
        else if (bias_ok)
            ring_on = 1'b1;

    // ------------------------------------------------------------------------
    // Synchroniser
    // ------------------------------------------------------------------------

    // Held at 1 until the first clk_ring edge, because en is known to be high
    // then and a 0 left from the last stop would abort the count.
    always @(posedge clk_ring or negedge busy)
        if (!busy) begin
            en_meta <= 1'b1;
            en_sync <= 1'b1;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // ------------------------------------------------------------------------
    // Fall of en
    // ------------------------------------------------------------------------

    // Any fall of en sets the flag until OFF, so that a drop too short for
    // the synchroniser still ends the count in STOP. Before the first edge
    // the early abort acts instead, and the kill flag holds this one clear.
    always @(negedge en or posedge kill)
        if (kill)
            en_dropped <= 1'b0;
        else
            en_dropped <= 1'b1;

    // ------------------------------------------------------------------------
    // Count, run and stop
    // ------------------------------------------------------------------------

    assign last_edge = edge_count == 4'd15;

    // Only the 16th edge samples en_dropped, which can be set at any time.
    // Its result is read no sooner than the next fall of clk_ring, because
    // the gate latch is opaque and ring_clear is held off while clk_ring is
    // high.
    always @(posedge clk_ring or posedge kill)
        if (kill) begin
            busy       <= 1'b0;
            stop       <= 1'b0;
            gate_en    <= 1'b0;
            edge_count <= 4'd0;
        end else begin
            busy <= 1'b1;

            // The first edge after OFF never stops, because a simulator
            // that starts the synchroniser at 0 gives it no busy edge to
            // set it by. STOP clears gate_en at every edge, so that a 16th
            // edge whose sample of en_dropped sets both stop and gate_en
            // still closes the gate.
            if (stop || (busy && (!en_sync || (last_edge && en_dropped)))) begin
                stop    <= 1'b1;
                gate_en <= 1'b0;
            end else if (!gate_en) begin
                edge_count <= edge_count + 4'd1;
                gate_en    <= last_edge;
            end
        end

    // ------------------------------------------------------------------------
    // Ready
    // ------------------------------------------------------------------------

    // clk_ready reaches the system with no latch in front of it, so its rise
    // is taken half a period after gate_en, once the sample of en_dropped has
    // settled. gate_open holds it high until the latch has closed.
    always @(negedge clk_ring or posedge kill)
        if (kill)
            ready <= 1'b0;
        else
            ready <= gate_en;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    /* verilator lint_on UNOPTFLAT */
    /* verilator lint_on LATCH */

    assign bias_en   = !kill;
    assign ring_en   = ring_on && !kill;
    assign clk_ready = ready || gate_open;

endmodule
