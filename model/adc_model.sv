`timescale 1ns / 1ps

// The converter: two samplers, the DAC of both sides, the comparator and the clock
// around the conversion control of rtl/sar_logic.sv.
module adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clks,
    input  logic       reset,
    output logic [9:0] code,
    output logic       eoc
);

    real held_p, held_n, input_p, input_n, top_p, top_n;
    logic compclk, ready, decision;
    logic [8:0] cm, dir;

    sampler_model sampler_p (.vin(vinp), .clks(clks), .held(held_p), .sampled_input(input_p));
    sampler_model sampler_n (.vin(vinn), .clks(clks), .held(held_n), .sampled_input(input_n));

    dac_model dac (
        .held_p(held_p), .held_n(held_n), .input_p(input_p), .input_n(input_n),
        .cm(cm), .dir(dir), .top_p(top_p), .top_n(top_n)
    );

    comparator_model comparator (.inp(top_p), .inn(top_n), .clk(compclk), .decision(decision));

    clock_model clock (.clks(clks), .eoc(eoc), .compclk(compclk), .ready(ready));

    sar_logic control (
        .clks(clks), .reset(reset), .ready(ready), .decision(decision),
        .cm(cm), .dir(dir), .code(code), .eoc(eoc)
    );

endmodule
