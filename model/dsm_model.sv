// Delta-sigma modulator, real-number model
`timescale 1ns / 1ps

module dsm_model (
    input  logic       clk,
    input  real        vin,
    input  logic       cal,
    input  logic [5:0] trim,
    output logic       bs
);

    // Loop coefficients and full scale
    real fullscale_v = 0.8;
    real b1 = 0.25;
    real a2 = 0.5;
    real c2 = 0.25;

    // Resonator: g * v2, held as phase 1 starts, is subtracted at the first integrator
    real resonator_g = 0.0;

    // First integrator: effective gain at two differential output levels
    real int1_gain_low_db = 200.0;
    real int1_level_low_v = 0.32;
    real int1_gain_high_db = 200.0;
    real int1_level_high_v = 0.64;
    real int1_swing_v = 0.7;
    real int1_settle_error = 0.0;

    // Second integrator
    real int2_gain_db = 200.0;
    real int2_swing_v = 0.8;
    real int2_settle_error = 0.0;

    // Offset and trim: offset_v is the input-referred offset at code 31.5
    real offset_v = 0.0;
    real trim_lsb_v = 0.381e-3;
    real trim_msb_dnl_lsb = 0.0;
    real comparator_offset_v = 0.0;

    // Noise, input-referred and estimated: white per clock, flicker as K/f
    real noise_white_v = 0.0;
    real flicker_k_v2 = 0.0;
    real noise_scale = 1.0;
    real seed = 1.0;

    // Start-up and timing
    real dead_clocks = 0.0;
    real v1_start_v = 0.0;
    real v2_start_v = 0.0;
    real bit_delay_ns = 20.0;
    real clock_hz = 1.024e6;

    // Flicker sections, one pole every half decade from 1 Hz
    localparam int SECTIONS = 11;
    real flicker_pole[SECTIONS];
    real flicker_gain[SECTIONS];
    real flicker_state[SECTIONS];

    real v1;
    real v2;
    integer clocks = 0;
    integer noise_seed;

    // Set one parameter by name
    // An if chain rather than a case, because Icarus compares strings in a case as bit vectors.
    task automatic set_parameter(input string name, input real value);
        if (name == "fullscale_v") fullscale_v = value;
        else if (name == "b1") b1 = value;
        else if (name == "a2") a2 = value;
        else if (name == "c2") c2 = value;
        else if (name == "resonator_g") resonator_g = value;
        else if (name == "int1_gain_low_db") int1_gain_low_db = value;
        else if (name == "int1_level_low_v") int1_level_low_v = value;
        else if (name == "int1_gain_high_db") int1_gain_high_db = value;
        else if (name == "int1_level_high_v") int1_level_high_v = value;
        else if (name == "int1_swing_v") int1_swing_v = value;
        else if (name == "int1_settle_error") int1_settle_error = value;
        else if (name == "int2_gain_db") int2_gain_db = value;
        else if (name == "int2_swing_v") int2_swing_v = value;
        else if (name == "int2_settle_error") int2_settle_error = value;
        else if (name == "offset_v") offset_v = value;
        else if (name == "trim_lsb_v") trim_lsb_v = value;
        else if (name == "trim_msb_dnl_lsb") trim_msb_dnl_lsb = value;
        else if (name == "comparator_offset_v") comparator_offset_v = value;
        else if (name == "noise_white_v") noise_white_v = value;
        else if (name == "flicker_k_v2") flicker_k_v2 = value;
        else if (name == "noise_scale") noise_scale = value;
        else if (name == "seed") seed = value;
        else if (name == "dead_clocks") dead_clocks = value;
        else if (name == "v1_start_v") v1_start_v = value;
        else if (name == "v2_start_v") v2_start_v = value;
        else if (name == "bit_delay_ns") bit_delay_ns = value;
        else if (name == "clock_hz") clock_hz = value;
        else $fatal(1, "dsm_model: unknown parameter %0s", name);
    endtask

    // Read the parameter file, then any plusarg overrides
    string names[$] = '{"fullscale_v", "b1", "a2", "c2", "resonator_g", "int1_gain_low_db", "int1_level_low_v",
                        "int1_gain_high_db", "int1_level_high_v", "int1_swing_v", "int1_settle_error",
                        "int2_gain_db", "int2_swing_v", "int2_settle_error", "offset_v", "trim_lsb_v",
                        "trim_msb_dnl_lsb", "comparator_offset_v", "noise_white_v", "flicker_k_v2",
                        "noise_scale", "seed", "dead_clocks", "v1_start_v", "v2_start_v",
                        "bit_delay_ns", "clock_hz"};

    task automatic read_parameters;
        string path;
        string line;
        string name;
        real value;
        integer file;
        integer number;
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "dsm_model: cannot read %0s", path);
            number = 0;
            while ($fgets(line, file) > 0) begin
                number++;
                if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
                if ($sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "dsm_model: %0s line %0d is not 'name value'", path, number);
                set_parameter(name, value);
            end
            $fclose(file);
        end
        foreach (names[index]) begin
            if ($value$plusargs({names[index], "=%f"}, value)) set_parameter(names[index], value);
        end
    endtask

    // Gain at a differential output level, with 1/A growing as the square of the level
    function automatic real int1_gain(input real level);
        real low;
        real high;
        real inverse;
        low = 10.0 ** (-int1_gain_low_db / 20.0);
        high = 10.0 ** (-int1_gain_high_db / 20.0);

        // Hold 1/A flat where the block runs read more gain at the higher level
        // Gains near 140 dB are below the block runs' resolution, and a law whose 1/A falls with
        // level has no physical cause.
        if (high < low) high = low;
        inverse = low + (high - low) * (level * level - int1_level_low_v * int1_level_low_v)
                  / (int1_level_high_v * int1_level_high_v - int1_level_low_v * int1_level_low_v);
        if (inverse < 1e-12) inverse = 1e-12;
        return 1.0 / inverse;
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // Offset at a trim code, the MSB step carrying its DNL
    function automatic real trim_offset(input logic [5:0] code);
        real steps;
        steps = code - 31.5;
        if (code[5]) steps = steps + trim_msb_dnl_lsb / 2.0;
        else steps = steps - trim_msb_dnl_lsb / 2.0;
        return offset_v - trim_lsb_v * steps;
    endfunction

    function automatic real gaussian;
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Input-referred noise of one clock
    function automatic real noise_sample;
        real sum;
        sum = noise_white_v * gaussian();
        for (int section = 0; section < SECTIONS; section++) begin
            flicker_state[section] = flicker_pole[section] * flicker_state[section]
                                     + flicker_gain[section] * gaussian();
            sum = sum + flicker_state[section];
        end
        return noise_scale * sum;
    endfunction

    initial begin
        real pole_hz;
        read_parameters();
        noise_seed = $rtoi(seed);

        // Flicker as first-order sections, each K c / f_i at low frequency, c = 2 ln(r) / pi
        for (int section = 0; section < SECTIONS; section++) begin
            pole_hz = 10.0 ** (section / 2.0);
            flicker_pole[section] = $exp(-2.0 * 3.14159265358979 * pole_hz / clock_hz);
            flicker_gain[section] = 3.14159265358979 * $sqrt(2.0 * (2.0 * $ln(10.0 ** 0.5) / 3.14159265358979)
                                    * flicker_k_v2 * pole_hz / clock_hz);
            flicker_state[section] = 0.0;
        end

        v1 = v1_start_v;
        v2 = v2_start_v;
        bs = 1'b0;
        $display("dsm_model: int1 gain %.1f dB at %.3f V, %.1f dB at %.3f V; int2 gain %.1f dB; resonator g %.4e",
                 int1_gain_low_db, int1_level_low_v, int1_gain_high_db, int1_level_high_v, int2_gain_db,
                 resonator_g);
        $display("dsm_model: offset %.4f mV at mid-code, trim LSB %.4f mV; noise %.3f uV white, K %.3e V2 (estimated), scale %.2f",
                 offset_v * 1e3, trim_lsb_v * 1e3, noise_white_v * 1e6, flicker_k_v2, noise_scale);
    end

    // One conversion a clock
    // The comparator decides on v2 as phase 1 starts, and both integrators take their charge in
    // phase 2 with the DAC set by that bit. The second integrator samples v1 before it moves, and
    // the resonator branch delivers the v2 on which the comparator decided.
    always @(posedge clk) begin
        real decision;
        real input_v;
        real charge1;
        real gain1;
        real gain2;
        real next1;
        real next2;

        if (clocks < dead_clocks) begin
            bs <= #(bit_delay_ns) clocks[0];
        end else begin
            decision = (v2 + comparator_offset_v >= 0.0) ? 1.0 : -1.0;
            bs <= #(bit_delay_ns) (decision > 0.0);

            input_v = (cal ? 0.0 : vin) + trim_offset(trim) + noise_sample();

            // First integrator, charge conserved at the summing node with gain A(v)
            charge1 = (1.0 - int1_settle_error)
                      * (b1 * (input_v - fullscale_v * decision) - resonator_g * v2);
            gain1 = int1_gain(v1);
            next1 = (v1 * (1.0 + 1.0 / gain1) + charge1) / (1.0 + (1.0 + b1 + resonator_g) / gain1);
            gain1 = int1_gain(next1);
            next1 = (v1 * (1.0 + 1.0 / int1_gain(v1)) + charge1)
                    / (1.0 + (1.0 + b1 + resonator_g) / gain1);

            // Second integrator
            gain2 = 10.0 ** (int2_gain_db / 20.0);
            next2 = (v2 * (1.0 + 1.0 / gain2)
                     + (1.0 - int2_settle_error) * (a2 * v1 - c2 * fullscale_v * decision))
                    / (1.0 + (1.0 + a2 + c2) / gain2);

            v1 = clip(next1, int1_swing_v);
            v2 = clip(next2, int2_swing_v);
        end
        clocks = clocks + 1;
    end

endmodule
