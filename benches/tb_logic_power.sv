`timescale 1ns/1ps

module tb_logic_power;

    logic       clks = 1'b0;
    logic       reset = 1'b0;
    logic       ready = 1'b0;
    logic       decision;
    logic [8:0] cm;
    logic [8:0] dir;
    logic [9:0] code;
    logic       eoc;

    sar_logic dut (.*);

    localparam integer conversions = 40;

    integer failures = 0;
    string  vcd_file;

    real held_lsb = 0.0;
    logic compclk = 1'b0;

    ideal_loop loop (.input_lsb(held_lsb), .cm(cm), .dir(dir), .compclk(compclk), .decision(decision));

    // one conversion every 1 us, ten ready edges 25 ns apart
    task automatic convert(input real input_lsb);
        integer edges;
        edges = 0;
        clks = 1'b1;
        #250;
        held_lsb = input_lsb;
        clks = 1'b0;
        #1;
        while (!eoc && edges < 12) begin
            compclk = 1'b1;
            #3;
            compclk = 1'b0;
            ready = 1'b1;
            edges = edges + 1;
            #2;
            ready = 1'b0;
            #20;
        end
        if (edges != 10) failures = failures + 1;
        #(750 - 1 - edges * 25);
    endtask

    initial begin
        integer target;

        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "logic_power.vcd";

        #5;
        clks = 1'b1;
        reset = 1'b1;
        #5;
        reset = 1'b0;
        #490;
        clks = 1'b0;
        #499;

        // The record opens 1 ns before the first rising clks and ends with the simulation after the
        // last conversion, so it holds 40 whole conversions. $dumpoff is avoided because it writes every signal as
        // unknown, which the activity count would take as transitions.
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #1;

        // codes spread over the range by a stride prime to 1024
        for (int k = 0; k < conversions; k++) begin
            target = (37 + k * 419) % 1024;
            convert(target - 511.5);
            if (code !== target[9:0] || eoc !== 1'b1) begin
                failures = failures + 1;
                $display("conversion %0d: code %0d, expected %0d, eoc %b", k, code, target, eoc);
            end
        end

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
