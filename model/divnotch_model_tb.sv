// Divnotch model testbench

`timescale 1ns / 1ps

module divnotch_model_tb #(
    parameter PARAMETERS = "divnotch_model.params",
    parameter TABLE = "model_table.txt"
) ();

    localparam real AMPLITUDE = 1e-3;
    localparam real TOLERANCE = 1e-9;

    logic [3:0] trim;
    real in_low, in_stop, in_block, in_high;
    real out_low, out_stop, out_block, out_high;
    real gain_low_db, gain_stop_db, gain_block_db, gain_high_db, notch_db;
    real nf_low_db, nf_high_db, noise_low, noise_high;
    logic valid;
    int failures = 0;
    int checks = 0;

    divnotch_model #(.PARAMETERS(PARAMETERS)) dut (.*);

    function automatic bit finite(input real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL trim %b: %s", trim, what);
        end
    endtask

    task automatic check_finite(input real value, input string name);
        check(finite(value), $sformatf("%s = %g is not finite", name, value));
    endtask

    task automatic check_close(input real value, input real expected, input string name);
        check(finite(value) && (value - expected) ** 2 <= (TOLERANCE * (1.0 + expected ** 2)) ** 2,
               $sformatf("%s = %g, expected %g", name, value, expected));
    endtask

    // Unknown trim gives no figures
    task automatic check_unknown();
        check(valid === 1'b0, $sformatf("valid is %b with an unknown trim", valid));
        check(gain_low_db != gain_low_db && gain_block_db != gain_block_db && out_high != out_high && out_block != out_block,
              "figures are numbers with an unknown trim");
    endtask

    initial begin : sweep
        int listing;
        real weaker;

        in_low = AMPLITUDE;
        in_stop = AMPLITUDE;
        in_block = AMPLITUDE;
        in_high = AMPLITUDE;
        trim = 4'bxxxx;
        #1 check_unknown();

        listing = $fopen(TABLE, "w");
        if (listing == 0) $fatal(1, "cannot write %s", TABLE);
        $fdisplay(listing, "code gain_low_db gain_stop_db gain_block_db gain_high_db notch_db nf_low_db nf_high_db noise_low noise_high");

        // Sweep every code
        for (int code = 0; code < 16; code++) begin
            trim = code[3:0];
            #1;
            check(valid === 1'b1, $sformatf("valid is %b", valid));
            check_finite(gain_low_db, "gain_low_db");
            check_finite(gain_stop_db, "gain_stop_db");
            check_finite(gain_block_db, "gain_block_db");
            check_finite(gain_high_db, "gain_high_db");
            check_finite(nf_low_db, "nf_low_db");
            check_finite(nf_high_db, "nf_high_db");
            check_finite(noise_low, "noise_low");
            check_finite(noise_high, "noise_high");

            // Outputs follow the band gains
            check_close(out_low, in_low * 10.0 ** (gain_low_db / 20.0), "out_low");
            check_close(out_stop, in_stop * 10.0 ** (gain_stop_db / 20.0), "out_stop");
            check_close(out_block, in_block * 10.0 ** (gain_block_db / 20.0), "out_block");
            check_close(out_high, in_high * 10.0 ** (gain_high_db / 20.0), "out_high");
            weaker = (gain_low_db < gain_high_db) ? gain_low_db : gain_high_db;
            check_close(notch_db, weaker - gain_stop_db, "notch_db");
            check(nf_low_db > 0.0 && nf_high_db > 0.0, "a noise figure is not positive");

            $fdisplay(listing, "%0d %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g", code, gain_low_db, gain_stop_db,
                      gain_block_db, gain_high_db, notch_db, nf_low_db, nf_high_db, noise_low, noise_high);
        end
        $fclose(listing);

        // Release the trim again
        trim = 4'b10z1;
        #1 check_unknown();

        if (failures != 0) $fatal(1, "divnotch_model_tb: %0d of %0d checks failed", failures, checks);
        $display("divnotch_model_tb: %0d checks passed", checks);
        $finish;
    end

endmodule
