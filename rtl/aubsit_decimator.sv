// AUBSIT reset sinc2 decimator
`timescale 1ns/1ps

module aubsit_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bs,
    output logic        int_reset,
    output logic [12:0] dout,
    output logic        done
);

    localparam int unsigned DECISIONS = 128;
    localparam logic [13:0] FULL = 14'd8191;

    typedef enum logic [1:0] {IDLE, CLEAR, COUNT} state_t;

    state_t      state;
    logic [6:0]  step;
    logic        armed;
    logic        accept;
    logic        decision;
    logic [7:0]  first;
    logic [13:0] second;
    logic [7:0]  first_next;
    logic [13:0] second_next;

    // Sample the decision mid-cycle, away from its change after the rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) decision <= 1'b0;
        else        decision <= bs;
    end

    // Remember a low start, so that only a rising start is accepted
    // armed clears on reset, so a start that is already high when rst_n rises starts nothing
    // until it has been seen low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) armed <= 1'b0;
        else        armed <= !start;
    end

    assign accept      = (state == IDLE) && start && armed;
    assign first_next  = first + {7'd0, decision};
    assign second_next = second + {6'd0, first_next};

    // Sequence the handshake, the reset and the count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            step      <= '0;
            int_reset <= 1'b0;
            first     <= '0;
            second    <= '0;
            dout      <= '0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (accept) begin
                        state     <= CLEAR;
                        step      <= '0;
                        int_reset <= 1'b1;
                        first     <= '0;
                        second    <= '0;
                        done      <= 1'b0;
                    end else if (!start) begin
                        done <= 1'b0;
                    end
                end
                CLEAR: begin
                    // Release the reset at the second edge after the accepted start
                    if (step == 7'd1) begin
                        state     <= COUNT;
                        step      <= '0;
                        int_reset <= 1'b0;
                    end else begin
                        step <= step + 7'd1;
                    end
                end
                COUNT: begin
                    // Add the decision taken at the previous falling edge
                    first  <= first_next;
                    second <= second_next;
                    step   <= step + 7'd1;
                    if (step == 7'(DECISIONS - 1)) begin
                        state <= IDLE;
                        dout  <= (second_next > FULL) ? FULL[12:0] : second_next[12:0];
                        done  <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
