// Power-down, wake-up and threshold refresh sequencer of the sensing channel.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] c,
    input  logic       cmp,
    output logic       bias_en,
    output logic       hold,
    output logic       join_rest,
    output logic       rst,
    output logic       tie,
    output logic       set,
    output logic [4:0] t,
    output logic       ready,
    output logic       detect
);

    localparam logic [4:0] CODE_REST = 5'd24;    // 24 of 32 bottom plates at VBAT
    localparam logic [14:0] LAST_TICK = 15'd32767;
    localparam logic [6:0] QUIET_CYCLES = 7'd66; // 2 ms of low comparator

    logic [1:0] release_sync;
    logic [3:0] code_meta, code_sync;
    logic [1:0] cmp_sync;
    logic [14:0] count;
    logic [6:0] quiet;
    logic frozen;

    logic running;
    logic [4:0] code_threshold;

    assign running = release_sync[1];
    assign code_threshold = 5'd1 + {1'b0, code_sync};

    // SYNCHRONISERS
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync <= 2'b00;
            code_meta <= 4'd0;
            code_sync <= 4'd0;
            cmp_sync <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            code_meta <= c;
            code_sync <= code_meta;
            cmp_sync <= {cmp_sync[0], cmp};
        end
    end

    // WAKE-UP AND REFRESH
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 15'd0;
            frozen <= 1'b0;
            bias_en <= 1'b0;
            hold <= 1'b1;
            join_rest <= 1'b1;
            rst <= 1'b0;
            tie <= 1'b0;
            set <= 1'b0;
            t <= 5'd0;
            ready <= 1'b0;
        end else if (running && !ready) begin
            count <= count + 15'd1;
            case (count)
                15'd0: join_rest <= 1'b0;
                15'd1: begin
                    tie <= 1'b1;
                    set <= 1'b1;
                    t <= CODE_REST;
                end
                15'd2: rst <= 1'b1;
                15'd3: rst <= 1'b0;
                15'd4: begin
                    set <= 1'b0;
                    t <= 5'd0;
                end
                15'd5: bias_en <= 1'b1;
                // The OTAs settle for a millisecond as followers on the hold node before their loops
                // close, since a hold that opens while they start up sends their start-up swing into C3.
                // The tie opens first, while all is quiet: opened during the OTAs' transient, it would leave
                // VREST with part of their gate charge for good.
                15'd36: tie <= 1'b0;
                15'd37: hold <= 1'b0;
                15'd38: t <= code_threshold;
                15'd256: begin
                    ready <= 1'b1;
                    count <= 15'd0;
                end
                default: ;
            endcase
        end else if (ready) begin
            count <= count + 15'd1;
            if (count == LAST_TICK) begin
                frozen <= 1'b1;
            end else if (frozen) begin
                // Level 8 on the threshold array, then the tie: VTH takes VREST again with no reference
                // to VBAT, whose refresh level differs from the one that VREST was given at wake-up.
                case (count)
                    15'd0: t <= 5'd0;
                    15'd1: tie <= 1'b1;
                    15'd2: tie <= 1'b0;
                    15'd3: t <= code_threshold;
                    15'd11: frozen <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // DETECT
    // The comparator is ignored while frozen because VTH sits at VREST
    // during the refresh, so its decision is noise.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            quiet <= 7'd0;
            detect <= 1'b0;
        end else if (ready && !frozen) begin
            if (cmp_sync[1]) begin
                quiet <= 7'd0;
                detect <= 1'b1;
            end else if (quiet < QUIET_CYCLES) begin
                quiet <= quiet + 7'd1;
                if (quiet == QUIET_CYCLES - 7'd1)
                    detect <= 1'b0;
            end
        end
    end

endmodule
