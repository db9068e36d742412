// ---------------------------------------------------------------------------
// st_controller.sv  Conversion sequencer, ones counter and bitstream trim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module st_controller (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [12:0]       cycles,
    input  logic signed [7:0] trim,
    input  logic              bs,
    output logic              int_rst,
    output logic              trim_en,
    output logic              trim_neg,
    output logic [12:0]       count,
    output logic              done
);

    typedef enum logic [1:0] {IDLE, RESET, CONVERT} state_t;

    state_t      state;
    logic [12:0] remaining;
    logic [7:0]  magnitude;
    logic [7:0]  accumulator;
    logic        last_bit;
    logic [8:0]  trim_sum;

    // A bit is taken at the edge ahead of the cycle that it steers, so the
    // carry must enable the trim unit in that same cycle.
    assign last_bit = (remaining == 13'd0);
    assign trim_sum = {1'b0, accumulator} + {1'b0, magnitude};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            remaining   <= '0;
            magnitude   <= '0;
            accumulator <= '0;
            int_rst     <= 1'b1;
            trim_en     <= 1'b0;
            trim_neg    <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            case (state)

                // integrator held in reset between conversions
                IDLE: begin
                    int_rst <= 1'b1;
                    trim_en <= 1'b0;
                    if (start) begin
                        state       <= RESET;
                        remaining   <= cycles;
                        magnitude   <= trim[7] ? 8'(-trim) : 8'(trim);
                        trim_neg    <= trim[7];
                        accumulator <= '0;
                        count       <= '0;
                        done        <= 1'b0;
                    end
                end

                // end of the reset cycle, or of a counted cycle
                RESET, CONVERT: begin
                    if (last_bit) begin
                        state   <= IDLE;
                        int_rst <= 1'b1;
                        trim_en <= 1'b0;
                        done    <= 1'b1;
                    end else begin
                        state     <= CONVERT;
                        int_rst   <= 1'b0;
                        remaining <= remaining - 13'd1;
                        count     <= count + 13'(bs);
                        if (bs) begin
                            accumulator <= trim_sum[7:0];
                            trim_en     <= trim_sum[8];
                        end else begin
                            trim_en <= 1'b0;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
