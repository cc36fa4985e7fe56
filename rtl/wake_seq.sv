//------------------------------------------------------------------------------
// wake_seq.sv  wake-up sequencer of the buffer
//------------------------------------------------------------------------------

`timescale 1us / 1ns

// init covers the bias start-up at ss_cold with 49 us to spare, and the loop then
// settles from mid-rail to 1 % of a 0.1 V input in 133 of the 153 us before ready.
module wake_seq #(
    parameter int N_INIT   = 4,
    parameter int N_SETTLE = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,
    output logic en,
    output logic init,
    output logic ready
);

    localparam int COUNT_MAX   = (N_INIT > N_SETTLE) ? N_INIT : N_SETTLE;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    typedef enum logic [1:0] {
        OFF    = 2'b00,
        RESET  = 2'b01,
        SETTLE = 2'b11,
        ON     = 2'b10
    } state_t;

    // synchroniser
    logic request_meta, request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
        end else begin
            request_meta <= en_req;
            request      <= request_meta;
        end
    end

    // state and count
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
        end else if (!request) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: begin
                    state <= RESET;
                    count <= COUNT_WIDTH'(N_INIT - 1);
                end
                RESET: begin
                    if (count == '0) begin
                        state <= SETTLE;
                        count <= COUNT_WIDTH'(N_SETTLE - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                SETTLE: begin
                    if (count == '0) state <= ON;
                    else             count <= count - 1'b1;
                end
                ON: ;
                default: state <= OFF;
            endcase
        end
    end

    // outputs straight from the state register
    assign en    = (state != OFF);
    assign init  = (state == RESET);
    assign ready = (state == ON);

endmodule
