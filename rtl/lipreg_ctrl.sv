// Successive-approximation trim controller of the lipreg error amplifier.

`timescale 1ns/1ps

module lipreg_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       keep,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       bias_en,
    output logic       strobe_en,
    output logic       done
);

    localparam logic [4:0] MID_SCALE    = 5'b10000;
    localparam logic [3:0] SETTLE_LAST  = 4'd8;
    localparam logic [1:0] STROBE_PHASE = 2'd3;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        CLOSED
    } state_t;

    // ENABLE SYNCHRONISER

    // en low clears the synchroniser, and through it the sequencer, without a
    // clock, so power-down holds even when the clock stops with en. en rising
    // is seen on the second clock edge. cmp needs no synchroniser because the
    // latch is strobed in the low half of the clock and has settled before the
    // next rising edge.
    wire run_n = rst_n & en;
    logic [1:0] en_sync;
    logic [1:0] keep_sync;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            en_sync   <= '0;
            keep_sync <= '0;
        end else begin
            en_sync   <= {en_sync[0], 1'b1};
            keep_sync <= {keep_sync[0], keep};
        end
    end

    wire enabled = en_sync[1];

    // SEQUENCER

    state_t     state;
    logic [3:0] settle_count;
    logic [1:0] phase;                  // cycle within one bit trial
    logic [2:0] bit_index;
    logic       wake;                   // keep high with a valid code at enable
    logic [4:0] code;                   // search register
    logic [4:0] kept;                   // code of the last completed search
    logic       valid;                  // kept holds a completed search

    wire begin_search = enabled && (state == IDLE) && !(keep_sync[1] && valid);
    wire settled      = (state == SETTLE) && (settle_count == SETTLE_LAST);
    wire decide       = (state == SEARCH) && (phase == STROBE_PHASE);
    wire last_bit     = (bit_index == 3'd0);
    wire [4:0] trial_mask = 5'b00001 << bit_index;

    // A higher code pulls n2 down, so cmp high means the code is still too low
    // and the trial bit stays set. The next bit's trial is set on the same edge.
    wire [4:0] decided = cmp ? code : (code & ~trial_mask);
    wire [4:0] next_trial = decided | (trial_mask >> 1);

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) begin
            state        <= IDLE;
            settle_count <= '0;
            phase        <= '0;
            bit_index    <= '0;
            wake         <= 1'b0;
            code         <= MID_SCALE;
            bias_en      <= 1'b0;
            cal          <= 1'b0;
            strobe_en    <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    settle_count <= '0;
                    wake         <= keep_sync[1] && valid;
                    bias_en      <= 1'b1;
                    cal          <= 1'b1;
                end

                SETTLE: begin
                    if (settled) begin
                        if (wake) begin
                            state <= CLOSED;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state     <= SEARCH;
                            phase     <= '0;
                            bit_index <= 3'd4;
                            code      <= MID_SCALE;
                        end
                    end else begin
                        settle_count <= settle_count + 4'd1;
                    end
                end

                SEARCH: begin
                    phase     <= phase + 2'd1;
                    strobe_en <= (phase == STROBE_PHASE - 2'd1);
                    if (decide) begin
                        code <= last_bit ? decided : next_trial;
                        if (last_bit) begin
                            state <= CLOSED;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                CLOSED: ;
            endcase
        end
    end

    // KEPT CODE

    // Reset by rst_n alone, so it survives power-down. valid falls at an
    // enable that will search and rises only as the search completes, so an
    // abort in the settle cycles or at any bit leaves no code for keep to reuse.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kept  <= MID_SCALE;
            valid <= 1'b0;
        end else if (begin_search) begin
            valid <= 1'b0;
        end else if (decide && last_bit) begin
            kept  <= decided;
            valid <= 1'b1;
        end
    end

    assign trim = (state == SEARCH) ? code : kept;

endmodule
