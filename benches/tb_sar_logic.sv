`timescale 1ns/1ps

module tb_sar_logic;

    logic       clks = 1'b0;
    logic       reset = 1'b0;
    logic       ready = 1'b0;
    logic       decision;
    logic [8:0] cm;
    logic [8:0] dir;
    logic [9:0] code;
    logic       eoc;

    sar_logic dut (.*);

    integer failures = 0;
    integer reset_unknowns = 0;
    integer ready_edges;
    logic [9:0] code_at_eoc;

    always @(posedge eoc) code_at_eoc = code;

    real held_lsb = 0.0;
    logic compclk = 1'b0;

    ideal_loop loop (.input_lsb(held_lsb), .cm(cm), .dir(dir), .compclk(compclk), .decision(decision));

    // independent binary search over the ideal transfer
    function automatic integer expected_code(input real input_lsb);
        integer low, high, middle;
        low = 0;
        high = 1023;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (input_lsb >= middle - 512) low = middle;
            else high = middle - 1;
        end
        return low;
    endfunction

    task automatic check_reset;
        if ($isunknown({cm, dir, code, eoc})) begin
            reset_unknowns = reset_unknowns + 1;
            $display("unknown output after reset: cm %b, dir %b, code %b, eoc %b", cm, dir, code, eoc);
        end
        if (cm !== 9'h1ff || eoc !== 1'b0) begin
            failures = failures + 1;
            $display("reset state wrong: cm %b, eoc %b", cm, eoc);
        end
    endtask

    task automatic convert(input real input_lsb, output integer edges);
        edges = 0;
        clks = 1'b1;
        #250;
        if (cm !== 9'h1ff || eoc !== 1'b0) begin
            failures = failures + 1;
            $display("track state wrong before %f: cm %b, eoc %b", input_lsb, cm, eoc);
        end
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
        #(750 - 1 - edges * 25);
    endtask

    initial begin
        integer expected;
        real input_lsb;

        #5;
        clks = 1'b1;
        reset = 1'b1;
        #5;
        check_reset;
        reset = 1'b0;
        #10;
        check_reset;

        for (int target = 0; target < 1024; target++) begin
            input_lsb = target - 511.5;
            convert(input_lsb, ready_edges);
            expected = expected_code(input_lsb);
            if (ready_edges != 10 || code !== expected[9:0] || code_at_eoc !== expected[9:0]
                || eoc !== 1'b1) begin
                failures = failures + 1;
                if (failures < 10)
                    $display("input %f LSB: code %0d (%0d at eoc), expected %0d, ready edges %0d, eoc %b",
                             input_lsb, code, code_at_eoc, expected, ready_edges, eoc);
            end
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
