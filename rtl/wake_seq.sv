//------------------------------------------------------------------------------
// wake_seq.sv  wake-up sequencer of the buffer
//------------------------------------------------------------------------------

`timescale 1us / 1ns

// init covers the bias start-up at ss_cold with 49 us to spare, and the loop then
// settles from mid-rail to 1 % of a 0.1 V input in 133 of the 153 us before ready.
module wake_seq #(
    parameter int N_INIT   = 4,
    parameter int N_SETTLE = 5,

    // At the slowest crossing the EEG loop (time constant 0.31 to 0.33 ms) needs up to
    // 1.79 ms to come within 1 % after the largest step, which 59 cycles of 30.52 us
    // cover. Both counts take 70 (2.14 ms), one time constant more for a step from
    // mid-rail and for mismatch.
    parameter int N_MODE   = 70,   // ready at most 3 + 70 cycles (2.23 ms) after eeg_req
    parameter int N_EEG    = 70    // ready 4 + 70 cycles (2.26 ms) after en rises
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,
    input  logic eeg_req,
    output logic en,
    output logic init,
    output logic ready,
    output logic eeg,
    output logic eeg_b
);

    localparam int WAKE_MAX    = (N_INIT > N_SETTLE) ? N_INIT : N_SETTLE;
    localparam int GAIN_MAX    = (N_MODE > N_EEG) ? N_MODE : N_EEG;
    localparam int COUNT_MAX   = (WAKE_MAX > GAIN_MAX) ? WAKE_MAX : GAIN_MAX;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    // state bits are the outputs {en, init, ready}
    typedef enum logic [2:0] {
        OFF    = 3'b000,
        RESET  = 3'b110,
        SETTLE = 3'b100,
        ON     = 3'b101
    } state_t;

    // synchronisers
    logic request_meta, request;
    logic gain_meta, gain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
            gain_meta    <= 1'b0;
            gain         <= 1'b0;
        end else begin
            request_meta <= en_req;
            request      <= request_meta;
            gain_meta    <= eeg_req;
            gain         <= gain_meta;
        end
    end

    // state, count and setting
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            eeg   <= 1'b0;
            eeg_b <= 1'b1;
        end else if (!request) begin
            state <= OFF;
            count <= '0;
            eeg   <= 1'b0;
            eeg_b <= 1'b1;
        end else begin
            eeg   <= gain;
            eeg_b <= !gain;

            case (state)
                OFF: begin
                    state <= RESET;
                    count <= COUNT_WIDTH'(N_INIT - 1);
                end

                // A change during init only switches the setting. Init runs its full
                // length, because the bias start-up needs it, and the count of the
                // setting then in force follows.
                RESET: begin
                    if (count == '0) begin
                        state <= SETTLE;
                        count <= gain ? COUNT_WIDTH'(N_EEG - 1)
                                      : COUNT_WIDTH'(N_SETTLE - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SETTLE, ON: begin
                    if (gain != eeg) begin
                        state <= SETTLE;
                        count <= gain ? COUNT_WIDTH'(N_MODE - 1)
                                      : COUNT_WIDTH'(N_SETTLE - 1);
                    end else if (state == SETTLE) begin
                        if (count == '0) state <= ON;
                        else             count <= count - 1'b1;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    assign en    = state[2];
    assign init  = state[1];
    assign ready = state[0];

endmodule
