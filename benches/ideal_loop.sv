`timescale 1ns/1ps

// The model's DAC and comparator in LSB, with binary steps and no offset, noise or
// settling error, for the testbenches of the conversion control. C(k) moves each top
// plate by 2^k / 2 LSB and CL the P side alone by 1 LSB. The sampled input sits at vcm,
// so the tracked elements' return adds nothing.
module ideal_loop (
    input  real        input_lsb,
    input  logic [8:0] cm,
    input  logic [8:0] dir,
    input  logic       compclk,
    output logic       decision
);

    real held_p, held_n, top_p, top_n;
    real centre = 0.5;

    assign held_p = input_lsb / 2;
    assign held_n = -input_lsb / 2;

    dac_model dac (
        .held_p(held_p), .held_n(held_n), .input_p(centre), .input_n(centre),
        .cm(cm), .dir(dir), .top_p(top_p), .top_n(top_n)
    );

    comparator_model comparator (.inp(top_p), .inn(top_n), .clk(compclk), .decision(decision));

    initial begin
        dac.vref = 1.0;
        dac.vcm = centre;
        dac.settling_error = 1'b0;
        for (int element = 0; element < 9; element++) begin
            dac.p_up[element] = element == 8 ? 1.0 : 2.0 ** element;
            dac.n_up[element] = element == 8 ? 0.0 : -(2.0 ** element);
            dac.p_down[element] = -dac.p_up[element];
            dac.n_down[element] = -dac.n_up[element];
            dac.residue_p[element] = 0.0;
            dac.residue_n[element] = 0.0;
        end
    end

endmodule
