//------------------------------------------------------------------------------
// wake_seq_cosim.sv  d_cosim wrapper with one vector each way
//------------------------------------------------------------------------------

`timescale 1us / 1ns

// ngspice maps the first node of a bracketed list onto the highest bit:
// [clk rst_n en_req] gives inputs[2] = clk, [en init ready] takes en from outputs[2].
module wake_seq_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

    wake_seq sequencer (
        .clk   (inputs[2]),
        .rst_n (inputs[1]),
        .en_req(inputs[0]),
        .en    (outputs[2]),
        .init  (outputs[1]),
        .ready (outputs[0])
    );

endmodule
