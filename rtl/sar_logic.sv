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

    // The clock generator runs on while reset is held, so a release can fall inside a ready pulse,
    // where a routed mark, which is a latch, would open at once and its flop in simulation would
    // not. armed keeps the steps cleared until the next falling clks, so a conversion in which reset
    // ends gives no eoc, and a release inside the track, as at power-up, leaves that conversion whole.
    logic armed;

    always_ff @(negedge clks or posedge reset) begin
        if (reset) begin
            armed <= 1'b0;
        end else begin
            armed <= 1'b1;
        end
    end

    // synthesis matches each asynchronous clear to exactly one event, so the sources are merged
    logic clear;
    assign clear = clks | reset | ~armed;

    // taken[k] is set by ready edge k+1, and due[k] marks the step that the next edge takes
    logic [9:0] taken;
    logic [9:0] due;
    logic [9:0] step_clock;
    logic [9:1] bits;

    assign due = {taken[8:0], 1'b1} & ~taken;

    // A step's clock passes exactly one ready edge per conversion, so its registers switch only
    // when they take a new state. Steps 1 to 4 and 5 to 9 hang on a group gate each, so on each edge
    // only the group gates and the step gates of the group that holds the due step see ready. Step 0
    // switches the MSB pair, the heaviest load, so its gate sits on ready itself.
    logic [1:0] group_clock;
    logic [9:0] step_source;

    sar_clock_gate first_group (.clock(ready), .enable(|due[4:1]), .gated(group_clock[0]));
    sar_clock_gate second_group (.clock(ready), .enable(|due[9:5]), .gated(group_clock[1]));

    assign step_source = {{5{group_clock[1]}}, {4{group_clock[0]}}, ready};

    for (genvar k = 0; k < 10; k++) begin : step
        sar_clock_gate gate (.clock(step_source[k]), .enable(due[k]), .gated(step_clock[k]));

        sar_mark mark (.gate(step_clock[k]), .clear(clear), .taken(taken[k]));
    end

    // One flop per decision feeds both its code bit and its dir bit, so the two never disagree, and
    // the tenth decision has no dir and goes straight to the output. A driver ignores dir while its
    // cm is high, so the decisions are cleared by reset alone and hold the last conversion through
    // the track.
    for (genvar k = 0; k < 9; k++) begin : decided
        logic state;

        always_ff @(posedge step_clock[k] or posedge reset) begin
            if (reset) begin
                state <= 1'b0;
            end else begin
                state <= decision;
            end
        end

        assign bits[9-k] = state;
    end

    // pair C(8-k) leaves vcm after ready edge k, the P side CL after edge 9
    assign cm  = ~{taken[8], taken[0], taken[1], taken[2], taken[3],
                   taken[4], taken[5], taken[6], taken[7]};
    assign dir = {bits[1], bits[9:2]};

    // the output register loads on the tenth rising ready and eoc follows on its
    // falling edge, so code is settled for the whole high time of ready before eoc rises
    logic [9:0] result;
    assign result = {bits[9:1], decision};

    // Each half of the output register has a gate of its own, so that no gated clock drives more than
    // the Liberty's fanout of eight and none needs a buffer after its gate. These gates sit on ready
    // itself, because code has only the high time of ready to settle.
    for (genvar half = 0; half < 2; half++) begin : output_half
        logic       output_clock;
        logic [4:0] state;

        sar_clock_gate gate (.clock(ready), .enable(due[9]), .gated(output_clock));

        always_ff @(posedge output_clock or posedge reset) begin
            if (reset) begin
                state <= '0;
            end else begin
                state <= result[5*half +: 5];
            end
        end

        assign code[5*half +: 5] = state;
    end

    always_ff @(negedge step_clock[9] or posedge clear) begin
        if (clear) begin
            eoc <= 1'b0;
        end else begin
            eoc <= taken[9];
        end
    end

endmodule

// the kit's latch clock gate in the routed netlist, its function in simulation
module sar_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    logic open;

    always_latch begin
        if (!clock) begin
            open = enable;
        end
    end

    assign gated = clock & open;
`endif

endmodule

// Set by the first pulse of its gate and held until cleared. The routed netlist uses the kit's latch
// with its data tied high, at about half the energy of a flop for the same state. Simulation uses the
// equivalent flop, because Verilator reports the latch inside the loop through the clock gates as
// circular logic.
module sar_mark (
    input  logic gate,
    input  logic clear,
    output logic taken
);

`ifdef SYNTHESIS
    sg13g2_dlhrq_1 latch (.D(1'b1), .GATE(gate), .RESET_B(!clear), .Q(taken));
`else
    always_ff @(posedge gate or posedge clear) begin
        if (clear) begin
            taken <= 1'b0;
        end else begin
            taken <= 1'b1;
        end
    end
`endif

endmodule
