`timescale 1ns / 1ps

module tb_model;

    localparam real PERIOD = 1000.0;
    localparam real TRACK = 250.0;
    int updates = 10;
    localparam int WARMUP = 4;
    localparam real PI = 3.141592653589793;

    real vinp = 0.5, vinn = 0.5;
    real vcm = 0.5;
    logic clks = 1'b1;
    logic reset = 1'b0;
    logic [9:0] code;
    logic eoc;
    logic [9:0] latched;
    bit converted;

    // the clear needs an edge, or the first period runs on unknown registers
    initial #0.1 reset = 1'b1;

    adc_model adc (.vinp(vinp), .vinn(vinn), .clks(clks), .reset(reset), .code(code), .eoc(eoc));

    always @(posedge eoc) begin
        latched = code;
        converted = 1'b1;
    end

    // top-plate difference at each comparison, one conversion a line
    integer plate_file = 0;
    bit recording;

    always @(posedge adc.compclk)
        if (plate_file != 0 && recording) $fwrite(plate_file, " %.9e", adc.top_p - adc.top_n);

    // parameters of the block runs, one "name index value" line each
    task automatic load(input string path);
        integer file, index;
        real value;
        reg [8*32-1:0] name;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "parameter file %s missing", path);
        while ($fscanf(file, "%s %d %e\n", name, index, value) == 3) begin
            case (name)
                "vcm":            begin vcm = value; adc.dac.vcm = value; end
                "vref":           adc.dac.vref = value;
                "ron":            begin adc.sampler_p.ron[index] = value; adc.sampler_n.ron[index] = value; end
                "pedestal_p":     adc.sampler_p.pedestal[index] = value;
                "pedestal_n":     adc.sampler_n.pedestal[index] = value;
                "leakage":        begin adc.sampler_p.leakage[index] = value; adc.sampler_n.leakage[index] = value; end
                "rsource":        begin adc.sampler_p.rsource = value; adc.sampler_n.rsource = value; end
                "ctrack":         begin adc.sampler_p.ctrack = value; adc.sampler_n.ctrack = value; end
                "csample":        begin adc.sampler_p.csample = value; adc.sampler_n.csample = value; end
                "kelvin":         begin adc.sampler_p.kelvin = value; adc.sampler_n.kelvin = value; end
                "p_up":           adc.dac.p_up[index] = value;
                "n_up":           adc.dac.n_up[index] = value;
                "p_down":         adc.dac.p_down[index] = value;
                "n_down":         adc.dac.n_down[index] = value;
                "residue_p":      adc.dac.residue_p[index] = value;
                "residue_n":      adc.dac.residue_n[index] = value;
                "tracked":        adc.dac.tracked[index] = value != 0.0;
                "offset":         adc.comparator.offset = value;
                "noise":          adc.comparator.noise = value;
                "seed":           begin
                                      adc.sampler_p.seed = $rtoi(value);
                                      adc.sampler_n.seed = $rtoi(value) + 1;
                                      adc.comparator.seed = $rtoi(value) + 2;
                                  end
                "kt_c":           begin adc.sampler_p.noisy = value != 0.0; adc.sampler_n.noisy = value != 0.0; end
                "tracking":       begin
                                      adc.sampler_p.tracking_error = value != 0.0;
                                      adc.sampler_n.tracking_error = value != 0.0;
                                  end
                "pedestal":       begin
                                      adc.sampler_p.pedestal_error = value != 0.0;
                                      adc.sampler_n.pedestal_error = value != 0.0;
                                  end
                "settling":       adc.dac.settling_error = value != 0.0;
                "hold_leakage":   begin
                                      adc.sampler_p.leakage_error = value != 0.0;
                                      adc.sampler_n.leakage_error = value != 0.0;
                                  end
                default:          $fatal(1, "unknown parameter %0s", name);
            endcase
        end
        if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
        $fclose(file);
    endtask

    // stimulus
    localparam int SINE = 0, RAMP = 1, LEVELS = 2;
    int shape;
    integer samples = 4096, cycles = 2007;
    real amplitude = 0.9, low = -1.0, high = 1.0;
    real levels [0:63];
    integer level_count = 0;

    function automatic real differential(input real instant, input integer number);
        case (shape)
            SINE:     return amplitude * $sin(2.0 * PI * cycles * (instant - TRACK) / (samples * PERIOD) + 0.1);
            RAMP:     return low + (high - low) * instant / ((samples + WARMUP) * PERIOD);
            default:  return levels[number % level_count];
        endcase
    endfunction

    task automatic read_levels(input string path);
        integer file;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "level file %s missing", path);
        while ($fscanf(file, "%e\n", value) == 1) begin
            levels[level_count] = value;
            level_count = level_count + 1;
        end
        $fclose(file);
        if (level_count == 0) $fatal(1, "no levels in %s", path);
    endtask

    initial begin
        string path, record, stimulus, plates;
        integer output_file, total;
        real start, level;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "+parameters= missing");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "+record= missing");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "+stimulus= missing");
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("updates=%d", updates));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("low=%f", low));
        void'($value$plusargs("high=%f", high));
        load(path);
        if (stimulus == "sine") shape = SINE;
        else if (stimulus == "ramp") shape = RAMP;
        else if (stimulus == "levels") shape = LEVELS;
        else $fatal(1, "unknown stimulus %s", stimulus);
        if (shape == LEVELS) begin
            if (!$value$plusargs("levels=%s", path)) $fatal(1, "+levels= missing");
            read_levels(path);
            samples = level_count;
        end
        total = samples + WARMUP;

        // one code a line, then "end N", as lentriadc/records.py reads it
        output_file = $fopen(record, "w");
        if ($value$plusargs("plates=%s", plates)) begin
            plate_file = $fopen(plates, "w");
            if (plate_file == 0) $fatal(1, "cannot write %s", plates);
        end
        for (integer number = 0; number < total; number++) begin
            start = number * PERIOD;
            clks = 1'b1;
            converted = 1'b0;
            for (integer update = 0; update <= updates; update++) begin
                #(start + update * TRACK / updates - $realtime);
                level = differential($realtime, number - WARMUP);
                vinp = vcm + level / 2;
                vinn = vcm - level / 2;
            end
            reset = 1'b0;
            recording = number >= WARMUP;
            clks = 1'b0;
            #(start + PERIOD - $realtime);
            if (number >= WARMUP) begin
                if (converted) $fwrite(output_file, "%0d\n", latched);
                else $fwrite(output_file, "no eoc\n");
                if (plate_file != 0) $fwrite(plate_file, "\n");
            end
        end
        $fwrite(output_file, "end %0d\n", samples);
        $fclose(output_file);
        if (plate_file != 0) begin
            $fwrite(plate_file, "end %0d\n", samples);
            $fclose(plate_file);
        end
        $finish;
    end

endmodule
