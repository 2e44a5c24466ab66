// Start-up search of the timing comparator's offset trim, one bit at a time from the MSB.
`timescale 1ns / 1ps

module offset_search #(
    parameter int WAIT_CYCLES = 128,   // start-up settling before the first trial
    parameter int SETTLE_CYCLES = 8,   // after each trial code, before the first vote
    parameter int VOTES = 31           // samples of crossing for each bit, odd
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       crossing,
    input  logic       trim_override,
    input  logic [4:0] trim_value,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done
);

    typedef enum logic [1:0] {WAITING, SETTLING, VOTING, FINISHED} state_t;

    localparam int COUNT_BITS = $clog2(WAIT_CYCLES);
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [VOTE_BITS-1:0] ones;
    logic [2:0] bit_index;
    logic [4:0] code;
    logic crossing_meta, crossing_sync;

    // SYNCHRONISER
    // crossing comes straight from the analog comparator and may change at any time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            crossing_meta <= 1'b0;
            crossing_sync <= 1'b0;
        end else begin
            crossing_meta <= crossing;
            crossing_sync <= crossing_meta;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAITING;
            count <= '0;
            ones <= '0;
            bit_index <= 3'd4;
            code <= 5'b10000;
            cal <= 1'b1;
            done <= 1'b0;
        end else begin
            case (state)
                WAITING: begin
                    if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        state <= SETTLING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        ones <= '0;
                        state <= VOTING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                VOTING: begin
                    if (count == COUNT_BITS'(VOTES - 1)) begin
                        count <= '0;

                        // a low majority drops the trial bit
                        if (2 * (ones + crossing_sync) < VOTES)
                            code[bit_index] <= 1'b0;

                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                            cal <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            code[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            state <= SETTLING;
                        end
                    end else begin
                        count <= count + 1'b1;
                        ones <= ones + crossing_sync;
                    end
                end

                default: ;
            endcase
        end
    end

    // OUTPUTS
    assign trim = trim_override ? trim_value : code;

endmodule
