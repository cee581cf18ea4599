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
    logic [9:0] bits;

    always_ff @(posedge ready or posedge clks or posedge reset) begin
        if (clks || reset) begin
            taken <= '0;
        end else begin
            taken <= {taken[8:0], 1'b1};
        end
    end

    // one flop per decision feeds both code and dir, so the two never disagree
    always_ff @(posedge ready or posedge clks or posedge reset) begin
        if (clks || reset) begin
            bits <= '0;
        end else begin
            for (int k = 0; k < 10; k++) begin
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

    // eoc and the output register move on the falling edge of the tenth ready,
    // so code is stable for the whole high time of ready before eoc rises
    always_ff @(negedge ready or posedge clks or posedge reset) begin
        if (clks || reset) begin
            eoc <= 1'b0;
        end else begin
            eoc <= taken[9];
        end
    end

    always_ff @(negedge ready or posedge reset) begin
        if (reset) begin
            code <= '0;
        end else if (taken[9] && !eoc) begin
            code <= bits;
        end
    end

endmodule
