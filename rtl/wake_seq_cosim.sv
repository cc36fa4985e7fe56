//------------------------------------------------------------------------------
// wake_seq_cosim.sv  d_cosim wrapper with one vector each way
//------------------------------------------------------------------------------

`timescale 1us / 1ns

// ngspice maps the first node of a bracketed list onto the highest bit:
// [clk rst_n en_req eeg_req] gives inputs[3] = clk, and [en init ready eeg eeg_b]
// takes en from outputs[4].
module wake_seq_cosim (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);

    wake_seq sequencer (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .en_req (inputs[1]),
        .eeg_req(inputs[0]),
        .en     (outputs[4]),
        .init   (outputs[3]),
        .ready  (outputs[2]),
        .eeg    (outputs[1]),
        .eeg_b  (outputs[0])
    );

endmodule
