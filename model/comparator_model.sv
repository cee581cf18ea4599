`timescale 1ns / 1ps

// Decides on the rising clock. The offset is the differential input at which the
// transistor comparator's decision flips. The noise is the input-referred estimate
// from .noise, since ngspice's devices are silent in a transient, drawn afresh for
// every decision from a seeded generator.
module comparator_model (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    output logic decision
);

    real offset = 0.0;
    real noise = 0.0;
    integer seed = 2;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    initial decision = 1'b0;

    always @(posedge clk) decision <= (inp - inn - offset + noise * gaussian()) > 0.0;

endmodule
