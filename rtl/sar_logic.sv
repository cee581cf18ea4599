`timescale 1ns / 1ps

module sar_logic (
    input  logic       clks,
    input  logic       reset,
    input  logic       ready,
    input  logic       decision,
    output logic [8:0] cm,
    output logic [8:0] dir,
    output logic [9:0] code,
    output logic       eoc
);

    // taken[k] is set by ready edge k+1
    logic [9:0] taken;
    logic [9:1] bits;

    // synthesis matches each asynchronous clear to exactly one event, so clks and reset are merged
    logic clear;
    assign clear = clks | reset;

    always_ff @(posedge ready or posedge clear) begin
        if (clear) begin
            taken <= '0;
        end else begin
            taken <= {taken[8:0], 1'b1};
        end
    end

    // one flop per decision feeds both its code bit and its dir bit, so the two
    // never disagree; the tenth decision has no dir and goes straight to the output
    always_ff @(posedge ready or posedge clear) begin
        if (clear) begin
            bits <= '0;
        end else begin
            for (int k = 0; k < 9; k++) begin
                if (!taken[k] && (k == 0 || taken[k-1])) begin
                    bits[9-k] <= decision;
                end
            end
        end
    end

    // pair C(8-k) leaves vcm after ready edge k, the P side CL after edge 9
    assign cm  = ~{taken[8], taken[0], taken[1], taken[2], taken[3],
                   taken[4], taken[5], taken[6], taken[7]};
    assign dir = {bits[1], bits[9:2]};

    // the output register loads on the tenth rising ready and eoc follows on its
    // falling edge, so code is settled for the whole high time of ready before eoc rises
    always_ff @(posedge ready or posedge reset) begin
        if (reset) begin
            code <= '0;
        end else if (taken[8] && !taken[9]) begin
            code <= {bits[9:1], decision};
        end
    end

    always_ff @(negedge ready or posedge clear) begin
        if (clear) begin
            eoc <= 1'b0;
        end else begin
            eoc <= taken[9];
        end
    end

endmodule
