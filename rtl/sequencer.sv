// Power-down, wake-up and threshold refresh sequencer of the sensing channel.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] c,
    input  logic       cmp,
    output logic       bias_en,
    output logic       boost,
    output logic       hold,
    output logic       recharge,
    output logic       rst,
    output logic       tie,
    output logic       set,
    output logic [4:0] t,
    output logic       ready,
    output logic       detect
);

    localparam logic [4:0] CODE_REST = 5'd24;             // 24 of 32 bottom plates at VBAT
    localparam logic [15:0] REFRESH_FIRST = 16'hfffe;      // two steps ahead of table edge 0
    localparam logic [15:0] PERIOD_LAST = 16'hffff;        // 2 s from ready to the next refresh
    localparam logic [11:0] QUIET_CYCLES = 12'd66;         // 2 ms of low comparator
    localparam logic [11:0] WAIT_LAST = QUIET_CYCLES + 12'd2047; // 62.5 ms after detect falls

    logic [1:0] release_sync;
    logic [3:0] code_meta, code_sync, code_previous, code_accepted;
    logic [1:0] cmp_sync;
    logic [15:0] count;
    logic [11:0] quiet;                                    // cycles since the comparator was last high
    logic refreshing;
    logic armed;                                           // this low run made detect fall

    logic running, sequencing, refresh_start;
    logic [4:0] code_threshold;

    assign running = release_sync[1];
    assign sequencing = !ready || refreshing;
    assign code_threshold = 5'd1 + {1'b0, code_accepted};

    // The 2 s refresh runs whatever detect does, so that interference holding detect high still gets one.
    assign refresh_start = ready && !refreshing
                           && (count == PERIOD_LAST || (armed && quiet == WAIT_LAST));

    // SYNCHRONISERS
    // A code is taken only when two successive synchronised samples agree. A change of c from 7 to 8 with
    // skewed bits passes through 15 or 0 for one sample, and that value must never reach the threshold array.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync <= 2'b00;
            code_meta <= 4'd0;
            code_sync <= 4'd0;
            code_previous <= 4'd0;
            code_accepted <= 4'd0;
            cmp_sync <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            code_meta <= c;
            code_sync <= code_meta;
            code_previous <= code_sync;
            if (code_sync == code_previous)
                code_accepted <= code_sync;
            cmp_sync <= {cmp_sync[0], cmp};
        end
    end

    // WAKE-UP AND REFRESH
    // A refresh closes hold and recharge, stops the OTAs and clears the threshold array, then runs the wake-up
    // table from its edge 0. It loads the count two below zero so that the count wraps onto table edge 0.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 16'd0;
            refreshing <= 1'b0;
            bias_en <= 1'b0;
            boost <= 1'b0;
            hold <= 1'b1;
            recharge <= 1'b1;
            rst <= 1'b0;
            tie <= 1'b0;
            set <= 1'b0;
            t <= 5'd0;
            ready <= 1'b0;
        end else if (running) begin
            count <= count + 16'd1;
            if (refresh_start) begin
                count <= REFRESH_FIRST;
                refreshing <= 1'b1;
                hold <= 1'b1;
                recharge <= 1'b1;
            end else if (sequencing) begin
                case (count)
                    REFRESH_FIRST: bias_en <= 1'b0;
                    REFRESH_FIRST + 16'd1: t <= 5'd0;
                    16'd0: begin
                        tie <= 1'b1;
                        set <= 1'b1;
                        t <= CODE_REST;
                    end
                    16'd1: rst <= 1'b1;
                    16'd2: rst <= 1'b0;
                    16'd3: begin
                        set <= 1'b0;
                        t <= 5'd0;
                    end
                    16'd4: begin
                        bias_en <= 1'b1;
                        boost <= 1'b1;
                    end
                    16'd40: boost <= 1'b0;
                    16'd42: tie <= 1'b0;
                    16'd43: t <= code_threshold;
                    16'd199: recharge <= 1'b0;
                    16'd200: hold <= 1'b0;
                    16'd299: begin
                        ready <= 1'b1;
                        refreshing <= 1'b0;
                        count <= 16'd0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // DETECT
    // detect keeps its level from the first edge of a refresh to the edge where ready would rise, because the
    // threshold plates leave the threshold code in between and the comparator's decision is noise.
    // A restart of the low run cancels a pending 62.5 ms wait, and armed is reloaded when the run reaches 2 ms.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            quiet <= 12'd0;
            armed <= 1'b0;
            detect <= 1'b0;
        end else if (sequencing || refresh_start) begin
            quiet <= 12'd0;
        end else if (cmp_sync[1]) begin
            quiet <= 12'd0;
            detect <= 1'b1;
        end else if (quiet != WAIT_LAST) begin
            quiet <= quiet + 12'd1;
            if (quiet == QUIET_CYCLES - 12'd1) begin
                detect <= 1'b0;
                armed <= detect;
            end
        end
    end

endmodule
