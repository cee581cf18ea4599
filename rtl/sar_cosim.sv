`timescale 1ns / 1ps

// vlnggen reorders the ports of the top module, so the logic is wrapped with
// one input vector and one output vector
module sar_cosim (
    input  logic [3:0]  inputs,
    output logic [28:0] outputs
);

    logic [8:0] cm;
    logic [8:0] dir;
    logic [9:0] code;
    logic       eoc;

    sar_logic logic_core (
        .clks     (inputs[3]),
        .reset    (inputs[2]),
        .ready    (inputs[1]),
        .decision (inputs[0]),
        .cm       (cm),
        .dir      (dir),
        .code     (code),
        .eoc      (eoc)
    );

    assign outputs = {cm, dir, code, eoc};

endmodule
