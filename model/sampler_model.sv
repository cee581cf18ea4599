`timescale 1ns / 1ps

module sampler_model (
    input  real  vin,
    input  logic clks,
    output real  held,
    output real  sampled_input,
    output real  leak_rate
);

    localparam int LEVELS = 5;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int RON = 0, PEDESTAL = 1, LEAKAGE = 2;

    // from the block runs of the corner
    real ron [0:LEVELS-1];
    real pedestal [0:LEVELS-1];
    real leakage [0:LEVELS-1];
    real level_low = 0.0;
    real level_step = 0.25;
    real rsource = 50.0;
    real ctrack = 2.0e-12;
    real csample = 2.0e-12;
    real kelvin = 300.0;
    bit  noisy = 1'b1;
    bit  tracking_error = 1'b1;
    bit  pedestal_error = 1'b1;
    bit  leakage_error = 1'b1;
    integer seed = 1;

    real plate = 0.0;
    initial leak_rate = 0.0;
    real previous_input = 0.0;
    realtime previous_time = 0.0;

    // linear between the levels of the table of a quantity, flat beyond its ends
    function automatic real lookup(input int quantity, input real level);
        real position, share, below, above;
        int index;
        position = (level - level_low) / level_step;
        if (position < 0.0) position = 0.0;
        if (position > LEVELS - 1) position = LEVELS - 1;
        index = $rtoi(position);
        if (index > LEVELS - 2) index = LEVELS - 2;
        share = position - index;
        case (quantity)
            RON:       begin below = ron[index];      above = ron[index+1];      end
            PEDESTAL:  begin below = pedestal[index]; above = pedestal[index+1]; end
            default:   begin below = leakage[index];  above = leakage[index+1];  end
        endcase

        // the open switch leaks in subthreshold, exponentially in the input, so its table
        // is interpolated on a log scale wherever both neighbours are positive
        if (quantity == LEAKAGE && below > 0.0 && above > 0.0) return below * $pow(above / below, share);
        return below + share * (above - below);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // track: first-order response to a ramp from the last update. Each track starts from
    // the held plate at the rising clks, so the hold time before it counts for nothing,
    // and the plate is brought up to the falling clks even when the input has not moved
    function automatic void follow();
        real now, span, slope, tau;
        now = $realtime;
        span = now - previous_time;
        if (!tracking_error) begin
            plate = vin;
        end else if (span > 0.0) begin
            slope = (vin - previous_input) / span;
            tau = (rsource + lookup(RON, 0.5 * (vin + previous_input))) * ctrack * 1e9;
            plate = vin - slope * tau + (plate - previous_input + slope * tau) * $exp(-span / tau);
        end
        previous_input = vin;
        previous_time = now;
    endfunction

    always @(posedge clks) begin
        previous_input = vin;
        previous_time = $realtime;
    end

    always @(vin) if (clks) follow();

    // hold: pedestal of the switch, and the sampled kT/C noise
    always @(negedge clks) begin
        follow();
        sampled_input = vin;
        held = plate;
        if (pedestal_error) held = held + lookup(PEDESTAL, vin);
        if (noisy) held = held + gaussian() * $sqrt(BOLTZMANN * kelvin / csample);
        leak_rate = leakage_error ? lookup(LEAKAGE, vin) / csample * 1e-9 : 0.0;
    end

endmodule
