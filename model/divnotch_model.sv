// Divnotch real-number model

`timescale 1ns / 1ps

module divnotch_model #(
    parameter PARAMETERS = "divnotch_model.params"
) (
    input  logic [3:0] trim,

    // Wave amplitudes from and into 50 ohm, V
    input  real        in_low,
    input  real        in_stop,
    input  real        in_block,
    input  real        in_high,
    output real        out_low,
    output real        out_stop,
    output real        out_block,
    output real        out_high,

    // Band figures at the present code
    output real        gain_low_db,
    output real        gain_stop_db,
    output real        gain_block_db,
    output real        gain_high_db,
    output real        notch_db,
    output real        nf_low_db,
    output real        nf_high_db,

    // Added noise referred to the source EMF, V/sqrt(Hz)
    output real        noise_low,
    output real        noise_high,

    output logic       valid
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real T0 = 290.0;
    localparam real R_SOURCE = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam real F_BLOCK = 30e9;
    localparam int COUNT = 22;

    // Corner parameters, fitted by benches/model.py
    real temp_c, i0, i_step;
    real transimpedance_low, branch_re_low, branch_im_low, degeneration_low;
    real transimpedance_high, branch_re_high, branch_im_high, degeneration_high;
    real transimpedance_stop, degeneration_stop, transimpedance_block, degeneration_block;
    real notch_resistance, notch_inductance, notch_capacitance;
    real noise_first_low, noise_second_low, noise_first_high, noise_second_high;
    logic loaded = 1'b0;

    function automatic real nan();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // Effective transconductance of Q3 at the band frequency
    function automatic real g3(input real gm, input real degeneration);
        return gm / (1.0 + gm * degeneration);
    endfunction

    // Residual of the cancellation at Y: Q3 against the notch branch (k times its admittance)
    function automatic real residual(input real gm, input real degeneration, input real branch_re,
                                     input real branch_im);
        return $sqrt((g3(gm, degeneration) - branch_re) ** 2 + branch_im ** 2);
    endfunction

    // Admittance of the notch branch at Y: a series R, L and C, referred to Y through k
    function automatic real branch_conductance(input real frequency, input real resistance, input real inductance,
                                               input real capacitance);
        real x;
        x = 2.0 * PI * frequency * inductance - 1.0 / (2.0 * PI * frequency * capacitance);
        return resistance / (resistance ** 2 + x ** 2);
    endfunction

    function automatic real branch_susceptance(input real frequency, input real resistance, input real inductance,
                                               input real capacitance);
        real x;
        x = 2.0 * PI * frequency * inductance - 1.0 / (2.0 * PI * frequency * capacitance);
        return -x / (resistance ** 2 + x ** 2);
    endfunction

    // Read the parameter file
    initial begin : read_parameters
        int fd;
        string line, name;
        real value;
        int index;
        logic [COUNT-1:0] seen;

        fd = $fopen(PARAMETERS, "r");
        if (fd == 0) $fatal(1, "divnotch_model: cannot open %s", PARAMETERS);
        seen = '0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "divnotch_model: cannot read '%s' in %s", line, PARAMETERS);
            if (name == "temp_c") begin temp_c = value; index = 0; end
            else if (name == "i0") begin i0 = value; index = 1; end
            else if (name == "i_step") begin i_step = value; index = 2; end
            else if (name == "transimpedance_low") begin transimpedance_low = value; index = 3; end
            else if (name == "branch_re_low") begin branch_re_low = value; index = 4; end
            else if (name == "branch_im_low") begin branch_im_low = value; index = 5; end
            else if (name == "degeneration_low") begin degeneration_low = value; index = 6; end
            else if (name == "transimpedance_high") begin transimpedance_high = value; index = 7; end
            else if (name == "branch_re_high") begin branch_re_high = value; index = 8; end
            else if (name == "branch_im_high") begin branch_im_high = value; index = 9; end
            else if (name == "degeneration_high") begin degeneration_high = value; index = 10; end
            else if (name == "transimpedance_stop") begin transimpedance_stop = value; index = 11; end
            else if (name == "degeneration_stop") begin degeneration_stop = value; index = 12; end
            else if (name == "transimpedance_block") begin transimpedance_block = value; index = 13; end
            else if (name == "degeneration_block") begin degeneration_block = value; index = 14; end
            else if (name == "notch_resistance") begin notch_resistance = value; index = 15; end
            else if (name == "notch_inductance") begin notch_inductance = value; index = 16; end
            else if (name == "notch_capacitance") begin notch_capacitance = value; index = 17; end
            else if (name == "noise_first_low") begin noise_first_low = value; index = 18; end
            else if (name == "noise_second_low") begin noise_second_low = value; index = 19; end
            else if (name == "noise_first_high") begin noise_first_high = value; index = 20; end
            else if (name == "noise_second_high") begin noise_second_high = value; index = 21; end
            else $fatal(1, "divnotch_model: unknown parameter %s in %s", name, PARAMETERS);
            if (seen[index]) $fatal(1, "divnotch_model: %s appears twice in %s", name, PARAMETERS);
            seen[index] = 1'b1;
        end
        $fclose(fd);
        if (!(&seen)) $fatal(1, "divnotch_model: %s lacks %0d of the %0d parameters", PARAMETERS, $countones(~seen), COUNT);
        if (!(notch_inductance > 0.0 && notch_capacitance > 0.0))
            $fatal(1, "divnotch_model: the notch branch in %s needs a positive inductance and capacitance", PARAMETERS);
        loaded = 1'b1;
    end

    always @* begin : bands
        real vt, current, gm, resonance, gain_low, gain_stop, gain_block, gain_high, factor_low, factor_high, floor;

        if (!loaded || $isunknown(trim)) begin
            valid = 1'b0;
            gain_low_db = nan();
            gain_stop_db = nan();
            gain_block_db = nan();
            gain_high_db = nan();
            notch_db = nan();
            nf_low_db = nan();
            nf_high_db = nan();
            noise_low = nan();
            noise_high = nan();
            out_low = nan();
            out_stop = nan();
            out_block = nan();
            out_high = nan();
        end else begin
            valid = 1'b1;

            // Stage-2 current from the code, then gm3
            current = i0 + trim * i_step;
            vt = BOLTZMANN * (temp_c + 273.15) / CHARGE;
            gm = current / vt;

            // Passband gains from the residual at Y and the load
            gain_low = transimpedance_low * residual(gm, degeneration_low, branch_re_low, branch_im_low);
            gain_high = transimpedance_high * residual(gm, degeneration_high, branch_re_high, branch_im_high);

            // Notch bottom at the branch's resonance, and the blocker, through the same branch
            resonance = 1.0 / (2.0 * PI * $sqrt(notch_inductance * notch_capacitance));
            gain_stop = transimpedance_stop * residual(gm, degeneration_stop,
                branch_conductance(resonance, notch_resistance, notch_inductance, notch_capacitance),
                branch_susceptance(resonance, notch_resistance, notch_inductance, notch_capacitance));
            gain_block = transimpedance_block * residual(gm, degeneration_block,
                branch_conductance(F_BLOCK, notch_resistance, notch_inductance, notch_capacitance),
                branch_susceptance(F_BLOCK, notch_resistance, notch_inductance, notch_capacitance));

            gain_low_db = db20(gain_low);
            gain_stop_db = db20(gain_stop);
            gain_block_db = db20(gain_block);
            gain_high_db = db20(gain_high);

            // Notch depth below the weaker band
            floor = (gain_low_db < gain_high_db) ? gain_low_db : gain_high_db;
            notch_db = floor - gain_stop_db;

            // Stage-1 noise plus Q3's shot noise referred through the band gain
            factor_low = 1.0 + noise_first_low + noise_second_low * current / gain_low ** 2;
            factor_high = 1.0 + noise_first_high + noise_second_high * current / gain_high ** 2;
            nf_low_db = 10.0 * $log10(factor_low);
            nf_high_db = 10.0 * $log10(factor_high);
            noise_low = $sqrt(4.0 * BOLTZMANN * T0 * R_SOURCE * (factor_low - 1.0));
            noise_high = $sqrt(4.0 * BOLTZMANN * T0 * R_SOURCE * (factor_high - 1.0));

            out_low = in_low * gain_low;
            out_stop = in_stop * gain_stop;
            out_block = in_block * gain_block;
            out_high = in_high * gain_high;
        end
    end

endmodule
