`timescale 1ns / 1ps

module clock_model (
    input  logic clks,
    input  logic eoc,
    output logic compclk,
    output logic ready,
    output logic strobe
);

    // delays in ns of the clock generator at fast (clockgen bench), where the hold leakage of the
    // samplers makes the time from the sampling edge count; at tt and slow the leakage is 60 times
    // smaller or less, and the delays move no code, since the settling residue is the DAC's
    localparam real FIRST = 3.7;
    localparam real DECIDE = 1.8;
    localparam real WIDTH = 1.2;
    localparam real SETTLE = 16.4;
    localparam real LEAD = 0.5;

    initial begin
        compclk = 1'b0;
        ready = 1'b0;
        strobe = 1'b0;
    end

    always @(negedge clks) begin
        #(FIRST - LEAD);
        while (!eoc && !clks) begin
            strobe = 1'b1;
            #(LEAD);
            strobe = 1'b0;
            compclk = 1'b1;
            #(DECIDE);
            ready = 1'b1;
            #(WIDTH);
            ready = 1'b0;
            compclk = 1'b0;
            #(SETTLE - WIDTH - LEAD);
        end
    end

endmodule
