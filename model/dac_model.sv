`timescale 1ns / 1ps

module dac_model (
    input  real        held_p,
    input  real        held_n,
    input  real        input_p,
    input  real        input_n,
    input  logic [8:0] cm,
    input  logic [8:0] dir,
    output real        top_p,
    output real        top_n
);

    // element 8 is CL, 7 to 0 are C7 to C0
    localparam int ELEMENTS = 9;

    real p_up [0:ELEMENTS-1];
    real n_up [0:ELEMENTS-1];
    real p_down [0:ELEMENTS-1];
    real n_down [0:ELEMENTS-1];
    real residue_p [0:ELEMENTS-1];
    real residue_n [0:ELEMENTS-1];
    // elements whose bottom plates follow the input in track
    bit  tracked [0:ELEMENTS-1];
    real vref = 1.0;
    real vcm = 0.5;
    bit  settling_error = 1'b1;

    logic [8:0] previous_cm = '1;
    int latest = -1;
    // a 4-bit index steps the loop below faster in Icarus than an int
    logic [3:0] element;
    real sum_p, sum_n, return_p, return_n;

    always @(cm or dir or held_p or held_n or input_p or input_n) begin
        // a tracked element returns to vcm once the switches open, a move of (vcm - input)
        // on its bottom plate, scaled as its vref step is
        return_p = (vcm - input_p) / (vref - vcm);
        return_n = (vcm - input_n) / -vcm;
        sum_p = held_p;
        sum_n = held_n;

        // dir low moves the P side to vref and the N side to ground
        for (element = 0; element < ELEMENTS; element++) begin
            if (tracked[element]) begin
                sum_p = sum_p + p_up[element] * return_p;
                sum_n = sum_n + n_up[element] * return_n;
            end
            if (!cm[element]) begin
                if (previous_cm[element]) latest = element;
                if (dir[element]) begin
                    sum_p = sum_p + p_down[element];
                    sum_n = sum_n + n_down[element];
                end else begin
                    sum_p = sum_p + p_up[element];
                    sum_n = sum_n + n_up[element];
                end
            end
        end
        if (&cm) latest = -1;
        previous_cm = cm;

        // the element that moved last has not quite settled by the next comparison.
        // a move down on one side is the move up of the other side mirrored, since the
        // P side going to ground takes the same path as the N side in the up step
        if (settling_error && latest >= 0) begin
            sum_p = sum_p + (dir[latest] ? residue_n[latest] : residue_p[latest]);
            sum_n = sum_n + (dir[latest] ? residue_p[latest] : residue_n[latest]);
        end
        top_p = sum_p;
        top_n = sum_n;
    end

endmodule
