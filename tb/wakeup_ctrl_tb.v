`timescale 1ns/1ps

// ============================================================================
// wakeup_ctrl_tb.v    controller cases against a timed macro model
// ============================================================================

module wakeup_ctrl_tb;

    // ------------------------------------------------------------------------
    // Model delays (ns)
    // ------------------------------------------------------------------------

    parameter real FLOP_DELAY  = 0.15;    // controller clock to output
    parameter real LATCH_DELAY = 0.2;     // clk_ring fall or gate_en to gate_open
    parameter real OUT_DELAY   = 0.3;     // clk_ring to clk_out
    parameter real RING_PERIOD = 25.0;
    parameter real RING_START  = 7.3;     // ring_en rise to first clk_ring rise
    parameter real RING_STOP   = 0.05;    // ring_en fall to clk_ring low
    parameter real BIAS_START  = 200.0;   // bias_en rise to bias_ok rise
    parameter real BIAS_STOP   = 5.0;     // bias_en fall to bias_ok fall
    parameter real SLOW_GATE   = 0.4;     // latch and clk_out at a slow corner
    parameter real FAST_FLOP   = 0.2;
    parameter real WATCHDOG    = 2.0e7;

    // Controller delays of the benches, ring periods of the late drops and
    // the ready row
    parameter real FLOP_DELAY_MIN = 0.1;
    parameter real FLOP_DELAY_MAX = 3.0;
    parameter real PERIOD_FF_COLD = 17.93;   // 55.78 MHz, shortest of the corners
    parameter real PERIOD_SS_HOT  = 23.61;   // 42.35 MHz, longest of the corners
    parameter real PERIOD_28MHZ   = 35.71;   // lower end of freq_corners
    parameter real READY_LIMIT    = 1000.0;

    // Times are compared to within one step of the 1 ps time precision
    localparam real TIME_STEP = 0.001;

    real flop_delay;
    real latch_delay;
    real out_delay;
    real ring_period;
    real ring_start;
    real ring_stop;
    real bias_start;
    real bias_stop;

    task nominal_delays;
        begin
            flop_delay  = FLOP_DELAY;
            latch_delay = LATCH_DELAY;
            out_delay   = OUT_DELAY;
            ring_period = RING_PERIOD;
            ring_start  = RING_START;
            ring_stop   = RING_STOP;
            bias_start  = BIAS_START;
            bias_stop   = BIAS_STOP;
        end
    endtask

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    reg  reset_n;
    reg  en;
    reg  bias_ok;
    reg  gate_open;
    reg  clk_ring;
    reg  clk_out;

    wire bias_en_q;
    wire ring_en_q;
    wire gate_en_q;
    wire clk_ready_q;

    reg  bias_en;
    reg  ring_en;
    reg  gate_en;
    reg  clk_ready;

    wakeup_ctrl dut (
        .reset_n   (reset_n),
        .en        (en),
        .bias_ok   (bias_ok),
        .gate_open (gate_open),
        .clk_ring  (clk_ring),
        .bias_en   (bias_en_q),
        .ring_en   (ring_en_q),
        .gate_en   (gate_en_q),
        .clk_ready (clk_ready_q)
    );

    // Transport delay, so that a pulse shorter than the delay still reaches
    // the macro
    always @(bias_en_q)   bias_en   <= #(flop_delay) bias_en_q;
    always @(ring_en_q)   ring_en   <= #(flop_delay) ring_en_q;
    always @(gate_en_q)   gate_en   <= #(flop_delay) gate_en_q;
    always @(clk_ready_q) clk_ready <= #(flop_delay) clk_ready_q;

    // ------------------------------------------------------------------------
    // Macro model
    // ------------------------------------------------------------------------

    initial begin
        bias_ok   = 1'b0;
        gate_open = 1'b0;
        clk_out   = 1'b0;
    end

    // bias generator
    always begin
        wait (bias_en === 1'b1);
        fork : bias_rise
            #(bias_start) bias_ok = 1'b1;
            begin
                wait (bias_en !== 1'b1);
                disable bias_rise;
            end
        join
        if (bias_ok) begin
            fork : bias_fall
                #(bias_stop) bias_ok = 1'b0;
                begin
                    wait (bias_en === 1'b1);
                    disable bias_fall;
                end
            join
        end
    end

    // ring and tap buffer
    always begin
        clk_ring = 1'b0;
        wait (ring_en === 1'b1);
        fork : ring_run
            begin
                #(ring_start);
                forever begin
                    clk_ring = 1'b1;
                    #(ring_period / 2.0);
                    clk_ring = 1'b0;
                    #(ring_period / 2.0);
                end
            end
            begin
                wait (ring_en !== 1'b1);
                #(ring_stop);
                disable ring_run;
            end
        join
    end

    // gate latch, transparent while clk_ring is low
    always @(clk_ring or gate_en)
        if (clk_ring === 1'b0)
            gate_open <= #(latch_delay) gate_en;

    // NAND, inverter and driver
    always @(gate_open or clk_ring)
        clk_out <= #(out_delay) gate_open & clk_ring;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    integer  ring_rises;
    integer  out_rises;
    integer  bias_en_rises;
    integer  bias_en_falls;
    integer  ring_en_rises;
    integer  ring_en_falls;
    integer  gate_en_rises;
    integer  gate_en_falls;
    integer  ready_rises;
    integer  ready_falls;
    integer  bias_ok_rises;
    integer  bias_ok_falls;
    integer  en_falls;
    integer  stops;
    integer  count_rises;

    realtime ring_rise_at;
    realtime out_rise_at;
    realtime out_fall_at;
    realtime bias_en_rise_at;
    realtime bias_en_fall_at;
    realtime ring_en_rise_at;
    realtime ring_en_fall_at;
    realtime gate_en_fall_at;
    realtime ready_fall_at;
    realtime bias_ok_rise_at;
    realtime bias_ok_fall_at;
    realtime gate_open_fall_at;
    realtime ring_fall_at;
    realtime ready_rise_at;
    realtime en_fall_at;
    realtime count_end_at;
    realtime count_drop_at;

    integer  runts;
    integer  early_edges;
    integer  gate_outside;
    integer  ready_stopped;
    integer  count_stalled;
    integer  ready_before_en;
    integer  ready_late;
    integer  ready_dropped;
    realtime ready_stopped_since;
    realtime count_stalled_since;

    task clear_counts;
        begin
            ring_rises    = 0;
            out_rises     = 0;
            bias_en_rises = 0;
            bias_en_falls = 0;
            ring_en_rises = 0;
            ring_en_falls = 0;
            gate_en_rises = 0;
            gate_en_falls = 0;
            ready_rises   = 0;
            ready_falls   = 0;
            bias_ok_rises = 0;
            bias_ok_falls = 0;
            en_falls      = 0;
            stops         = 0;
            runts         = 0;
            early_edges   = 0;
            gate_outside  = 0;
            ready_stopped = 0;
            count_stalled = 0;
            ready_before_en = 0;
            ready_late      = 0;
            ready_dropped   = 0;
            out_rise_at   = -1.0;
            out_fall_at   = -1.0;
            ready_stopped_since = -1.0;
            count_stalled_since = -1.0;
        end
    endtask

    always @(posedge clk_ring) begin
        ring_rises   = ring_rises + 1;
        ring_rise_at = $realtime;
        count_rises  = count_rises + 1;
        if (count_rises == 16)
            count_end_at = $realtime;
    end

    always @(negedge clk_ring) ring_fall_at = $realtime;

    always @(posedge bias_en) begin
        bias_en_rises   = bias_en_rises + 1;
        bias_en_rise_at = $realtime;
    end

    always @(negedge bias_en) begin
        bias_en_falls   = bias_en_falls + 1;
        bias_en_fall_at = $realtime;
    end

    // Each count starts at a rise of ring_en
    always @(posedge ring_en) begin
        ring_en_rises   = ring_en_rises + 1;
        ring_en_rise_at = $realtime;
        count_rises     = 0;
        count_end_at    = -1.0;
        count_drop_at   = -1.0;
    end

    always @(negedge ring_en) begin
        ring_en_falls   = ring_en_falls + 1;
        ring_en_fall_at = $realtime;
    end

    always @(negedge en) begin
        en_falls   = en_falls + 1;
        en_fall_at = $realtime;
        if (ring_en === 1'b1 && count_drop_at < 0.0)
            count_drop_at = $realtime;
    end

    always @(posedge dut.stop) stops = stops + 1;

    // clk_ready rises for no enable whose en fell before the 16th edge, and
    // with en low only within t_w of a fall after that edge
    always @(posedge clk_ready) begin
        ready_rises   = ready_rises + 1;
        ready_rise_at = $realtime;
        if (count_drop_at >= 0.0 && (count_end_at < 0.0 || count_drop_at < count_end_at))
            ready_dropped = ready_dropped + 1;
        if (en !== 1'b1 && (count_end_at < 0.0 || en_fall_at < count_end_at
                            || $realtime - en_fall_at
                               > ring_period / 2.0 + FLOP_DELAY_MAX + TIME_STEP))
            ready_late = ready_late + 1;
    end

    always @(negedge clk_ready) begin
        ready_falls   = ready_falls + 1;
        ready_fall_at = $realtime;
        if (en_falls == 0)
            ready_before_en = ready_before_en + 1;
    end

    always @(posedge bias_ok) begin
        bias_ok_rises   = bias_ok_rises + 1;
        bias_ok_rise_at = $realtime;
    end

    always @(negedge bias_ok) begin
        bias_ok_falls   = bias_ok_falls + 1;
        bias_ok_fall_at = $realtime;
    end

    always @(negedge gate_open) gate_open_fall_at = $realtime;

    // gate_en may change only while the latch is opaque, just after a rise
    always @(gate_en) begin
        if (gate_en === 1'b1) gate_en_rises = gate_en_rises + 1;
        if (gate_en === 1'b0) begin
            gate_en_falls   = gate_en_falls + 1;
            gate_en_fall_at = $realtime;
        end
        if (clk_ring !== 1'b1 || $realtime - ring_rise_at > flop_delay + 0.05)
            gate_outside = gate_outside + 1;
    end

    // clk_out pulses shorter than 40 % of the period, and rises without clk_ready
    always @(posedge clk_out) begin
        out_rises = out_rises + 1;
        if (out_fall_at >= 0.0 && $realtime - out_fall_at < 0.4 * ring_period)
            runts = runts + 1;
        if (clk_ready !== 1'b1)
            early_edges = early_edges + 1;
        out_rise_at = $realtime;
    end

    always @(negedge clk_out) begin
        if (out_rise_at >= 0.0 && $realtime - out_rise_at < 0.4 * ring_period)
            runts = runts + 1;
        out_fall_at = $realtime;
    end

    // clk_ready high with the ring stopped
    always @(clk_ready or ring_en)
        if (clk_ready === 1'b1 && ring_en !== 1'b1) begin
            if (ready_stopped_since < 0.0)
                ready_stopped_since = $realtime;
        end else begin
            if (ready_stopped_since >= 0.0 && $realtime - ready_stopped_since > 0.1)
                ready_stopped = ready_stopped + 1;
            ready_stopped_since = -1.0;
        end

    // past the first edge with the bias on and the ring stopped
    always @(dut.busy or bias_en_q or ring_en_q)
        if (dut.busy === 1'b1 && bias_en_q === 1'b1 && ring_en_q !== 1'b1) begin
            if (count_stalled_since < 0.0)
                count_stalled_since = $realtime;
        end else begin
            if (count_stalled_since >= 0.0 && $realtime - count_stalled_since > 0.1)
                count_stalled = count_stalled + 1;
            count_stalled_since = -1.0;
        end

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    integer       cases;
    reg           failed;
    reg           invariants_on;
    reg [8*120:1] reason;
    reg [8*120:1] text;

    task fail(input [8*120:1] why);
        if (!failed) begin
            failed = 1'b1;
            reason = why;
        end
    endtask

    task check(input condition, input [8*120:1] why);
        if (condition !== 1'b1)
            fail(why);
    endtask

    task begin_case;
        begin
            failed        = 1'b0;
            invariants_on = 1'b1;
            nominal_delays;
            clear_counts;
        end
    endtask

    // Monitors since the last clear, with a short prefix naming the run
    task check_sequence(input [8*60:1] where);
        begin
            if (ready_stopped_since >= 0.0 && $realtime - ready_stopped_since > 0.1)
                ready_stopped = ready_stopped + 1;
            if (count_stalled_since >= 0.0 && $realtime - count_stalled_since > 0.1)
                count_stalled = count_stalled + 1;
            check(runts == 0, {where, "clk_out pulse shorter than 40 % of the period"});
            check(early_edges == 0, {where, "clk_out rose with clk_ready low"});
            check(gate_outside == 0, {where, "gate_en changed outside the window after a rise"});
            check(ready_stopped == 0, {where, "clk_ready high with ring_en low"});
            check(count_stalled == 0, {where, "busy set with bias_en high and ring_en low"});
            check(ready_before_en == 0, {where, "clk_ready fell before en fell"});
            check(ready_dropped == 0, {where, "clk_ready rose for an en that fell in the count"});
            check(ready_late == 0, {where, "clk_ready rose with en low outside t_w"});
        end
    endtask

    task end_case(input [8*32:1] name);
        begin
            if (invariants_on)
                check_sequence("");
            cases = cases + 1;
            if (failed)
                $display("RESULT %0s FAIL %0s", name, reason);
            else
                $display("RESULT %0s PASS", name);
        end
    endtask

    // ------------------------------------------------------------------------
    // Waits, each bounded in time
    // ------------------------------------------------------------------------

    localparam BIAS_EN_HIGH  = 0;
    localparam BIAS_EN_LOW   = 1;
    localparam RING_EN_HIGH  = 2;
    localparam RING_EN_LOW   = 3;
    localparam GATE_EN_HIGH  = 4;
    localparam GATE_EN_LOW   = 5;
    localparam READY_HIGH    = 6;
    localparam READY_LOW     = 7;
    localparam BIAS_OK_HIGH  = 8;
    localparam BIAS_OK_LOW   = 9;
    localparam RING_RISE     = 10;

    reg seen;

    task wait_for(input integer what, input real limit, input [8*120:1] why);
        begin
            seen = 1'b0;
            fork : waiting
                begin
                    case (what)
                        BIAS_EN_HIGH: wait (bias_en === 1'b1);
                        BIAS_EN_LOW:  wait (bias_en === 1'b0);
                        RING_EN_HIGH: wait (ring_en === 1'b1);
                        RING_EN_LOW:  wait (ring_en === 1'b0);
                        GATE_EN_HIGH: wait (gate_en === 1'b1);
                        GATE_EN_LOW:  wait (gate_en === 1'b0);
                        READY_HIGH:   wait (clk_ready === 1'b1);
                        READY_LOW:    wait (clk_ready === 1'b0);
                        BIAS_OK_HIGH: wait (bias_ok === 1'b1);
                        BIAS_OK_LOW:  wait (bias_ok === 1'b0);
                        RING_RISE:    @(posedge clk_ring);
                    endcase
                    seen = 1'b1;
                    disable waiting;
                end
                begin
                    #(limit);
                    disable waiting;
                end
            join
            if (seen)
                #0;
            else
                fail(why);
        end
    endtask

    task wait_rises(input integer count, input [8*120:1] why);
        repeat (count)
            wait_for(RING_RISE, ring_start + ring_period, why);
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task power_on;
        begin
            en      = 1'b0;
            reset_n = 1'b1;
            #1;
            reset_n = 1'b0;
            #10;
            reset_n = 1'b1;
            #(bias_stop + 10.0);
            clear_counts;
        end
    endtask

    task start_run;
        begin
            en = 1'b1;
            wait_for(READY_HIGH, bias_start + ring_start + 17.0 * ring_period + 10.0,
                     "clk_ready never rose");
            #(ring_period);
        end
    endtask

    task settle_off;
        begin
            wait_for(BIAS_EN_LOW, 6.0 * ring_period, "bias_en never fell after en fell");
            #(bias_stop + ring_period);
        end
    endtask

    task check_off_after(input [8*60:1] where);
        begin
            check(bias_en === 1'b0 && ring_en === 1'b0 && gate_en === 1'b0 && clk_ready === 1'b0,
                  {where, "an output is still high at the end"});
            check(clk_ring === 1'b0 && clk_out === 1'b0 && bias_ok === 1'b0,
                  {where, "the macro is not off at the end"});
            check(dut.kill === 1'b1 && dut.ring_on === 1'b0 && dut.busy === 1'b0
                  && dut.stop === 1'b0 && dut.gate_en === 1'b0 && dut.edge_count === 4'd0
                  && dut.en_dropped === 1'b0 && dut.ready === 1'b0,
                  {where, "controller registers not in OFF at the end"});
        end
    endtask

    task check_off;
        check_off_after("");
    endtask

    task check_run;
        integer start_rises;
        begin
            start_rises = out_rises;
            wait_rises(4, "clk_ring stopped in RUN");
            #(ring_period / 2.0);
            check(bias_en === 1'b1 && ring_en === 1'b1 && gate_en === 1'b1 && clk_ready === 1'b1,
                  "not in RUN at the end");
            check(out_rises - start_rises >= 4, "clk_out does not run in RUN");
        end
    endtask

    // Restart after a stop: OFF with bias_ok low, then BIAS, then a fresh bias_ok
    task check_restart(input realtime since);
        begin
            wait_for(BIAS_OK_LOW, 2.0 * ring_period + bias_stop, "bias_ok never fell after the stop");
            wait_for(BIAS_EN_HIGH, bias_stop, "bias_en did not rise again");
            check(bias_en_fall_at >= since && bias_en_fall_at < bias_ok_fall_at
                  && bias_ok_fall_at <= bias_en_rise_at, "OFF not reached before BIAS");
            wait_for(BIAS_OK_HIGH, bias_start + 1.0, "bias_ok never rose again");
            wait_for(RING_EN_HIGH, flop_delay + 0.1, "ring_en did not follow bias_ok");
            check(ring_en_rise_at >= bias_ok_rise_at && ring_en_fall_at < bias_ok_fall_at,
                  "ring_en restarted before a fresh bias_ok");
            wait_for(READY_HIGH, ring_start + 17.0 * ring_period, "clk_ready never rose again");
            check_run;
        end
    endtask

    // Disable at a set time after a rising edge
    task drop_en_after_rise(input real offset);
        begin
            wait_rises(1, "clk_ring stopped before en fell");
            #(offset);
            en = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // OFF
    // ------------------------------------------------------------------------

    task case_off_en_rise;
        integer start_rises;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            wait_for(BIAS_EN_HIGH, flop_delay + 0.1, "bias_en did not follow en");
            wait_for(BIAS_OK_HIGH, bias_start + 1.0, "bias_ok never rose");
            check(ring_en_rises == 0, "ring_en rose before bias_ok");
            wait_for(RING_EN_HIGH, flop_delay + 0.1, "ring_en did not follow bias_ok");
            start_rises = ring_rises;
            wait_for(GATE_EN_HIGH, ring_start + 17.0 * ring_period, "gate_en never rose");
            check(ring_rises - start_rises == 16, "gate_en did not rise at the 16th clk_ring rise");
            check(clk_ready === 1'b0, "clk_ready rose before the fall of clk_ring after gate_en");
            wait_for(READY_HIGH, ring_period / 2.0 + flop_delay + 0.1, "clk_ready did not rise");
            check(ready_rises == 1 && ring_fall_at > ring_rise_at && ready_rise_at >= ring_fall_at,
                  "clk_ready did not rise once, after the fall of clk_ring");
            check(out_rises == 0, "clk_out ran before RUN");
            check_run;
            check(ready_rises == 1 && bias_en_falls == 0 && ring_en_falls == 0,
                  "outputs fell during the start");
            end_case("off_en_rise");
        end
    endtask

    // en high again during STOP, and low again once OFF is reached
    task case_off_en_fall;
        integer rises;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 4.0);
            wait_for(GATE_EN_LOW, 4.0 * ring_period, "gate_en never fell");
            #1.0;
            en = 1'b1;
            wait_for(BIAS_EN_LOW, 2.0 * ring_period, "bias_en never fell");
            check(bias_ok === 1'b1, "bias_ok fell before the case could act in OFF");
            #1.0;
            en = 1'b0;
            rises = bias_en_rises;
            #(2.0 * bias_start);
            check(bias_en_rises == rises, "left OFF after en fell");
            check_off;
            end_case("off_en_fall");
        end
    endtask

    // ------------------------------------------------------------------------
    // BIAS
    // ------------------------------------------------------------------------

    task case_bias_en_fall;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            #(bias_start / 2.0);
            check(bias_en === 1'b1 && bias_ok === 1'b0, "not in BIAS");
            en = 1'b0;
            wait_for(BIAS_EN_LOW, flop_delay + 0.1, "bias_en did not fall at once");
            #(2.0 * bias_start);
            check(bias_ok_rises == 0 && ring_en_rises == 0, "bias_ok or ring_en rose");
            check_off;
            end_case("bias_en_fall");
        end
    endtask

    // A short drop aborts at once, and the rise starts BIAS again
    task case_bias_en_rise;
        realtime risen;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            #(bias_start / 2.0);
            en = 1'b0;
            #2.0;
            risen = $realtime;
            en = 1'b1;
            wait_for(BIAS_OK_HIGH, bias_start + 1.0, "bias_ok never rose");
            check(bias_en_falls == 1 && bias_en_rise_at >= risen, "bias_en did not drop and return");
            check(bias_ok_rise_at - bias_en_rise_at >= bias_start - 0.01,
                  "bias_ok rose before a full bias start");
            wait_for(READY_HIGH, ring_start + 17.0 * ring_period, "clk_ready never rose");
            check_run;
            check(ready_rises == 1 && ring_en_falls == 0, "clk_ready or ring_en glitched");
            end_case("bias_en_rise");
        end
    endtask

    // ------------------------------------------------------------------------
    // COUNT
    // ------------------------------------------------------------------------

    task case_count_early_en_fall;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            wait_for(RING_EN_HIGH, bias_start + 1.0, "ring_en never rose");
            #(ring_start / 2.0);
            en = 1'b0;
            wait_for(RING_EN_LOW, flop_delay + 0.1, "ring_en did not fall at once");
            #0.01;
            check(bias_en === 1'b0, "bias_en did not fall with ring_en");
            #(2.0 * ring_period);
            check(ring_rises == 0, "clk_ring rose after the abort");
            check_off;
            end_case("count_early_en_fall");
        end
    endtask

    // After the first edge en acts through the synchroniser only
    task case_count_en_fall;
        integer start_rises;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            wait_for(RING_EN_HIGH, bias_start + 1.0, "ring_en never rose");
            wait_rises(4, "clk_ring never ran");
            #(ring_period / 4.0);
            en = 1'b0;
            start_rises = ring_rises;
            wait_for(RING_EN_LOW, 5.0 * ring_period, "ring_en never fell");
            check(ring_rises - start_rises == 3, "STOP not entered at the third clk_ring rise");
            check(clk_ring === 1'b0, "ring_en fell with clk_ring high");
            settle_off;
            check(bias_en_fall_at >= ring_en_fall_at, "bias_en fell before ring_en");
            check(gate_en_rises == 0 && ready_rises == 0 && out_rises == 0, "the gate opened");
            check_off;
            end_case("count_en_fall");
        end
    endtask

    // A drop between two edges, which the synchroniser never samples, still
    // ends the count in STOP at the 16th edge, and the enable that follows
    // starts again from OFF
    task case_count_en_rise;
        integer  start_rises;
        realtime risen;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            wait_for(RING_EN_HIGH, bias_start + 1.0, "ring_en never rose");
            start_rises = ring_rises;
            wait_rises(4, "clk_ring never ran");
            #(ring_period / 4.0);
            en = 1'b0;
            #(ring_period / 4.0);
            risen = $realtime;
            en = 1'b1;
            wait_for(RING_EN_LOW, 14.0 * ring_period, "ring_en never fell");
            check(ring_rises - start_rises == 16 && stops == 1 && gate_en_rises == 0
                  && ready_rises == 0, "the count did not end in STOP at the 16th clk_ring rise");
            check_restart(risen);
            check(ready_rises == 1, "clk_ready did not rise exactly once");
            end_case("count_en_rise");
        end
    endtask

    // en held high through the count never reaches STOP
    task case_count_en_held;
        begin
            begin_case;
            power_on;
            start_run;
            check_run;
            check(ready_rises == 1 && ring_en_falls == 0 && bias_en_falls == 0,
                  "STOP reached with en high");
            end_case("count_en_held");
        end
    endtask

    // ------------------------------------------------------------------------
    // RUN
    // ------------------------------------------------------------------------

    task case_run_en_fall;
        integer start_rises;
        integer start_pulses;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 4.0);
            start_rises  = ring_rises;
            start_pulses = out_rises;
            wait_for(GATE_EN_LOW, 4.0 * ring_period, "gate_en never fell");
            check(ring_rises - start_rises == 3, "gate_en did not fall at the third clk_ring rise");
            check(clk_ready === 1'b1, "clk_ready fell with gate_en");
            wait_for(READY_LOW, ring_period, "clk_ready never fell");
            check(ready_fall_at >= gate_open_fall_at && gate_open === 1'b0,
                  "clk_ready fell before gate_open");
            wait_for(RING_EN_LOW, ring_period, "ring_en never fell");
            check(clk_ring === 1'b0, "ring_en fell with clk_ring high");
            check(ring_en_fall_at >= ready_fall_at, "ring_en fell before clk_ready");
            settle_off;
            check(bias_en_fall_at >= ring_en_fall_at, "bias_en fell before ring_en");
            check(out_rises - start_pulses == 3, "clk_out did not give three whole pulses after en fell");
            check_off;
            end_case("run_en_fall");
        end
    endtask

    task case_run_en_rise;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 8.0);
            #(ring_period / 4.0);
            en = 1'b1;
            check_run;
            check_run;
            check(gate_en_falls == 0 && ready_falls == 0 && ready_rises == 1, "RUN was left");
            end_case("run_en_rise");
        end
    endtask

    // ------------------------------------------------------------------------
    // STOP
    // ------------------------------------------------------------------------

    task case_stop_en_fall;
        integer rises;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 4.0);
            wait_for(GATE_EN_LOW, 4.0 * ring_period, "gate_en never fell");
            #1.0;
            en = 1'b1;
            #2.0;
            check(ring_en === 1'b1, "STOP left before en fell again");
            en = 1'b0;
            rises = bias_en_rises;
            settle_off;
            #(2.0 * bias_start);
            check(bias_en_rises == rises && ready_rises == 1, "restarted after en fell in STOP");
            check_off;
            end_case("stop_en_fall");
        end
    endtask

    // STOP entered from COUNT, then en high again
    task case_stop_en_rise;
        realtime risen;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            wait_for(RING_EN_HIGH, bias_start + 1.0, "ring_en never rose");
            wait_rises(4, "clk_ring never ran");
            #(ring_period / 4.0);
            en = 1'b0;
            wait_rises(3, "clk_ring stopped before STOP");
            #1.0;
            check(ring_en === 1'b1 && dut.stop === 1'b1, "not in STOP");
            risen = $realtime;
            en = 1'b1;
            check_restart(risen);
            check(ready_rises == 1, "clk_ready did not rise exactly once");
            end_case("stop_en_rise");
        end
    endtask

    // ------------------------------------------------------------------------
    // Re-enable
    // ------------------------------------------------------------------------

    task case_reenable_during_stop;
        realtime risen;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 4.0);
            wait_for(GATE_EN_LOW, 4.0 * ring_period, "gate_en never fell");
            #1.0;
            check(gate_open === 1'b1, "gate_open fell while clk_ring was high");
            check(clk_ready === 1'b1, "clk_ready fell before gate_open");
            risen = $realtime;
            en = 1'b1;
            wait_for(READY_LOW, ring_period, "clk_ready never fell");
            check(ready_fall_at >= gate_open_fall_at, "clk_ready fell before gate_open");
            check_restart(risen);
            check(ready_rises == 2, "clk_ready did not rise exactly once after the re-enable");
            end_case("reenable_during_stop");
        end
    endtask

    task case_reenable_after_stop;
        realtime risen;
        begin
            begin_case;
            power_on;
            start_run;
            drop_en_after_rise(ring_period / 4.0);
            wait_for(BIAS_EN_LOW, 6.0 * ring_period, "bias_en never fell");
            #1.0;
            check(bias_ok === 1'b1, "bias_ok fell before the re-enable");
            risen = $realtime - 1.0;
            en = 1'b1;
            check_restart(risen);
            check(ready_rises == 2, "clk_ready did not rise exactly once after the re-enable");
            end_case("reenable_after_stop");
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset from every register state
    // ------------------------------------------------------------------------

    // Flops are written as at power-up, and busy is forced and released so
    // that the case also compiles where a fault patch makes it a wire. The
    // two latches are driven through their own inputs, which are released
    // afterwards, so each latch then settles at its real inputs as in
    // silicon. kill is always given a rising edge when it ends high, because
    // its clear acts at a level in silicon and at an edge in simulation.
    task force_state(input [12:0] state);
        begin
            dut.stop       = state[3];
            dut.gate_en    = state[4];
            dut.en_meta    = state[5];
            dut.en_sync    = state[6];
            dut.edge_count = state[10:7];
            dut.en_dropped = state[11];
            dut.ready      = state[12];
            if (state[2]) begin
                force dut.busy = 1'b1;
            end else begin
                force dut.busy = 1'b1;
                #0.001;
                force dut.busy = 1'b0;
            end
            #0.001;
            release dut.busy;

            force dut.en         = 1'b1;
            force dut.bias_ok    = 1'b1;
            force dut.kill_set   = 1'b0;
            force dut.cleared    = 1'b1;
            force dut.ring_clear = 1'b1;
            #0.001;
            if (state[1]) force dut.ring_clear = 1'b0;
            if (state[0]) force dut.kill_set   = 1'b1;
            #0.01;

            release dut.en;
            release dut.bias_ok;
            release dut.kill_set;
            release dut.cleared;
            release dut.ring_clear;
        end
    endtask

    task case_reset_any_state;
        integer state;
        begin
            begin_case;
            invariants_on = 1'b0;
            power_on;
            for (state = 0; state < 8192 && !failed; state = state + 1) begin
                en      = 1'b0;
                reset_n = 1'b1;
                force_state(state);
                #(0.5 + (state % 31));

                reset_n = 1'b0;
                #(flop_delay + ring_stop + latch_delay + flop_delay + 1.0);
                $sformat(text, "state %b not OFF under reset_n", state[12:0]);
                check(bias_en === 1'b0 && ring_en === 1'b0 && gate_en === 1'b0 && clk_ready === 1'b0
                      && clk_ring === 1'b0 && dut.kill === 1'b1 && dut.ring_on === 1'b0
                      && dut.busy === 1'b0 && dut.stop === 1'b0 && dut.edge_count === 4'd0
                      && dut.en_dropped === 1'b0 && dut.ready === 1'b0, text);

                #5.0;
                reset_n = 1'b1;
                #(bias_stop + ring_period);
                $sformat(text, "state %b left OFF after reset_n", state[12:0]);
                check(bias_en === 1'b0 && ring_en === 1'b0 && gate_en === 1'b0 && clk_ready === 1'b0
                      && bias_ok === 1'b0 && dut.kill === 1'b1 && dut.busy === 1'b0, text);
            end
            end_case("reset_any_state");
        end
    endtask

    // ------------------------------------------------------------------------
    // Races at the first and 16th edges
    // ------------------------------------------------------------------------

    realtime first_rise;
    realtime last_rise;

    // Times from en rising to the first and 16th clk_ring rises
    task measure_count;
        realtime started;
        begin
            power_on;
            started = $realtime;
            en = 1'b1;
            wait_for(RING_RISE, bias_start + ring_start + 10.0, "clk_ring never rose");
            first_rise = ring_rise_at - started;
            wait_for(GATE_EN_HIGH, 17.0 * ring_period, "gate_en never rose");
            last_rise = ring_rise_at - started;
            en = 1'b0;
            settle_off;
            clear_counts;
        end
    endtask

    // With straddle set both outcomes must be seen, so that the sweep
    // straddles the edge; without it every drop must end the count in STOP
    task sweep_drop(input realtime target, input [8*16:1] label, input straddle);
        integer step;
        integer fewest;
        integer most;
        begin
            fewest = 1000;
            most   = 0;
            for (step = -50; step <= 50 && !failed; step = step + 1) begin
                clear_counts;
                en = 1'b1;
                #(target + 0.01 * step);
                en = 1'b0;
                settle_off;
                $sformat(text, "en fell %0d ps from the %0s edge: ", 10 * step, label);
                check_sequence(text);
                check(ready_rises <= 1, {text, "clk_ready rose more than once"});
                if (!straddle)
                    check(stops == 1 && gate_en_rises == 0 && ready_rises == 0,
                          {text, "the count did not end in STOP"});
                check_off_after(text);
                if (ring_rises < fewest) fewest = ring_rises;
                if (ring_rises > most)   most   = ring_rises;
            end
            $sformat(text, "sweep across the %0s edge saw one outcome only", label);
            if (straddle)
                check(fewest < most, text);
        end
    endtask

    task case_first_edge_abort;
        begin
            begin_case;
            measure_count;
            sweep_drop(first_rise, "first", 1'b1);
            end_case("first_edge_abort");
        end
    endtask

    // A drop just before the 14th edge reaches the 16th through the
    // synchroniser, and one just after it through en_dropped alone, so both
    // must end the count in STOP
    task case_last_edge_abort;
        begin
            begin_case;
            measure_count;
            sweep_drop(last_rise, "16th", 1'b1);
            sweep_drop(last_rise - 2.0 * ring_period, "14th", 1'b0);
            end_case("last_edge_abort");
        end
    endtask

    // ------------------------------------------------------------------------
    // Drops of en late in the count
    // ------------------------------------------------------------------------

    integer drops_before;
    integer drops_after;

    // Sweeps start three periods before the 16th edge and end three tenths
    // of a period after it, in steps of a tenth. Every position is moved one
    // time step late, because a fall of en at the very instant of a clk_ring
    // rise is decided by the order of processes in a zero-delay simulation.
    task drop_late(input integer step);
        begin
            clear_counts;
            en = 1'b1;
            #(last_rise + step * ring_period / 10.0 + TIME_STEP);
            en = 1'b0;
        end
    endtask

    // Before the 16th edge the count ends in STOP with no rise of clk_ready,
    // after it in RUN
    task sweep_late_drop;
        integer  step;
        realtime fell;
        begin
            measure_count;
            for (step = -30; step <= 3 && !failed; step = step + 1) begin
                drop_late(step);
                fell = $realtime;
                settle_off;
                $sformat(text, "delay %0.1f ns, en fell %0.1f periods from the 16th edge: ",
                         flop_delay, step / 10.0);
                check_sequence(text);
                if (count_end_at < 0.0 || fell < count_end_at) begin
                    drops_before = drops_before + 1;
                    check(stops == 1 && gate_en_rises == 0 && ready_rises == 0 && out_rises == 0,
                          {text, "the count did not end in STOP"});
                end else begin
                    drops_after = drops_after + 1;
                    check(gate_en_rises == 1 && ready_rises <= 1, {text, "the count did not end in RUN"});
                end
                check_off_after(text);
            end
        end
    endtask

    // en low for a tenth to nine tenths of a period. A drop before the 16th
    // edge must restart from OFF and raise clk_ready once, after en rose
    // again. A drop after it may keep RUN, in which case clk_ready stays high.
    task pulse_late_drop;
        integer  step;
        integer  width;
        integer  rises;
        integer  falls;
        reg      before;
        realtime fell;
        realtime risen;
        begin
            measure_count;
            for (step = -30; step <= 3 && !failed; step = step + 1)
                for (width = 1; width <= 9 && !failed; width = width + 1) begin
                    drop_late(step);
                    fell = $realtime;
                    #(width * ring_period / 10.0);
                    en = 1'b1;
                    risen  = $realtime;
                    rises  = ready_rises;
                    falls  = ready_falls;
                    before = count_end_at < 0.0 || fell < count_end_at;
                    #(READY_LIMIT);
                    $sformat(text, "delay %0.1f ns, en low %0.1f periods at %0.1f from the 16th: ",
                             flop_delay, width / 10.0, step / 10.0);
                    check(clk_ready === 1'b1 && ready_rise_at - risen <= READY_LIMIT,
                          {text, "clk_ready not high within 1 us"});
                    check(ready_rises - rises <= 1 && ready_falls - falls <= 1,
                          {text, "clk_ready rose or fell more than once"});
                    if (before) begin
                        drops_before = drops_before + 1;
                        check(rises == 0 && ready_rises - rises == 1,
                              {text, "clk_ready did not rise once, after en rose"});
                        check(bias_en_fall_at > fell && bias_ok_fall_at > bias_en_fall_at
                              && bias_en_rise_at >= bias_ok_fall_at,
                              {text, "the enable did not restart from OFF"});
                    end else begin
                        drops_after = drops_after + 1;
                    end
                    check_run;
                    en = 1'b0;
                    settle_off;
                    check_sequence(text);
                    check_off_after(text);
                end
        end
    endtask

    task case_late_drop(input real period, input pulse, input [8*32:1] name);
        begin
            begin_case;
            ring_period  = period;
            drops_before = 0;
            drops_after  = 0;
            flop_delay   = FLOP_DELAY_MIN;
            if (pulse) pulse_late_drop; else sweep_late_drop;
            flop_delay   = FLOP_DELAY_MAX;
            if (pulse) pulse_late_drop; else sweep_late_drop;
            check(drops_before > 0 && drops_after > 0, "the sweep did not straddle the 16th edge");
            end_case(name);
        end
    endtask

    // ------------------------------------------------------------------------
    // Gate timing
    // ------------------------------------------------------------------------

    // A slow gate against a fast flop: the last clk_out pulse starts after
    // gate_en has fallen, so clk_ready must wait for gate_open
    task case_slow_gate_ready;
        integer cycle;
        begin
            begin_case;
            flop_delay  = FAST_FLOP;
            latch_delay = SLOW_GATE;
            out_delay   = SLOW_GATE;
            power_on;
            for (cycle = 0; cycle < 5; cycle = cycle + 1) begin
                start_run;
                drop_en_after_rise(0.3 + cycle * ring_period / 5.0);
                wait_for(GATE_EN_LOW, 4.0 * ring_period, "gate_en never fell");
                wait_for(READY_LOW, ring_period, "clk_ready never fell");
                check(ready_fall_at >= gate_open_fall_at && gate_open === 1'b0,
                      "clk_ready fell before gate_open");
                check(out_rise_at > gate_en_fall_at && out_rise_at < ready_fall_at,
                      "last clk_out pulse not inside clk_ready");
                settle_off;
                check_off;
            end
            end_case("slow_gate_ready");
        end
    endtask

    // gate_en changes only just after a clk_ring rise, whatever the phase of en
    task case_gate_en_window;
        integer cycle;
        real    offsets [0:11];
        begin
            begin_case;
            offsets[0]  = -0.02;
            offsets[1]  = -0.01;
            offsets[2]  =  0.0;
            offsets[3]  =  0.01;
            offsets[4]  =  0.02;
            offsets[5]  =  3.1;
            offsets[6]  =  6.25;
            offsets[7]  =  9.4;
            offsets[8]  = 12.5;
            offsets[9]  = 15.6;
            offsets[10] = 18.75;
            offsets[11] = 21.9;
            power_on;
            for (cycle = 0; cycle < 12; cycle = cycle + 1) begin
                start_run;
                drop_en_after_rise(ring_period + offsets[cycle]);
                settle_off;
            end
            check(gate_en_rises == 12 && gate_en_falls == 12, "gate_en did not rise and fall once a cycle");
            check_off;
            end_case("gate_en_window");
        end
    endtask

    // ------------------------------------------------------------------------
    // Short enable
    // ------------------------------------------------------------------------

    // An en pulse shorter than the bias start leaves the bias off
    task case_short_en_pulse;
        begin
            begin_case;
            power_on;
            en = 1'b1;
            #(bias_start / 2.0);
            en = 1'b0;
            #(5.0 * bias_start);
            check(bias_ok_rises == 0 && ring_en_rises == 0, "bias_ok or ring_en rose");
            check_off;
            end_case("short_en_pulse");
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #(WATCHDOG);
        $display("TIMEOUT at %0.1f ns", $realtime);
        $finish;
    end

    initial begin
        cases         = 0;
        count_rises   = 0;
        count_end_at  = -1.0;
        count_drop_at = -1.0;
        en_fall_at    = -1.0;
        nominal_delays;
        clear_counts;
        en      = 1'b0;
        reset_n = 1'b1;

        case_off_en_rise;
        case_off_en_fall;
        case_bias_en_rise;
        case_bias_en_fall;
        case_count_early_en_fall;
        case_count_en_fall;
        case_count_en_rise;
        case_count_en_held;
        case_run_en_fall;
        case_run_en_rise;
        case_stop_en_fall;
        case_stop_en_rise;
        case_reenable_during_stop;
        case_reenable_after_stop;
        case_reset_any_state;
        case_first_edge_abort;
        case_last_edge_abort;
        case_late_drop(PERIOD_FF_COLD, 1'b0, "late_drop_ff_cold");
        case_late_drop(PERIOD_SS_HOT,  1'b0, "late_drop_ss_hot");
        case_late_drop(PERIOD_28MHZ,   1'b0, "late_drop_28mhz");
        case_late_drop(PERIOD_FF_COLD, 1'b1, "late_pulse_ff_cold");
        case_late_drop(PERIOD_SS_HOT,  1'b1, "late_pulse_ss_hot");
        case_late_drop(PERIOD_28MHZ,   1'b1, "late_pulse_28mhz");
        case_slow_gate_ready;
        case_gate_en_window;
        case_short_en_pulse;

        $display("DONE %0d", cases);
        $finish;
    end

endmodule
