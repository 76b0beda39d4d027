// Binary search of the pixel's trim code against the global threshold.
`timescale 1ns / 1ps

module trim_search #(
    parameter int PARK_CYCLES   = 10,  // trim at 11111 so HIT falls before each look
    parameter int SETTLE_CYCLES = 15,  // DAC and comparator settle on the trial code
    parameter int LOOKS         = 64   // looks at HIT per decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic [4:0] trim,
    output logic       done
);

    localparam int COUNT_BITS = $clog2(PARK_CYCLES + SETTLE_CYCLES + 1);
    localparam int LOOK_BITS  = $clog2(LOOKS + 1);

    typedef enum logic [1:0] {IDLE, PARK, SETTLE, SAMPLE} state_t;

    state_t                state;
    logic                  hit_meta;
    logic                  hit_safe;
    logic [COUNT_BITS-1:0] cycles;
    logic [LOOK_BITS-1:0]  looks;
    logic [LOOK_BITS-1:0]  hits;
    logic [2:0]            bit_index;
    logic [4:0]            code;
    logic                  hit_now;
    logic                  keep;
    logic [4:0]            decided;

    // An unknown HIT fails the 'if' and counts as low, so trim never turns unknown
    always_comb begin
        hit_now = 1'b0;
        if (hit_safe) hit_now = 1'b1;
        keep    = 2 * (32'(hits) + 32'(hit_now)) > LOOKS;
        decided = keep ? (code | (5'b00001 << bit_index)) : code;
    end

    // HIT SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta <= 1'b0;
            hit_safe <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_safe <= hit_meta;
        end
    end

    // SEARCH
    // Every look starts from 11111, where HIT is low, so each sees the comparator's
    // rising trip point: under noise a HIT held by the hysteresis would bias the count.
    // Looks spread over the trial let baseline noise slower than one look average out.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            cycles    <= '0;
            looks     <= '0;
            hits      <= '0;
            bit_index <= 3'd4;
            code      <= 5'b10000;
            trim      <= 5'b10000;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= PARK;
                        cycles    <= '0;
                        looks     <= '0;
                        hits      <= '0;
                        bit_index <= 3'd4;
                        code      <= 5'b00000;
                        trim      <= 5'b11111;
                        done      <= 1'b0;
                    end
                end

                PARK: begin
                    if (cycles == COUNT_BITS'(PARK_CYCLES - 1)) begin
                        state  <= SETTLE;
                        cycles <= '0;
                        trim   <= code | (5'b00001 << bit_index);
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                SETTLE: begin
                    if (cycles == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        state  <= SAMPLE;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                SAMPLE: begin
                    trim <= 5'b11111;
                    if (looks == LOOK_BITS'(LOOKS - 1)) begin
                        // HIT high at rest: the threshold sits inside the baseline, keep the bit
                        looks <= '0;
                        hits  <= '0;
                        code  <= decided;
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            trim  <= decided;
                        end else begin
                            state     <= PARK;
                            bit_index <= bit_index - 1'b1;
                        end
                    end else begin
                        state <= PARK;
                        looks <= looks + 1'b1;
                        if (hit_now) hits <= hits + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
