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
    integer ready_edges = 0;
    logic [9:0] code_at_eoc;

    always @(posedge eoc) code_at_eoc = code;
    always @(posedge ready) ready_edges = ready_edges + 1;

    real held_lsb = 0.0;
    logic compclk = 1'b0;

    ideal_loop loop (.input_lsb(held_lsb), .cm(cm), .dir(dir), .compclk(compclk), .decision(decision));

    // clock generator
    // From 1 ns after the falling clks it compares every 25 ns while eoc is low, as the clock
    // generator does, so it also runs on through a conversion whose eoc a reset has held low.
    localparam real SLOT = 25.0;
    localparam real FIRST = 1.0;

    always @(negedge clks) begin
        #(FIRST);
        for (int slot = 0; slot < 29 && !clks; slot++) begin
            if (!eoc) begin
                compclk = 1'b1;
                #3;
                compclk = 1'b0;
                ready = 1'b1;
                #2;
                ready = 1'b0;
                #(SLOT - 5);
            end else begin
                #(SLOT);
            end
        end
    end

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

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20) $display("%0t ps: %0s", $time, message);
    endtask

    // Icarus can take $isunknown of a concatenation as true with every bit known, so the
    // reduction is compared with x instead
    task automatic check_known(input string moment);
        if ((^{cm, dir, code, eoc}) === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("unknown output %0s: cm %b, dir %b, code %b, eoc %b", moment, cm, dir, code, eoc);
        end
    endtask

    task automatic check_cleared(input string moment);
        check_known(moment);
        if (cm !== 9'h1ff || code !== 10'd0 || eoc !== 1'b0)
            fail($sformatf("not cleared %0s: cm %b, code %0d, eoc %b", moment, cm, code, eoc));
    endtask

    // a conversion hit by reset: from the reset to the rising clks no eoc, every cm high and code 0
    logic hit = 1'b0;

    always @(posedge eoc)
        if (hit) fail("eoc in a conversion hit by reset");

    always @(cm, code)
        if (hit && (cm !== 9'h1ff || code !== 10'd0))
            fail($sformatf("conversion hit by reset moved: cm %b, code %0d", cm, code));

    always @(cm, dir, code, eoc)
        if (hit) check_known("in a conversion hit by reset");

    task automatic track(input real input_lsb);
        ready_edges = 0;
        clks = 1'b1;
        #250;
        if (cm !== 9'h1ff || eoc !== 1'b0)
            fail($sformatf("track state wrong before %f: cm %b, eoc %b", input_lsb, cm, eoc));
        held_lsb = input_lsb;
        clks = 1'b0;
    endtask

    task automatic check_conversion(input real input_lsb);
        integer expected;
        expected = expected_code(input_lsb);
        if (ready_edges != 10 || code !== expected[9:0] || code_at_eoc !== expected[9:0] || eoc !== 1'b1)
            fail($sformatf("input %f LSB: code %0d (%0d at eoc), expected %0d, ready edges %0d, eoc %b",
                           input_lsb, code, code_at_eoc, expected, ready_edges, eoc));
    endtask

    task automatic convert(input real input_lsb);
        track(input_lsb);
        #750;
        check_conversion(input_lsb);
    endtask

    task automatic clean_conversions(input integer first_code);
        real input_lsb;
        for (int k = 0; k < 3; k++) begin
            input_lsb = (first_code + 389 * k) % 1024 - 511.5;
            convert(input_lsb);
            check_known("in a clean conversion after reset");
        end
    endtask

    // reset released inside a conversion
    // The pulse sits at ready edge k, counted from that edge's rising compclk, which comes
    // 1 + 25 (k - 1) ns after the falling clks; ready is high from 3 to 5 ns after it.
    localparam int GAP = 0, OVER = 1, HIGH = 2;

    task automatic disturb(input real input_lsb, input integer edge_number, input integer way);
        real start, finish, elapsed;
        integer edges_before;
        case (way)
            GAP:     begin start = 10.0; finish = 15.0; edges_before = edge_number; end
            OVER:    begin start = 1.0;  finish = 10.0; edges_before = edge_number - 1; end
            default: begin start = 1.0;  finish = 4.0;  edges_before = edge_number - 1; end
        endcase
        track(input_lsb);
        elapsed = FIRST + SLOT * (edge_number - 1) + start;
        #(elapsed);

        if (ready_edges != edges_before || ready !== 1'b0)
            fail($sformatf("case %0d/%0d: reset came after %0d ready edges, ready %b", edge_number, way,
                           ready_edges, ready));
        reset = 1'b1;
        #0.5;
        check_cleared("under reset inside a conversion");
        hit = 1'b1;
        #(finish - start - 0.5);

        if (ready !== (way == HIGH) || ready_edges != edge_number)
            fail($sformatf("case %0d/%0d: reset ended after %0d ready edges, ready %b", edge_number, way,
                           ready_edges, ready));
        reset = 1'b0;
        #0.5;
        check_known("after reset inside a conversion");
        elapsed = elapsed + finish - start + 0.5;

        #(749 - elapsed);
        check_cleared("at the end of a conversion hit by reset");
        hit = 1'b0;
        #1;
    endtask

    // reset released inside a track, asserted in that track or in the conversion before it
    task automatic reset_in_track(input real input_lsb, input real start, input real finish);
        clks = 1'b1;
        #(start);
        reset = 1'b1;
        #0.5;
        check_cleared("under reset inside a track");
        #(finish - start - 0.5);
        reset = 1'b0;
        #0.5;
        check_known("after reset inside a track");
        #(250 - finish - 0.5);
        ready_edges = 0;
        held_lsb = input_lsb;
        clks = 1'b0;
        #750;
        check_conversion(input_lsb);
    endtask

    task automatic reset_into_track(input real input_lsb, input integer edge_number, input integer periods,
                                    input real finish);
        track(input_lsb);
        #(FIRST + SLOT * (edge_number - 1) + 10);
        reset = 1'b1;
        #0.5;
        check_cleared("under reset inside a conversion");
        hit = 1'b1;
        #(749 - FIRST - SLOT * (edge_number - 1) - 10.5);
        hit = 1'b0;
        #1;
        for (int period = 1; period < periods; period++) begin
            track(input_lsb);
            #0.5;
            check_cleared("under reset held through a conversion");
            hit = 1'b1;
            #748.5;
            hit = 1'b0;
            #1;
        end
        clks = 1'b1;
        #(finish);
        reset = 1'b0;
        #0.5;
        check_known("after reset inside a track");
        #(250 - finish - 0.5);
        ready_edges = 0;
        clks = 1'b0;
        #750;
        check_conversion(input_lsb);
    endtask

    // reset ended 2 ns after the falling clks, before the first ready
    task automatic reset_after_sample(input real input_lsb);
        clks = 1'b1;
        #200;
        reset = 1'b1;
        #50;
        held_lsb = input_lsb;
        clks = 1'b0;
        #0.5;
        check_cleared("under reset at the falling clks");
        hit = 1'b1;
        #1.5;
        reset = 1'b0;
        #747;
        check_cleared("at the end of a conversion hit by reset");
        hit = 1'b0;
        #1;
    endtask

    initial begin
        real input_lsb;

        // power-up: clks and reset rise from low, and reset ends inside the first track
        #5;
        clks = 1'b1;
        reset = 1'b1;
        #5;
        check_cleared("under reset at power-up");
        reset = 1'b0;
        #10;
        check_cleared("after reset at power-up");
        #230;

        for (int target = 0; target < 1024; target++) begin
            input_lsb = target - 511.5;
            convert(input_lsb);
        end

        for (int edge_number = 1; edge_number <= 10; edge_number++) begin
            for (int way = GAP; way <= HIGH; way++) begin
                input_lsb = (300 + 61 * edge_number + 211 * way) % 1024 - 511.5;
                disturb(input_lsb, edge_number, way);
                clean_conversions(17 + 97 * edge_number + 331 * way);
            end
        end

        reset_in_track(388.5, 50, 150);
        clean_conversions(5);
        reset_in_track(-200.5, 10, 248);
        clean_conversions(6);
        reset_into_track(100.5, 5, 1, 100);
        clean_conversions(7);
        reset_into_track(-450.5, 2, 2, 20);
        clean_conversions(8);
        reset_after_sample(250.5);
        clean_conversions(9);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
