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

    // INPUT SYNCHRONISERS

    // en and keep come from outside the clock domain. cmp does not need a
    // synchroniser because the latch is strobed in the low half of the clock
    // and has settled before the next rising edge.
    logic [1:0] en_sync;
    logic [1:0] keep_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= '0;
            keep_sync <= '0;
        end else begin
            en_sync   <= {en_sync[0], en};
            keep_sync <= {keep_sync[0], keep};
        end
    end

    wire enabled = en_sync[1];

    // SEQUENCER

    state_t     state;
    logic [3:0] settle_count;
    logic [1:0] phase;                  // cycle within one bit trial
    logic [2:0] bit_index;
    logic       keep_code;              // keep sampled at enable

    wire settled      = (state == SETTLE) && (settle_count == SETTLE_LAST);
    wire start_search = enabled && settled && !keep_code;
    wire decide       = enabled && (state == SEARCH) && (phase == STROBE_PHASE);
    wire last_bit     = (bit_index == 3'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= '0;
            phase        <= '0;
            bit_index    <= '0;
            keep_code    <= 1'b0;
            bias_en      <= 1'b0;
            cal          <= 1'b0;
            strobe_en    <= 1'b0;
            done         <= 1'b0;
        end else if (!enabled) begin
            state     <= IDLE;
            bias_en   <= 1'b0;
            cal       <= 1'b0;
            strobe_en <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    settle_count <= '0;
                    keep_code    <= keep_sync[1];
                    bias_en      <= 1'b1;
                    cal          <= 1'b1;
                end

                SETTLE: begin
                    if (settled) begin
                        if (keep_code) begin
                            state <= CLOSED;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state     <= SEARCH;
                            phase     <= '0;
                            bit_index <= 3'd4;
                        end
                    end else begin
                        settle_count <= settle_count + 4'd1;
                    end
                end

                SEARCH: begin
                    phase     <= phase + 2'd1;
                    strobe_en <= (phase == STROBE_PHASE - 2'd1);
                    if (decide) begin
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

    // TRIM REGISTER

    // Held apart from the sequencer and reset by rst_n alone, so a disable
    // keeps the code for the next enable with keep high.
    wire [4:0] trial_mask = 5'b00001 << bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= MID_SCALE;
        end else if (start_search) begin
            trim <= MID_SCALE;
        end else if (decide) begin
            // A higher code pulls n2 down, so cmp high means the code is still
            // too low and the trial bit stays set.
            trim <= (cmp ? trim : (trim & ~trial_mask)) | (trial_mask >> 1);
        end
    end

endmodule
