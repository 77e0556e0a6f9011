// Self-checking testbench of the sequencer against a cycle-counting reference model.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 30517.578;        // 32.768 kHz, in ns
    localparam int READY_CYCLE = 256;
    localparam int SECOND = 32768;
    localparam int QUIET_CYCLES = 66;
    localparam int FREEZE_LAST = 12;           // R4 + 8

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;
    logic [3:0] c = 4'd5;
    logic cmp = 1'b0;

    logic bias_en, hold, join_rest, rst, tie, set, ready, detect;
    logic [4:0] t;

    int failures = 0;
    int unknown_outputs = 0;
    logic [12:0] unknown_seen = '0;
    logic pd_seen = 1'b0;

    sequencer dut (
        .clk(clk), .pd(pd), .c(c), .cmp(cmp),
        .bias_en(bias_en), .hold(hold), .join_rest(join_rest), .rst(rst),
        .tie(tie), .set(set), .t(t), .ready(ready), .detect(detect)
    );

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // REFERENCE MODEL
    // Clock edges are numbered from the release of pd. Edges -2 and -1 pass the
    // release through its synchroniser, and edge 0 takes the first action.
    int cycle;
    int low_run;
    logic [3:0] code_history [0:1];
    logic cmp_history [0:1];
    logic model_bias_en, model_hold, model_join, model_rst, model_tie, model_set;
    logic model_ready, model_detect;
    logic [4:0] model_t;

    function automatic logic frozen_edge(int n);
        int since_ready, phase;
        since_ready = n - READY_CYCLE;
        phase = since_ready % SECOND;
        return since_ready > SECOND && phase >= 1 && phase <= FREEZE_LAST;
    endfunction

    function automatic logic refresh_edge(int n, int step);
        int since_ready;
        since_ready = n - READY_CYCLE;
        return since_ready >= SECOND && since_ready % SECOND == step;
    endfunction

    task automatic model_clear();
        cycle = -3;
        low_run = 0;
        code_history[0] = 4'd0;
        code_history[1] = 4'd0;
        cmp_history[0] = 1'b0;
        cmp_history[1] = 1'b0;
        model_bias_en = 1'b0;
        model_hold = 1'b1;
        model_join = 1'b1;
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

        code_used = code_history[1];
        cmp_used = cmp_history[1];
        code_history[1] = code_history[0];
        code_history[0] = c;
        cmp_history[1] = cmp_history[0];
        cmp_history[0] = cmp;
        cycle++;

        case (cycle)
            0: model_join = 1'b0;
            1: begin
                model_tie = 1'b1;
                model_set = 1'b1;
                model_t = 5'd24;
            end
            2: model_rst = 1'b1;
            3: model_rst = 1'b0;
            4: begin
                model_set = 1'b0;
                model_t = 5'd0;
            end
            5: model_bias_en = 1'b1;
            37: model_hold = 1'b0;
            36: model_tie = 1'b0;
            38: model_t = 5'd1 + code_used;
            READY_CYCLE: model_ready = 1'b1;
            default: ;
        endcase

        if (cycle > READY_CYCLE) begin
            if (refresh_edge(cycle, 1)) model_t = 5'd0;
            if (refresh_edge(cycle, 2)) model_tie = 1'b1;
            if (refresh_edge(cycle, 3)) model_tie = 1'b0;
            if (refresh_edge(cycle, 4)) model_t = 5'd1 + code_used;

            if (!frozen_edge(cycle)) begin
                if (cmp_used) begin
                    low_run = 0;
                    model_detect = 1'b1;
                end else if (low_run < QUIET_CYCLES) begin
                    low_run++;
                    if (low_run == QUIET_CYCLES) model_detect = 1'b0;
                end
            end
        end
    endtask

    always @(posedge clk or posedge pd) begin
        if (pd) model_clear();
        else model_edge();
    end

    // COMPARISON
    function automatic logic [12:0] outputs();
        return {bias_en, hold, join_rest, rst, tie, set, t, ready, detect};
    endfunction

    function automatic logic [12:0] expected();
        return {model_bias_en, model_hold, model_join, model_rst, model_tie, model_set,
                model_t, model_ready, model_detect};
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, message);
    endtask

    task automatic compare(string where);
        logic [12:0] got;
        got = outputs();
        if (pd_seen) begin
            for (int i = 0; i < 13; i++) begin
                if ((got[i] === 1'bx || got[i] === 1'bz) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    unknown_outputs++;
                end
            end
        end
        if (got !== expected())
            fail($sformatf("%s: outputs %b, model %b", where, got, expected()));
    endtask

    always @(negedge clk) if (pd_seen) compare("mid-cycle");

    // EDGE LOG
    // Model cycle of the latest change of each output.
    int last_bias_en, last_hold, last_join, last_rst, last_tie, last_set, last_t;
    int last_ready, last_detect;

    always @(bias_en) last_bias_en = cycle;
    always @(hold) last_hold = cycle;
    always @(join_rest) last_join = cycle;
    always @(rst) last_rst = cycle;
    always @(tie) last_tie = cycle;
    always @(set) last_set = cycle;
    always @(t) last_t = cycle;
    always @(ready) last_ready = cycle;
    always @(detect) last_detect = cycle;

    int early_edges = 0;
    always @(detect) if (pd_seen && !pd && cycle <= READY_CYCLE) early_edges++;
    always @(negedge ready) if (pd_seen && !pd) early_edges++;

    task automatic expect_last_edge(string name, int got, int want);
        if (got != want)
            fail($sformatf("last edge of %s at cycle %0d, expected %0d", name, got, want));
    endtask

    task automatic expect_value(string name, logic [4:0] got, logic [4:0] want, int at);
        if (got !== want)
            fail($sformatf("%s is %0d at cycle %0d, expected %0d", name, got, at, want));
    endtask

    // Returns just after the edge of model cycle n.
    task automatic to_cycle(int n);
        while (cycle < n) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic to_negedge_before(int n);
        while (cycle < n - 1) begin
            @(posedge clk);
            #1;
        end
        @(negedge clk);
    endtask

    task automatic check_cleared(string where);
        #1;
        compare(where);
        if ({bias_en, hold, join_rest, rst, tie, set, t, ready, detect} !== 13'b0_1_1_0_0_0_00000_0_0)
            fail($sformatf("%s: outputs not at their reset values", where));
    endtask

    task automatic release_pd();
        @(negedge clk);
        #(PERIOD / 5);
        pd = 1'b0;
    endtask

    // WAKE-UP SEQUENCE CHECK
    task automatic check_wake(logic [3:0] code);
        to_cycle(READY_CYCLE + 4);
        expect_last_edge("join_rest", last_join, 0);
        expect_last_edge("rst", last_rst, 3);
        expect_last_edge("set", last_set, 4);
        expect_last_edge("bias_en", last_bias_en, 5);
        expect_last_edge("hold", last_hold, 37);
        expect_last_edge("tie", last_tie, 36);
        expect_last_edge("t", last_t, 38);
        expect_last_edge("ready", last_ready, READY_CYCLE);
        expect_value("t", t, 5'd1 + code, cycle);
        if (last_detect >= 0) fail("detect moved during the wake-up");
    endtask

    task automatic check_wake_steps(logic [3:0] code);
        to_cycle(0);
        expect_value("join_rest", join_rest, 0, 0);
        expect_value("tie", tie, 0, 0);
        to_cycle(1);
        expect_value("tie", tie, 1, 1);
        expect_value("set", set, 1, 1);
        expect_value("t", t, 24, 1);
        expect_value("rst", rst, 0, 1);
        to_cycle(2);
        expect_value("rst", rst, 1, 2);
        to_cycle(3);
        expect_value("rst", rst, 0, 3);
        expect_value("set", set, 1, 3);
        to_cycle(4);
        expect_value("set", set, 0, 4);
        expect_value("t", t, 0, 4);
        expect_value("bias_en", bias_en, 0, 4);
        to_cycle(5);
        expect_value("bias_en", bias_en, 1, 5);
        expect_value("hold", hold, 1, 5);
        to_cycle(35);
        expect_value("tie", tie, 1, 35);
        to_cycle(36);
        expect_value("tie", tie, 0, 36);
        expect_value("hold", hold, 1, 36);
        to_cycle(37);
        expect_value("hold", hold, 0, 37);
        expect_value("t", t, 0, 37);
        to_cycle(38);
        expect_value("t", t, 5'd1 + code, 38);
        to_cycle(READY_CYCLE - 1);
        expect_value("ready", ready, 0, READY_CYCLE - 1);
        to_cycle(READY_CYCLE);
        expect_value("ready", ready, 1, READY_CYCLE);
    endtask

    // REFRESH CHECK
    task automatic check_refresh(int start, logic [3:0] code);
        to_cycle(start);
        expect_value("tie", tie, 0, start);
        to_cycle(start + 1);
        expect_value("t", t, 0, start + 1);
        expect_value("tie", tie, 0, start + 1);
        to_cycle(start + 2);
        expect_value("tie", tie, 1, start + 2);
        expect_value("t", t, 0, start + 2);
        to_cycle(start + 3);
        expect_value("tie", tie, 0, start + 3);
        expect_value("t", t, 0, start + 3);
        to_cycle(start + 4);
        expect_value("t", t, 5'd1 + code, start + 4);
        expect_value("rst", rst, 0, start + 4);
        expect_value("set", set, 0, start + 4);
    endtask

    int refresh_at;
    int sampled_at;

    // STIMULUS
    initial begin
        // Reset with the clock stopped, so that only the asynchronous clear can act.
        #100;
        pd = 1'b1;
        pd_seen = 1'b1;
        check_cleared("pd with the clock stopped");

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        check_cleared("pd with the clock running");

        // Wake-up, code 5
        release_pd();
        check_wake_steps(4'd5);
        check_wake(4'd5);

        // Single comparator pulse, then chatter, then 2 ms low
        to_negedge_before(300);
        cmp = 1'b1;
        @(negedge clk);
        cmp = 1'b0;
        sampled_at = 300;
        to_cycle(sampled_at + 1);
        expect_value("detect", detect, 0, cycle);
        to_cycle(sampled_at + 2);
        expect_value("detect", detect, 1, cycle);

        for (int pulse = 0; pulse < 5; pulse++) begin
            to_negedge_before(sampled_at + 40);
            cmp = 1'b1;
            @(negedge clk);
            cmp = 1'b0;
            sampled_at += 40;
        end
        if (last_detect != 302) fail("detect fell during chatter");
        to_cycle(sampled_at + 2 + QUIET_CYCLES - 1);
        expect_value("detect", detect, 1, cycle);
        to_cycle(sampled_at + 2 + QUIET_CYCLES);
        expect_value("detect", detect, 0, cycle);

        // First refresh with detect low, the comparator toggling while frozen and a late code change
        refresh_at = READY_CYCLE + SECOND;
        to_negedge_before(1000);
        c = 4'd9;
        to_negedge_before(refresh_at);
        fork
            check_refresh(refresh_at, 4'd9);
            begin
                @(negedge clk);
                for (int i = 1; i <= 10; i++) begin
                    cmp = (i % 2 == 1);
                    @(negedge clk);
                end
                cmp = 1'b0;
            end
            begin
                // c changes one edge before R5, so the two flops still pass the old code
                to_negedge_before(refresh_at + 4);
                c = 4'd12;
            end
        join
        to_cycle(refresh_at + FREEZE_LAST + 2);
        if (last_detect >= refresh_at)
            fail("detect moved while frozen with the comparator toggling");
        if (last_rst >= refresh_at || last_set >= refresh_at)
            fail("rst or set moved by the refresh");

        // Second refresh with detect high and its 2 ms low count running into the freeze
        refresh_at += SECOND;
        to_negedge_before(refresh_at - 60);
        cmp = 1'b1;
        @(negedge clk);
        cmp = 1'b0;
        check_refresh(refresh_at, 4'd12);
        to_cycle(refresh_at + FREEZE_LAST);
        expect_value("detect", detect, 1, cycle);
        to_cycle(refresh_at - 60 + 2 + QUIET_CYCLES + FREEZE_LAST - 1);
        expect_value("detect", detect, 1, cycle);
        to_cycle(refresh_at - 60 + 2 + QUIET_CYCLES + FREEZE_LAST);
        expect_value("detect", detect, 0, cycle);

        // pd while active with detect high
        to_negedge_before(refresh_at + 200);
        cmp = 1'b1;
        to_cycle(refresh_at + 205);
        expect_value("detect", detect, 1, cycle);
        #(PERIOD / 3);
        pd = 1'b1;
        check_cleared("pd while active");
        repeat (3) @(posedge clk);
        check_cleared("pd held while active");
        cmp = 1'b0;

        // Second wake-up with code 12, then a short pd pulse in the middle of it
        release_pd();
        check_wake_steps(4'd12);
        to_negedge_before(20);
        #(PERIOD / 7);
        pd = 1'b1;
        check_cleared("pd pulse during the wake-up");
        #1000;
        pd = 1'b0;
        check_wake_steps(4'd12);
        check_wake(4'd12);
        if (ready !== 1'b1) fail("ready low after the second wake-up");

        repeat (100) @(posedge clk);
        if (early_edges != 0) fail($sformatf("%0d output edges before ready", early_edges));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
