// =============================================================================
// devmfrx.sv: timed real-number model of the receiver
// =============================================================================

`timescale 1ps/1fs

// PARAMETER_FILE is left untyped because Icarus cannot bind a string-typed
// parameter that a parent overrides with a parameter of its own. When it is
// empty, the +params=FILE plusarg names the file instead, so one compiled
// testbench can run every parameter set.
module devmfrx #(
    parameter     PARAMETER_FILE   = "",
    parameter int STEPS_PER_PERIOD = 64
) (
    input  real  rf_emf,
    output real  rf,
    input  logic lo_0,
    input  logic lo_90,
    input  logic lo_180,
    input  logic lo_270,
    output real  bbi_p,
    output real  bbi_n,
    output real  bbq_p,
    output real  bbq_n
);

    localparam real R_S = 50.0;
    localparam real PI  = 3.14159265358979323846;

    // =========================================================================
    // Parameter file
    // =========================================================================

    localparam int KEY_F_LO   = 0;
    localparam int KEY_R_ON   = 1;
    localparam int KEY_WINDOW = 2;
    localparam int KEY_DELAY  = 3;
    localparam int KEY_C_DC   = 4;
    localparam int KEY_C_N    = 5;
    localparam int KEY_R_IN   = 6;
    localparam int KEY_L_IN   = 7;
    localparam int KEY_Z_T    = 8;
    localparam int KEY_F_N    = 9;
    localparam int KEY_Q      = 10;
    localparam int KEY_A3     = 11;
    localparam int KEY_A5     = 12;
    localparam int KEY_X_MAX  = 13;
    localparam int KEY_V_CM   = 14;
    localparam int KEY_C_X    = 15;
    localparam int KEY_COUNT  = 16;

    function automatic string key_name(input int key);
        case (key)
            KEY_F_LO:      return "f_lo";
            KEY_R_ON:      return "r_on";
            KEY_WINDOW:    return "window";
            KEY_DELAY:     return "delay";
            KEY_C_DC:      return "c_dc";
            KEY_C_N:       return "c_n";
            KEY_R_IN:      return "r_in";
            KEY_L_IN:      return "l_in";
            KEY_Z_T:       return "z_t";
            KEY_F_N:       return "f_n";
            KEY_Q:         return "q";
            KEY_A3:        return "a3";
            KEY_A5:        return "a5";
            KEY_X_MAX:     return "x_max";
            KEY_V_CM:      return "v_cm";
            KEY_C_X:       return "c_x";
            default:       return "";
        endcase
    endfunction

    function automatic bit may_be_zero(input int key);
        return key == KEY_L_IN || key == KEY_C_X;
    endfunction

    function automatic bit any_sign(input int key);
        return key == KEY_DELAY || key == KEY_Z_T || key == KEY_A3 || key == KEY_A5;
    endfunction

    // Icarus mishandles a case statement on strings, so names are compared
    // one by one.
    function automatic int key_index(input string name);
        for (int key = 0; key < KEY_COUNT; key++)
            if (name == key_name(key)) return key;
        return -1;
    endfunction

    // Carriage return has no escape in SystemVerilog, so it is given by code.
    function automatic bit is_blank(input byte character);
        return character == " " || character == "\t" || character == "\n" ||
               character == 8'd13;
    endfunction

    function automatic string trim(input string text);
        int first = 0;
        int last  = text.len() - 1;
        while (first <= last && is_blank(text[first])) first++;
        while (last >= first && is_blank(text[last])) last--;
        return text.substr(first, last);
    endfunction

    function automatic int find_equals(input string text);
        for (int position = 0; position < text.len(); position++)
            if (text[position] == "=") return position;
        return -1;
    endfunction

    function automatic bit is_finite(input real number);
        return number - number == 0.0;
    endfunction

    real   setting [KEY_COUNT];
    string file_name;

    task automatic choose_file();
        string plusarg_name;
        bit    from_plusarg = $value$plusargs("params=%s", plusarg_name) != 0;

        file_name = PARAMETER_FILE;
        if (file_name.len() != 0 && from_plusarg)
            $fatal(1, "devmfrx: both PARAMETER_FILE (%s) and +params (%s) name a parameter file",
                   file_name, plusarg_name);
        if (from_plusarg)
            file_name = plusarg_name;
        if (file_name.len() == 0)
            $fatal(1, "devmfrx: no parameter file, set PARAMETER_FILE or +params=FILE");
    endtask

    task automatic read_parameters();
        int    file;
        int    line_number;
        int    key;
        int    equals;
        int    found_line [KEY_COUNT];
        string line;
        string name;
        string text;
        string rest;
        real   number;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "%s: parameter file cannot be opened", file_name);

        line_number = 0;
        for (key = 0; key < KEY_COUNT; key++) found_line[key] = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            line = trim(line);
            if (line.len() == 0 || line[0] == "#") continue;

            equals = find_equals(line);
            if (equals < 0)
                $fatal(1, "%s line %0d: expected 'name = value', found '%s'",
                       file_name, line_number, line);
            name = trim(line.substr(0, equals - 1));
            text = trim(line.substr(equals + 1, line.len() - 1));

            key = key_index(name);
            if (key < 0)
                $fatal(1, "%s line %0d: unknown key '%s'", file_name, line_number, name);
            if (found_line[key] != 0)
                $fatal(1, "%s line %0d: key '%s' already set on line %0d",
                       file_name, line_number, name, found_line[key]);
            // Under Verilator the scan returns -1, not 1, when the text ends after
            // the number, so trailing text is looked for in a second scan.
            if ($sscanf(text, "%g", number) != 1 || !is_finite(number))
                $fatal(1, "%s line %0d: value '%s' of key '%s' is not a number",
                       file_name, line_number, text, name);
            if ($sscanf(text, "%g%s", number, rest) == 2)
                $fatal(1, "%s line %0d: value '%s' of key '%s' has trailing text '%s'",
                       file_name, line_number, text, name, rest);

            setting[key]    = number;
            found_line[key] = line_number;
        end
        $fclose(file);

        // presence and sign
        for (key = 0; key < KEY_COUNT; key++) begin
            if (found_line[key] == 0)
                $fatal(1, "%s: key '%s' is missing", file_name, key_name(key));
            if (may_be_zero(key) && setting[key] < 0.0)
                $fatal(1, "%s line %0d: key '%s' must not be negative, found %g",
                       file_name, found_line[key], key_name(key), setting[key]);
            if (!may_be_zero(key) && !any_sign(key) && setting[key] <= 0.0)
                $fatal(1, "%s line %0d: key '%s' must be positive, found %g",
                       file_name, found_line[key], key_name(key), setting[key]);
        end

        // LO timing

        if (setting[KEY_WINDOW] >= 0.5)
            $fatal(1, "%s line %0d: key 'window' must be below 0.5, found %g",
                   file_name, found_line[KEY_WINDOW], setting[KEY_WINDOW]);
        if (setting[KEY_DELAY] < -setting[KEY_WINDOW] / setting[KEY_F_LO] ||
            setting[KEY_DELAY] > (1.0 - setting[KEY_WINDOW]) / setting[KEY_F_LO])
            $fatal(1, "%s line %0d: key 'delay' must lie in [-window, 1 - window] LO periods, found %g",
                   file_name, found_line[KEY_DELAY], setting[KEY_DELAY]);
    endtask

    // =========================================================================
    // State
    // =========================================================================

    real f_lo;
    real r_on;
    real window;
    real delay;
    real c_dc;
    real c_n;
    real r_in;
    real l_in;
    real c_x;
    real z_t;
    real f_n;
    real q;
    real a3;
    real a5;
    real x_max;
    real v_cm;

    real    step_time;        // ps, the delay unit
    real    h;                // s
    real    lo_period;
    real    window_length;
    real    g_on;
    real    g_tia;
    real    w_n;
    longint step_count;

    real v_node [4] = '{0.0, 0.0, 0.0, 0.0};
    real v_c_dc     = 0.0;
    real i_tia [4]  = '{0.0, 0.0, 0.0, 0.0};
    real v_common   = 0.0;
    real i_source   = 0.0;
    real e_previous = 0.0;
    real x_sum [2]  = '{0.0, 0.0};
    real y [2]      = '{0.0, 0.0};
    real y_rate [2] = '{0.0, 0.0};

    // ---- LO edges -----------------------------------------------------------
    // Edges are stored with nonblocking assignments, so a step that ends on an
    // edge always sees the state from before it, whatever the event order.
    wire [3:0] lo = {lo_270, lo_180, lo_90, lo_0};
    bit  [3:0] lo_previous;
    int        rise_count [4];
    real       rise_latest [4];
    real       rise_previous [4];

    // Under Verilator 5.046, $realtime loses its fraction of a picosecond when it
    // is multiplied directly, so the time is copied to a real first.
    function automatic real time_now();
        real picoseconds = $realtime;
        return picoseconds * 1.0e-12;
    endfunction

    always @(lo) begin
        for (int k = 0; k < 4; k++)
            if (lo[k] && !lo_previous[k]) begin
                rise_count[k]    <= rise_count[k] + 1;
                rise_previous[k] <= rise_latest[k];
                rise_latest[k]   <= time_now();
            end
        lo_previous <= lo;
    end

    // =========================================================================
    // Switches
    // =========================================================================

    // The windows opened by the previous, the latest and the next LO rise.
    // A negative delay opens a window before its own edge has arrived, which
    // is why the next one is counted.
    function automatic real window_open(input bit [1:0] k, input int which);
        real rise = (which == 0) ? rise_previous[k] :
                    (which == 1) ? rise_latest[k] : rise_latest[k] + lo_period;
        return rise + delay;
    endfunction

    function automatic bit window_valid(input bit [1:0] k, input int which);
        return (which == 0) ? rise_count[k] >= 2 : rise_count[k] >= 1;
    endfunction

    function automatic bit conducting(input bit [1:0] k, input real moment);
        for (int which = 0; which < 3; which++)
            if (window_valid(k, which) && moment > window_open(k, which) &&
                moment < window_open(k, which) + window_length)
                return 1'b1;
        return 1'b0;
    endfunction

    // =========================================================================
    // TIA
    // =========================================================================

    function automatic real transfer(input real level);
        real held = (level > x_max) ? x_max : (level < -x_max) ? -x_max : level;
        return held + a3 * held ** 3 + a5 * held ** 5;
    endfunction

    // =========================================================================
    // Step
    // =========================================================================

    // One interval of constant switch states, backward Euler
    task automatic advance(input real length, input real e, input bit [3:0] on);
        real g [4];
        real alpha [4];
        real beta [4];
        real denominator;
        real sum_a;
        real sum_b;
        real r_series;

        // node coefficients, TIA input as r_in in series with l_in
        g_tia = 1.0 / (l_in / length + r_in);
        sum_a = c_x / length;
        sum_b = c_x / length * v_common;
        for (int k = 0; k < 4; k++) begin
            g[k]        = on[k] ? g_on : 0.0;
            denominator = c_n / length + g[k] + g_tia;
            alpha[k]    = (c_n / length * v_node[k] - l_in / length * i_tia[k] * g_tia)
                          / denominator;
            beta[k]     = g[k] / denominator;
            sum_a      += g[k] * (1.0 - beta[k]);
            sum_b      += g[k] * alpha[k];
        end

        // common node and source
        r_series = R_S + length / c_dc;
        v_common = (e - v_c_dc + r_series * sum_b) / (1.0 + r_series * sum_a);
        i_source = sum_a * v_common - sum_b;
        v_c_dc  += length * i_source / c_dc;
        for (int k = 0; k < 4; k++) begin
            v_node[k] = alpha[k] + beta[k] * v_common;
            i_tia[k]  = (l_in / length * i_tia[k] + v_node[k]) * g_tia;
        end

        // TIA input, weighted by the interval's length
        for (int channel = 0; channel < 2; channel++)
            x_sum[channel] += length * z_t * (v_node[channel] - v_node[channel + 2]) / r_in;
    endtask

    // The step is split at every window edge inside it, so two windows that
    // meet within one step never conduct at the same time.
    task automatic take_step(input real step_start);
        real cut [26];
        real held;
        real middle;
        int  cuts;
        bit  [3:0] on;
        real e;
        real x;

        // interval edges
        cuts     = 0;
        cut[0]   = step_start;
        cuts     = 1;
        for (int k = 0; k < 4; k++)
            for (int which = 0; which < 3; which++)
                if (window_valid(2'(k), which))
                    for (int side = 0; side < 2; side++) begin
                        held = window_open(2'(k), which) + side * window_length;
                        if (held > step_start && held < step_start + h) begin
                            cut[cuts] = held;
                            cuts++;
                        end
                    end
        cut[cuts] = step_start + h;
        cuts++;

        // insertion sort
        for (int i = 1; i < cuts; i++) begin
            held = cut[i];
            for (int j = i - 1; j >= 0; j--) begin
                if (cut[j] <= held) break;
                cut[j + 1] = cut[j];
                cut[j]     = held;
            end
        end

        // Edges that rounding leaves a few attoseconds apart would give an
        // interval with every switch open, so intervals below 1e-6 of the
        // step are dropped.
        for (int i = 0; i + 1 < cuts; i++) begin
            if (cut[i + 1] - cut[i] <= 1.0e-6 * h) continue;
            middle = 0.5 * (cut[i] + cut[i + 1]);
            for (int k = 0; k < 4; k++) on[k] = conducting(2'(k), middle);
            e = e_previous + (rf_emf - e_previous) * (cut[i + 1] - step_start) / h;
            advance(cut[i + 1] - cut[i], e, on);
        end
        e_previous = rf_emf;

        // The roll-off is stepped once on the step's mean input, which keeps
        // it independent of how the step was split.
        for (int channel = 0; channel < 2; channel++) begin
            x                = x_sum[channel] / h;
            x_sum[channel]   = 0.0;
            y_rate[channel] += h * (w_n * w_n * (x - y[channel]) - w_n / q * y_rate[channel]);
            y[channel]      += h * y_rate[channel];
        end

        // outputs through the transfer curve
        rf    = e - R_S * i_source;
        bbi_p = v_cm + transfer(y[0]) / 2.0;
        bbi_n = v_cm - transfer(y[0]) / 2.0;
        bbq_p = v_cm + transfer(y[1]) / 2.0;
        bbq_n = v_cm - transfer(y[1]) / 2.0;
    endtask

    // =========================================================================
    // Set-up and time loop
    // =========================================================================

    initial begin
        choose_file();
        read_parameters();
        f_lo   = setting[KEY_F_LO];
        r_on   = setting[KEY_R_ON];
        window = setting[KEY_WINDOW];
        delay  = setting[KEY_DELAY];
        c_dc   = setting[KEY_C_DC];
        c_n    = setting[KEY_C_N];
        r_in   = setting[KEY_R_IN];
        l_in   = setting[KEY_L_IN];
        c_x    = setting[KEY_C_X];
        z_t    = setting[KEY_Z_T];
        f_n    = setting[KEY_F_N];
        q      = setting[KEY_Q];
        a3     = setting[KEY_A3];
        a5     = setting[KEY_A5];
        x_max  = setting[KEY_X_MAX];
        v_cm   = setting[KEY_V_CM];

        step_time     = 1.0e12 / (f_lo * STEPS_PER_PERIOD);
        h             = 1.0 / (f_lo * STEPS_PER_PERIOD);
        lo_period     = 1.0 / f_lo;
        window_length = window * lo_period;
        g_on          = 1.0 / r_on;
        w_n           = 2.0 * PI * f_n;

        if (step_time < 1.0e-2)
            $fatal(1, "%s: f_lo = %g Hz gives a step below 10 fs",
                   file_name, f_lo);
        // Semi-implicit Euler diverges when (w h)^2 + 2 w h / q reaches 4.
        if ((w_n * h) ** 2 + 2.0 * w_n * h / q >= 4.0)
            $fatal(1, "%s: f_n = %g Hz with q = %g is unstable at a step of %g s",
                   file_name, f_n, q, h);

        rf    = 0.0;
        bbi_p = v_cm;
        bbi_n = v_cm;
        bbq_p = v_cm;
        bbq_n = v_cm;

        // Steps fall on whole multiples of h in exact time, so rounding each
        // delay to 1 fs never accumulates and the grid stays locked to the LO
        // edges. The delay is always positive, which Verilator cannot see.
        forever begin
            step_count++;
            /* verilator lint_off ZERODLY */
            #(step_count * step_time - $realtime);
            /* verilator lint_on ZERODLY */
            take_step((step_count - 1) * h);
        end
    end

endmodule
