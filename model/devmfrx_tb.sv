// =============================================================================
// devmfrx_tb.sv: tone testbench of the receiver model
// =============================================================================

`timescale 1ps/1fs

// The model reads the +params=FILE plusarg itself while PARAMETER_FILE is
// empty.
module devmfrx_tb #(
    parameter     PARAMETER_FILE   = "",
    parameter int STEPS_PER_PERIOD = 64
);

    localparam real PI = 3.14159265358979323846;

    real  rf_emf = 0.0;
    real  rf;
    logic lo_0   = 1'b0;
    logic lo_90  = 1'b0;
    logic lo_180 = 1'b0;
    logic lo_270 = 1'b0;
    real  bbi_p;
    real  bbi_n;
    real  bbq_p;
    real  bbq_n;

    devmfrx #(
        .PARAMETER_FILE   (PARAMETER_FILE),
        .STEPS_PER_PERIOD (STEPS_PER_PERIOD)
    ) dut (
        .rf_emf (rf_emf),
        .rf     (rf),
        .lo_0   (lo_0),
        .lo_90  (lo_90),
        .lo_180 (lo_180),
        .lo_270 (lo_270),
        .bbi_p  (bbi_p),
        .bbi_n  (bbi_n),
        .bbq_p  (bbq_p),
        .bbq_n  (bbq_n)
    );

    // =========================================================================
    // Plusargs
    // =========================================================================

    // Icarus accepts any text for a %g plusarg, so values are read as text
    // and converted here. Verilator returns -1, not 1, when the text ends after
    // the number, so trailing text is looked for in a second scan.
    function automatic real number_plusarg(input string name, input bit required,
                                           input real fallback);
        string text;
        string rest;
        real   number;

        if ($value$plusargs({name, "=%s"}, text) == 0) begin
            if (required) $fatal(1, "devmfrx_tb: plusarg +%s= is missing", name);
            return fallback;
        end
        if ($sscanf(text, "%g", number) != 1 || number - number != 0.0)
            $fatal(1, "devmfrx_tb: plusarg +%s=%s is not a number", name, text);
        if ($sscanf(text, "%g%s", number, rest) == 2)
            $fatal(1, "devmfrx_tb: plusarg +%s=%s has trailing text '%s'", name, text, rest);
        return number;
    endfunction

    real   f_lo;
    real   tone1_hz;
    real   tone1_v;
    real   tone2_hz;
    real   tone2_v;
    real   start;
    real   stop;
    string out_name;

    // =========================================================================
    // Timing
    // =========================================================================

    real step_time;     // ps
    real h;             // s
    real quarter_time;  // ps

    function automatic real emf(input real time_s);
        return tone1_v * $cos(2.0 * PI * tone1_hz * time_s) +
               tone2_v * $cos(2.0 * PI * tone2_hz * time_s);
    endfunction

    // ---- LO phases ------------------------------------------------------------
    // Edges are placed at absolute quarter periods, so the rounding of each
    // delay to 1 fs never accumulates. Every delay is positive, which Verilator
    // cannot see.
    task automatic drive_lo();
        longint quarter = 0;
        forever begin
            lo_0   = (quarter % 4 == 0);
            lo_90  = (quarter % 4 == 1);
            lo_180 = (quarter % 4 == 2);
            lo_270 = (quarter % 4 == 3);
            quarter++;
            /* verilator lint_off ZERODLY */
            #(quarter * quarter_time - $realtime);
            /* verilator lint_on ZERODLY */
        end
    endtask

    // ---- RF source and record -------------------------------------------------
    // The model steps at whole multiples of h. Half a step before each, the
    // outputs of the last step are written and the EMF for the next is set, so
    // neither races the model.
    task automatic drive_rf_and_record();
        longint step  = 0;
        longint first = longint'($ceil(start / h - 1.0e-6));
        longint last  = longint'($floor(stop / h + 1.0e-6));
        int     file;

        file = $fopen(out_name, "w");
        if (file == 0) $fatal(1, "devmfrx_tb: %s cannot be written", out_name);
        $fwrite(file, "time rf_emf rf bbi_p bbi_n bbq_p bbq_n\n");

        rf_emf = emf(0.0);
        forever begin
            /* verilator lint_off ZERODLY */
            #((step + 0.5) * step_time - $realtime);
            /* verilator lint_on ZERODLY */
            if (step == 0 && (dut.f_lo > f_lo * (1.0 + 1.0e-9) ||
                              dut.f_lo < f_lo * (1.0 - 1.0e-9)))
                $fatal(1, "devmfrx_tb: +f_lo=%g does not match f_lo = %g in %s",
                       f_lo, dut.f_lo, dut.file_name);
            if (step >= first)
                $fwrite(file, "%.15e %.15e %.15e %.15e %.15e %.15e %.15e\n",
                        step * h, rf_emf, rf, bbi_p, bbi_n, bbq_p, bbq_n);
            if (step == last) begin
                $fclose(file);
                $finish;
            end
            step++;
            rf_emf = emf(step * h);
        end
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        f_lo     = number_plusarg("f_lo", 1'b1, 0.0);
        tone1_hz = number_plusarg("tone1_hz", 1'b1, 0.0);
        tone1_v  = number_plusarg("tone1_v", 1'b1, 0.0);
        tone2_hz = number_plusarg("tone2_hz", 1'b0, 0.0);
        tone2_v  = number_plusarg("tone2_v", 1'b0, 0.0);
        start    = number_plusarg("start", 1'b1, 0.0);
        stop     = number_plusarg("stop", 1'b1, 0.0);
        if ($value$plusargs("out=%s", out_name) == 0 || out_name.len() == 0)
            $fatal(1, "devmfrx_tb: plusarg +out= is missing");
        if (f_lo <= 0.0)
            $fatal(1, "devmfrx_tb: +f_lo=%g must be positive", f_lo);
        if (start < 0.0 || stop <= start)
            $fatal(1, "devmfrx_tb: record window +start=%g +stop=%g is empty", start, stop);
        if (tone2_v != 0.0 && tone2_hz <= 0.0)
            $fatal(1, "devmfrx_tb: +tone2_v=%g needs +tone2_hz", tone2_v);

        step_time    = 1.0e12 / (f_lo * STEPS_PER_PERIOD);
        h            = 1.0 / (f_lo * STEPS_PER_PERIOD);
        quarter_time = 0.25e12 / f_lo;

        fork
            drive_lo();
            drive_rf_and_record();
        join
    end

endmodule
