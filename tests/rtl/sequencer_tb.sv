// Self-checking testbench of the sequencer against a cycle-counting reference model.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 30517.578;        // 32.768 kHz, in ns
    localparam int BOOST_END_EDGE = 40;
    localparam int TIE_OPEN_EDGE = 42;
    localparam int THRESHOLD_EDGE = 43;
    localparam int HOLD_EDGE = 200;
    localparam int READY_EDGE = 299;
    localparam int SETTLE_CYCLES = 99;         // 3.02 ms from hold opening to ready
    localparam int REFRESH_LEAD = 3;           // refresh edges ahead of table edge 0
    localparam int REFRESH_PERIOD = 65536;     // 2 s
    localparam int REFRESH_WAIT = 2048;        // 62.5 ms
    localparam int QUIET_CYCLES = 66;          // 2 ms
    localparam int NONE = -1000000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;
    logic [3:0] c = 4'd5;
    logic cmp = 1'b0;

    logic bias_en, boost, hold, recharge, rst, tie, set, ready, detect;
    logic [4:0] t;

    int failures = 0;
    int unknown_outputs = 0;
    logic [13:0] unknown_seen = '0;
    logic pd_seen = 1'b0;

    sequencer dut (
        .clk(clk), .pd(pd), .c(c), .cmp(cmp),
        .bias_en(bias_en), .boost(boost), .hold(hold), .recharge(recharge), .rst(rst),
        .tie(tie), .set(set), .t(t), .ready(ready), .detect(detect)
    );

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // REFERENCE MODEL
    // Clock edges are numbered from the release of pd. Edges -2 and -1 pass the release through its
    // synchroniser, and edge 0 takes the first action of the wake-up table. A refresh that starts at edge r
    // runs the table from edge r + 3.
    int cycle;
    int table_zero;                            // edge of table edge 0 in the latest sequence
    int refresh_at;                            // first edge of the latest refresh
    int fell_at;                               // detect fall that a refresh is waiting on
    int low_run;
    logic model_sequencing;
    logic [3:0] code_samples [0:2];            // newest first
    logic [3:0] model_accepted;
    logic cmp_samples [0:1];
    logic model_bias_en, model_boost, model_hold, model_recharge, model_rst, model_tie, model_set;
    logic model_ready, model_detect;
    logic [4:0] model_t;

    task automatic model_clear();
        cycle = -3;
        table_zero = 0;
        refresh_at = NONE;
        fell_at = NONE;
        low_run = 0;
        model_sequencing = 1'b1;
        for (int i = 0; i < 3; i++) code_samples[i] = 4'd0;
        model_accepted = 4'd0;
        cmp_samples[0] = 1'b0;
        cmp_samples[1] = 1'b0;
        model_bias_en = 1'b0;
        model_boost = 1'b0;
        model_hold = 1'b1;
        model_recharge = 1'b1;
        model_rst = 1'b0;
        model_tie = 1'b0;
        model_set = 1'b0;
        model_t = 5'd0;
        model_ready = 1'b0;
        model_detect = 1'b0;
    endtask

    task automatic model_edge();
        logic [3:0] code_used;
        logic cmp_used;

        // Synchronisers
        code_used = model_accepted;
        if (code_samples[1] == code_samples[2]) model_accepted = code_samples[1];
        code_samples[2] = code_samples[1];
        code_samples[1] = code_samples[0];
        code_samples[0] = c;
        cmp_used = cmp_samples[1];
        cmp_samples[1] = cmp_samples[0];
        cmp_samples[0] = cmp;
        cycle++;

        // Refresh triggers
        if (!model_sequencing && (cycle == table_zero + READY_EDGE + REFRESH_PERIOD
                                  || cycle == fell_at + REFRESH_WAIT)) begin
            model_sequencing = 1'b1;
            refresh_at = cycle;
            table_zero = cycle + REFRESH_LEAD;
            fell_at = NONE;
            model_hold = 1'b1;
            model_recharge = 1'b1;

        // Wake-up table
        end else if (model_sequencing) begin
            if (cycle == refresh_at + 1) model_bias_en = 1'b0;
            if (cycle == refresh_at + 2) model_t = 5'd0;
            case (cycle - table_zero)
                0: begin
                    model_tie = 1'b1;
                    model_set = 1'b1;
                    model_t = 5'd24;
                end
                1: model_rst = 1'b1;
                2: model_rst = 1'b0;
                3: begin
                    model_set = 1'b0;
                    model_t = 5'd0;
                end
                4: begin
                    model_bias_en = 1'b1;
                    model_boost = 1'b1;
                end
                BOOST_END_EDGE: model_boost = 1'b0;
                TIE_OPEN_EDGE: model_tie = 1'b0;
                THRESHOLD_EDGE: model_t = 5'd1 + code_used;
                199: model_recharge = 1'b0;
                HOLD_EDGE: model_hold = 1'b0;
                READY_EDGE: begin
                    model_ready = 1'b1;
                    model_sequencing = 1'b0;
                    low_run = 0;
                end
                default: ;
            endcase

        // Detect
        end else if (cmp_used) begin
            low_run = 0;
            model_detect = 1'b1;
            fell_at = NONE;
        end else if (low_run < QUIET_CYCLES) begin
            low_run++;
            if (low_run == QUIET_CYCLES && model_detect) begin
                model_detect = 1'b0;
                fell_at = cycle;
            end
        end
    endtask

    always @(posedge clk or posedge pd) begin
        if (pd) model_clear();
        else model_edge();
    end

    // COMPARISON
    function automatic logic [13:0] outputs();
        return {bias_en, boost, hold, recharge, rst, tie, set, t, ready, detect};
    endfunction

    function automatic logic [13:0] expected();
        return {model_bias_en, model_boost, model_hold, model_recharge, model_rst, model_tie, model_set,
                model_t, model_ready, model_detect};
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, message);
    endtask

    task automatic compare(string where);
        logic [13:0] got;
        got = outputs();
        if (pd_seen) begin
            for (int i = 0; i < 14; i++) begin
                if ((got[i] === 1'bx || got[i] === 1'bz) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    unknown_outputs++;
                end
            end
        end
        if (got !== expected())
            fail($sformatf("%s: outputs %b, model %b", where, got, expected()));
    endtask

    // CHANGE LOG
    // Every output change, noted at the falling clock edge after it in the order of the port list, with the
    // model cycle of the edge that made it. The log restarts at each release of pd.
    localparam int OUTPUTS = 10;

    int log_cycle[$];
    string log_name[$];
    int log_value[$];
    logic [4:0] logged [0:OUTPUTS-1];

    function automatic string output_name(int i);
        case (i)
            0: return "bias_en";
            1: return "boost";
            2: return "hold";
            3: return "recharge";
            4: return "rst";
            5: return "tie";
            6: return "set";
            7: return "t";
            8: return "ready";
            default: return "detect";
        endcase
    endfunction

    function automatic logic [4:0] output_value(int i);
        case (i)
            0: return {4'd0, bias_en};
            1: return {4'd0, boost};
            2: return {4'd0, hold};
            3: return {4'd0, recharge};
            4: return {4'd0, rst};
            5: return {4'd0, tie};
            6: return {4'd0, set};
            7: return t;
            8: return {4'd0, ready};
            default: return {4'd0, detect};
        endcase
    endfunction

    task automatic log_outputs();
        logic [4:0] value;
        for (int i = 0; i < OUTPUTS; i++) begin
            value = output_value(i);
            if (value !== logged[i]) begin
                log_cycle.push_back(cycle);
                log_name.push_back(output_name(i));
                log_value.push_back(int'(value));
                logged[i] = value;
            end
        end
    endtask

    task automatic restart_log();
        log_cycle.delete();
        log_name.delete();
        log_value.delete();
        for (int i = 0; i < OUTPUTS; i++) logged[i] = output_value(i);
    endtask

    always @(negedge clk) begin
        if (pd_seen) begin
            compare("mid-cycle");
            log_outputs();
        end
    end

    // INVARIANTS
    // detect moves only while ready, with the threshold array at a threshold code (1 to 16) on both sides of
    // the edge, so never at level 0 or 24.
    logic detect_before, ready_before;
    logic [4:0] t_before;

    always @(posedge clk) begin
        detect_before = detect;
        ready_before = ready;
        t_before = t;
        #1;
        if (pd_seen && !pd && detect !== detect_before
                && !(ready_before && t_before >= 5'd1 && t_before <= 5'd16 && t === t_before))
            fail($sformatf("detect moved with ready %b and t %0d", ready_before, t_before));
    end

    always @(negedge ready) if (pd_seen && !pd) fail("ready fell without pd");

    // BOOST BEFORE TIE
    // The boost must end at an earlier clock edge than the one that opens the tie, in every wake-up and refresh.
    // The check reads the outputs alone, so it does not rest on the reference model.
    realtime tie_close_time = 0.0;
    realtime boost_end_time = 0.0;
    realtime tie_open_time;
    int tie_openings = 0;
    int tie_openings_expected = 0;

    always @(posedge tie) tie_close_time = $realtime;
    always @(negedge boost) boost_end_time = $realtime;

    always @(negedge tie) begin
        tie_open_time = $realtime;
        #1;
        if (pd_seen && !pd) begin
            tie_openings++;
            if (boost !== 1'b0 || boost_end_time <= tie_close_time || boost_end_time >= tie_open_time)
                fail($sformatf("tie opened with boost %b, boost last ended at %0t ns", boost, boost_end_time));
        end
    end

    logic glitch_case = 1'b0;
    always @(t) if (glitch_case && (t === 5'd16 || t === 5'd1)) fail($sformatf("glitch code used, t = %0d", t));

    // LOG CHECKS
    int want_cycle[$];
    string want_name[$];
    int want_value[$];

    task automatic want(int at, string name, int value);
        want_cycle.push_back(at);
        want_name.push_back(name);
        want_value.push_back(value);
    endtask

    // Returns just after the edge of model cycle n.
    task automatic to_cycle(int n);
        while (cycle < n) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Returns at the falling edge before model cycle n, where the stimulus changes.
    task automatic to_negedge_before(int n);
        if (cycle >= n - 1) fail($sformatf("stimulus for cycle %0d came too late", n));
        while (cycle < n - 1) begin
            @(posedge clk);
            #1;
        end
        @(negedge clk);
    endtask

    // Waits until the log holds the changes of edge n.
    task automatic logged_through(int n);
        while (cycle <= n) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Every change from edge first to edge last, in order and nothing else. A refresh starts at edge first
    // and runs the table from edge zero.
    task automatic check_sequence(string label, int first, int zero, logic [4:0] threshold, logic refresh,
                                  int last);
        int got, hold_fall, ready_rise;

        want_cycle.delete();
        want_name.delete();
        want_value.delete();
        if (refresh) begin
            want(first, "hold", 1);
            want(first, "recharge", 1);
            want(first + 1, "bias_en", 0);
            want(first + 2, "t", 0);
        end
        want(zero, "tie", 1);
        want(zero, "set", 1);
        want(zero, "t", 24);
        want(zero + 1, "rst", 1);
        want(zero + 2, "rst", 0);
        want(zero + 3, "set", 0);
        want(zero + 3, "t", 0);
        want(zero + 4, "bias_en", 1);
        want(zero + 4, "boost", 1);
        want(zero + BOOST_END_EDGE, "boost", 0);
        want(zero + TIE_OPEN_EDGE, "tie", 0);
        if (last >= zero + TIE_OPEN_EDGE) tie_openings_expected++;
        want(zero + THRESHOLD_EDGE, "t", threshold);
        want(zero + 199, "recharge", 0);
        want(zero + HOLD_EDGE, "hold", 0);
        if (!refresh) want(zero + READY_EDGE, "ready", 1);

        logged_through(last);
        got = 0;
        hold_fall = NONE;
        ready_rise = NONE;
        foreach (log_cycle[i]) begin
            if (log_cycle[i] >= first && log_cycle[i] <= last) begin
                while (got < want_cycle.size() && want_cycle[got] > last) got++;
                if (got >= want_cycle.size() || log_cycle[i] != want_cycle[got]
                        || log_name[i] != want_name[got] || log_value[i] != want_value[got]) begin
                    if (got < want_cycle.size())
                        fail($sformatf("%s: %s to %0d at edge %0d, expected %s to %0d at edge %0d", label,
                                       log_name[i], log_value[i], log_cycle[i] - zero,
                                       want_name[got], want_value[got], want_cycle[got] - zero));
                    else
                        fail($sformatf("%s: extra change, %s to %0d at edge %0d", label,
                                       log_name[i], log_value[i], log_cycle[i] - zero));
                    return;
                end
                if (log_name[i] == "hold" && log_value[i] == 0) hold_fall = log_cycle[i];
                if (log_name[i] == "ready" && log_value[i] == 1) ready_rise = log_cycle[i];
                got++;
            end
        end
        while (got < want_cycle.size() && want_cycle[got] > last) got++;
        if (got < want_cycle.size()) begin
            fail($sformatf("%s: missing %s to %0d at edge %0d", label, want_name[got], want_value[got],
                           want_cycle[got] - zero));
            return;
        end
        if (!refresh && last >= zero + READY_EDGE && ready_rise - hold_fall < SETTLE_CYCLES)
            fail($sformatf("%s: ready %0d cycles after hold opens", label, ready_rise - hold_fall));
    endtask

    task automatic check_wake(string label, logic [4:0] threshold);
        check_sequence(label, 0, 0, threshold, 1'b0, READY_EDGE);
    endtask

    task automatic check_refresh(string label, int first, logic [4:0] threshold);
        check_sequence(label, first, first + REFRESH_LEAD, threshold, 1'b1, first + REFRESH_LEAD + READY_EDGE);
    endtask

    // Nothing may change from edge first to edge last.
    task automatic check_still(string label, int first, int last);
        logged_through(last);
        foreach (log_cycle[i])
            if (log_cycle[i] >= first && log_cycle[i] <= last) begin
                fail($sformatf("%s: %s to %0d at cycle %0d", label, log_name[i], log_value[i], log_cycle[i]));
                return;
            end
    endtask

    // Edge of the latest change of one output to one value, or NONE.
    function automatic int last_change(string name, int value);
        int at;
        at = NONE;
        foreach (log_cycle[i])
            if (log_name[i] == name && log_value[i] == value) at = log_cycle[i];
        return at;
    endfunction

    task automatic expect_edge(string label, int got, int want);
        if (got != want) fail($sformatf("%s at cycle %0d, expected %0d", label, got, want));
    endtask

    task automatic expect_value(string name, logic [4:0] got, logic [4:0] want);
        if (got !== want) fail($sformatf("%s is %0d, expected %0d", name, got, want));
    endtask

    // STIMULUS TASKS
    task automatic check_cleared(string where);
        #1;
        compare(where);
        if (outputs() !== 14'b0_0_1_1_0_0_0_00000_0_0)
            fail($sformatf("%s: outputs not at their power-down values", where));
    endtask

    task automatic release_pd();
        @(negedge clk);
        #(PERIOD / 5);
        pd = 1'b0;
        restart_log();
    endtask

    task automatic power_down(string where);
        #(PERIOD / 3);
        pd = 1'b1;
        check_cleared(where);
        repeat (3) @(posedge clk);
        check_cleared({where, ", held"});
    endtask

    // The comparator is high at the single edge n, so detect rises at n + 2 and falls at n + 68.
    task automatic cmp_pulse(int n);
        to_negedge_before(n);
        cmp = 1'b1;
        @(negedge clk);
        cmp = 1'b0;
    endtask

    // c is at glitch for the single edge n and at settled from edge n + 1.
    task automatic code_glitch(int n, logic [3:0] glitch, logic [3:0] settled);
        to_negedge_before(n);
        c = glitch;
        @(negedge clk);
        c = settled;
    endtask

    // A threshold step at edge step takes 8 from a glitch sampled at edge g when g <= step - 5.
    function automatic logic [4:0] glitch_threshold(int g, int step);
        return g <= step - 5 ? 5'd9 : 5'd8;
    endfunction

    int sequence_end;                          // edge where ready rose or would have risen
    int refresh_at_next;
    int sampled_at;
    int fall_at;

    // STIMULUS
    initial begin
        // Power-down with the clock stopped, so that only the asynchronous clear can act
        #100;
        pd = 1'b1;
        pd_seen = 1'b1;
        check_cleared("pd with the clock stopped");

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        check_cleared("pd with the clock running");

        // Wake-up, code 5
        release_pd();
        check_wake("wake-up, code 5", 5'd6);
        sequence_end = READY_EDGE;

        // Single comparator pulse, then chatter, then 2 ms low
        cmp_pulse(400);
        to_cycle(401);
        expect_value("detect one edge after the synchroniser", detect, 1'b0);
        to_cycle(402);
        expect_value("detect after a comparator pulse", detect, 1'b1);
        sampled_at = 400;
        for (int pulse = 0; pulse < 5; pulse++) begin
            sampled_at += 40;
            cmp_pulse(sampled_at);
        end
        to_cycle(sampled_at + 1 + QUIET_CYCLES);
        expect_value("detect one edge before 2 ms low", detect, 1'b1);
        to_cycle(sampled_at + 2 + QUIET_CYCLES);
        expect_value("detect after 2 ms low", detect, 1'b0);
        expect_edge("detect rise", last_change("detect", 1), 402);
        fall_at = sampled_at + 2 + QUIET_CYCLES;

        // Trigger A cancelled by a new detect, then taken after the next fall
        to_negedge_before(1000);
        c = 4'd9;
        sampled_at = fall_at + 1000;
        cmp_pulse(sampled_at);
        fall_at = sampled_at + 2 + QUIET_CYCLES;
        refresh_at_next = fall_at + REFRESH_WAIT;

        // Comparator toggling through the refresh, a code change one edge before the threshold step, and the
        // comparator high from just before the edge where ready would rise
        for (int i = 0; i < 20; i += 2) cmp_pulse(refresh_at_next - 2 + i);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + 20);
        to_negedge_before(refresh_at_next + REFRESH_LEAD + THRESHOLD_EDGE - 1);
        c = 4'd12;
        for (int i = 1; i < 6; i++) cmp_pulse(refresh_at_next + REFRESH_LEAD + 20 + 50 * i);
        to_negedge_before(refresh_at_next + REFRESH_LEAD + READY_EDGE - 4);
        cmp = 1'b1;
        check_still("cancelled wait", fall_at + 1, refresh_at_next - 1);
        check_refresh("refresh after a detect fall", refresh_at_next, 5'd10);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
        logged_through(sequence_end + 1);
        expect_edge("detect rise after the refresh", last_change("detect", 1), sequence_end + 1);
        if (last_change("detect", 1) - 1 - last_change("hold", 0) < SETTLE_CYCLES)
            fail("detect followed the comparator less than 99 cycles after hold opened");

        // Trigger A after a fall that follows a refresh
        to_negedge_before(sequence_end + 100);
        cmp = 1'b0;
        fall_at = sequence_end + 100 + 1 + QUIET_CYCLES;
        logged_through(fall_at);
        expect_edge("detect fall after the refresh", last_change("detect", 0), fall_at);
        refresh_at_next = fall_at + REFRESH_WAIT;
        check_still("wait after a refresh", fall_at + 1, refresh_at_next - 1);
        check_refresh("refresh after a second detect fall", refresh_at_next, 5'd13);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;

        // Trigger B with detect low, the comparator pulsing from two edges before the refresh to its end
        refresh_at_next = sequence_end + REFRESH_PERIOD;
        cmp_pulse(refresh_at_next - 2);
        cmp_pulse(refresh_at_next);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + 2);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + 30);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + 150);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + 250);
        cmp_pulse(refresh_at_next + REFRESH_LEAD + READY_EDGE - 2);
        check_still("2 s wait with detect low", sequence_end + 1, refresh_at_next - 1);
        check_refresh("2 s refresh with detect low", refresh_at_next, 5'd13);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
        check_still("after the 2 s refresh", sequence_end + 1, sequence_end + 200);

        // Trigger B cancels a pending trigger A
        refresh_at_next = sequence_end + REFRESH_PERIOD;
        cmp_pulse(refresh_at_next - 1100);
        check_refresh("2 s refresh over a pending wait", refresh_at_next, 5'd13);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
        check_still("cancelled wait after a 2 s refresh", sequence_end + 1, sequence_end + 2900);

        // Trigger B twice with the comparator stuck high
        to_negedge_before(sequence_end + 3000);
        cmp = 1'b1;
        refresh_at_next = sequence_end + REFRESH_PERIOD;
        check_refresh("2 s refresh with the comparator stuck high", refresh_at_next, 5'd13);
        expect_value("detect after the first stuck refresh", detect, 1'b1);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
        refresh_at_next = sequence_end + REFRESH_PERIOD;

        // Comparator released 30 cycles before the second stuck refresh, so detect is held high through it and
        // falls 2 ms after the edge where ready would rise, then trigger A follows
        to_negedge_before(refresh_at_next - 30);
        cmp = 1'b0;
        check_still("2 s wait with the comparator stuck high", sequence_end + 1, refresh_at_next - 1);
        check_refresh("second 2 s refresh with the comparator stuck high", refresh_at_next, 5'd13);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
        fall_at = sequence_end + QUIET_CYCLES;
        refresh_at_next = fall_at + REFRESH_WAIT;
        check_still("detect held after the refresh", sequence_end + 1, fall_at - 1);
        logged_through(fall_at);
        expect_edge("detect fall after a held refresh", last_change("detect", 0), fall_at);
        check_refresh("refresh after a held detect falls", refresh_at_next, 5'd13);
        sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;

        // Code glitches around the threshold step of a refresh
        glitch_case = 1'b1;
        for (int phase = -7; phase <= 1; phase++) begin
            for (int kind = 0; kind < 2; kind++) begin
                to_negedge_before(sequence_end + 10);
                c = 4'd7;
                sampled_at = sequence_end + 20;
                cmp_pulse(sampled_at);
                refresh_at_next = sampled_at + 2 + QUIET_CYCLES + REFRESH_WAIT;
                code_glitch(refresh_at_next + REFRESH_LEAD + THRESHOLD_EDGE + phase,
                            kind == 0 ? 4'd15 : 4'd0, 4'd8);
                check_refresh($sformatf("refresh with glitch %0d at threshold edge %0d",
                                        kind == 0 ? 15 : 0, phase),
                              refresh_at_next, glitch_threshold(THRESHOLD_EDGE + phase, THRESHOLD_EDGE));
                sequence_end = refresh_at_next + REFRESH_LEAD + READY_EDGE;
            end
        end
        glitch_case = 1'b0;

        // pd during a refresh, before and after hold opens
        for (int pd_edge = 100; pd_edge <= 250; pd_edge += 150) begin
            sampled_at = sequence_end + 20;
            cmp_pulse(sampled_at);
            refresh_at_next = sampled_at + 2 + QUIET_CYCLES + REFRESH_WAIT;
            check_sequence("refresh cut by pd", refresh_at_next, refresh_at_next + REFRESH_LEAD, 5'd9, 1'b1,
                           refresh_at_next + REFRESH_LEAD + pd_edge);
            power_down("pd during a refresh");
            release_pd();
            check_wake("wake-up after pd during a refresh", 5'd9);
            sequence_end = READY_EDGE;
        end

        // pd during a wake-up: a short pulse, then held over clock edges
        to_cycle(sequence_end + 10);
        power_down("pd while active");
        release_pd();
        check_sequence("wake-up cut by a pd pulse", 0, 0, 5'd9, 1'b0, 20);
        #(PERIOD / 7);
        pd = 1'b1;
        check_cleared("pd pulse during the wake-up");
        #1000;
        pd = 1'b0;
        restart_log();
        for (int pd_edge = 150; pd_edge <= 250; pd_edge += 100) begin
            check_sequence("wake-up cut by pd", 0, 0, 5'd9, 1'b0, pd_edge);
            power_down("pd during the wake-up");
            release_pd();
        end
        check_wake("wake-up after pd during the wake-up", 5'd9);

        // Code glitches around the threshold step of a wake-up
        glitch_case = 1'b1;
        for (int phase = -7; phase <= 1; phase++) begin
            for (int kind = 0; kind < 2; kind++) begin
                to_cycle(READY_EDGE + 5);
                power_down("pd before a glitch case");
                c = 4'd7;
                release_pd();
                code_glitch(THRESHOLD_EDGE + phase, kind == 0 ? 4'd15 : 4'd0, 4'd8);
                check_wake($sformatf("wake-up with glitch %0d at threshold edge %0d",
                                     kind == 0 ? 15 : 0, phase),
                           glitch_threshold(THRESHOLD_EDGE + phase, THRESHOLD_EDGE));
            end
        end
        glitch_case = 1'b0;

        // pd while active with detect high
        to_negedge_before(READY_EDGE + 20);
        cmp = 1'b1;
        to_cycle(READY_EDGE + 30);
        expect_value("detect before pd", detect, 1'b1);
        power_down("pd while active with detect high");
        cmp = 1'b0;

        // Last wake-up, code 12
        c = 4'd12;
        release_pd();
        check_wake("last wake-up, code 12", 5'd13);
        repeat (100) @(posedge clk);

        // Every sequence that reached its tie edge was checked for the boost order
        if (tie_openings != tie_openings_expected)
            fail($sformatf("%0d tie openings seen, %0d expected", tie_openings, tie_openings_expected));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // The counts are the verdict, so a failing run still ends normally and make rtl-test judges them.
        if (failures != 0 || unknown_outputs != 0) $display("sequencer testbench failed");
        $finish;
    end

endmodule
