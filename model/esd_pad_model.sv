// -----------------------------------------------------------------------------
// esd_pad_model.sv   timed real-number model of the esd_pad pad
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module esd_pad_model #(
    parameter string PARAM_FILE = "esd_pad_model.param",
    parameter real   STEP       = 1e-12,     // s

    // HBM tester and package
    parameter real   C_HBM      = 100e-12,
    parameter real   R_HBM      = 1.5e3,
    parameter real   L_HBM      = 6.8e-6,
    parameter real   R_PKG      = 0.2,
    parameter real   L_PKG      = 2e-9,
    parameter real   C_PKG      = 0.5e-12
) (
    input  real  v_source,    // V, against VSS
    input  real  r_source,    // Ohm, 0 or below for an ideal source
    input  logic zap,
    input  logic zap_nd,      // 0 PS, 1 ND
    input  real  zap_v,       // V, level of the mode; below 0 gives NS or PD
    output real  v_pad,       // V, against VDD in ND
    output real  v_rail       // V
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real ZERO_C    = 273.15;
    localparam real I_LIMIT   = 100.0;

    // -------------------------------------------------------------------------
    // Fitted parameters
    // -------------------------------------------------------------------------

    localparam int KEYS = 21;

    string key_name  [0:KEYS-1];
    real   key_value [0:KEYS-1];
    int    key_line  [0:KEYS-1];
    string param_path;

    real vdd, temp, vt;
    real cap_c0, cap_c1, cap_c2, cap_c3;
    real leak_n_i, leak_n_k, leak_p_i, leak_p_k;
    real ps_is, ps_n, ps_rs;
    real nd_is, nd_n, nd_rs;
    real ps_rail_r, nd_rail_r;
    real clamp_vt, clamp_beta, clamp_ron;

    function automatic int key_index(input string name);
        for (int k = 0; k < KEYS; k++)
            if (key_name[k] == name)
                return k;
        return -1;
    endfunction

    function automatic string strip_comment(input string text);
        for (int k = 0; k < text.len(); k++)
            if (text[k] == "#")
                return text.substr(0, k - 1);
        return text;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with a digit before or after the point
    function automatic bit is_number(input string text);
        int k, digits;

        k = 0;
        digits = 0;
        if (k < text.len() && (text[k] == "+" || text[k] == "-"))
            k++;
        while (k < text.len() && is_digit(text[k])) begin
            k++;
            digits++;
        end
        if (k < text.len() && text[k] == ".") begin
            k++;
            while (k < text.len() && is_digit(text[k])) begin
                k++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;

        if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
            k++;
            if (k < text.len() && (text[k] == "+" || text[k] == "-"))
                k++;
            digits = 0;
            while (k < text.len() && is_digit(text[k])) begin
                k++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return k == text.len();
    endfunction

    task automatic fail_at(input int line, input string message);
        if (line > 0)
            $fatal(1, "esd_pad_model: %s:%0d: %s", param_path, line, message);
        else
            $fatal(1, "esd_pad_model: %s: %s", param_path, message);
    endtask

    task automatic require(input string name, input bit above_zero);
        int  index;
        real value;

        index = key_index(name);
        value = key_value[index];
        if (above_zero && !(value > 0.0))
            fail_at(key_line[index], $sformatf("%s must be above 0, read %g", name, value));
        if (!above_zero && !(value >= 0.0))
            fail_at(key_line[index], $sformatf("%s must not be negative, read %g", name, value));
    endtask

    task automatic load_parameters;
        string text, name, value, extra;
        int    file, line, words, index;
        real   number, bias;

        key_name[ 0] = "vdd";
        key_name[ 1] = "temp";
        key_name[ 2] = "cap_c0";
        key_name[ 3] = "cap_c1";
        key_name[ 4] = "cap_c2";
        key_name[ 5] = "cap_c3";
        key_name[ 6] = "leak_n_i";
        key_name[ 7] = "leak_n_k";
        key_name[ 8] = "leak_p_i";
        key_name[ 9] = "leak_p_k";
        key_name[10] = "ps_is";
        key_name[11] = "ps_n";
        key_name[12] = "ps_rs";
        key_name[13] = "nd_is";
        key_name[14] = "nd_n";
        key_name[15] = "nd_rs";
        key_name[16] = "ps_rail_r";
        key_name[17] = "nd_rail_r";
        key_name[18] = "clamp_vt";
        key_name[19] = "clamp_beta";
        key_name[20] = "clamp_ron";
        for (int k = 0; k < KEYS; k++)
            key_line[k] = 0;

        param_path = PARAM_FILE;
        void'($value$plusargs("esd_pad_param=%s", param_path));
        file = $fopen(param_path, "r");
        if (file == 0)
            fail_at(0, "cannot open the parameter file");

        // name value pairs
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            name  = "";
            value = "";
            extra = "";
            words = $sscanf(strip_comment(text), "%s %s %s", name, value, extra);
            // blank and comment lines give no words
            if (words > 0) begin
                if (words != 2)
                    fail_at(line, "expected a name and a value");

                index = key_index(name);
                if (index < 0)
                    fail_at(line, $sformatf("unknown key %s", name));
                if (key_line[index] > 0)
                    fail_at(line, $sformatf("key %s repeated, first on line %0d", name, key_line[index]));
                if (!is_number(value))
                    fail_at(line, $sformatf("value %s of %s is not a number", value, name));
                // a number past the real range reads as infinity
                number = value.atoreal();
                if (number - number != 0.0)
                    fail_at(line, $sformatf("value %s of %s is out of range", value, name));

                key_value[index] = number;
                key_line[index]  = line;
            end
        end
        $fclose(file);
        if (line == 0)
            fail_at(0, "the parameter file is empty or unreadable");

        for (int k = 0; k < KEYS; k++)
            if (key_line[k] == 0)
                fail_at(0, $sformatf("key %s missing", key_name[k]));

        vdd        = key_value[key_index("vdd")];
        temp       = key_value[key_index("temp")];
        cap_c0     = key_value[key_index("cap_c0")];
        cap_c1     = key_value[key_index("cap_c1")];
        cap_c2     = key_value[key_index("cap_c2")];
        cap_c3     = key_value[key_index("cap_c3")];
        leak_n_i   = key_value[key_index("leak_n_i")];
        leak_n_k   = key_value[key_index("leak_n_k")];
        leak_p_i   = key_value[key_index("leak_p_i")];
        leak_p_k   = key_value[key_index("leak_p_k")];
        ps_is      = key_value[key_index("ps_is")];
        ps_n       = key_value[key_index("ps_n")];
        ps_rs      = key_value[key_index("ps_rs")];
        nd_is      = key_value[key_index("nd_is")];
        nd_n       = key_value[key_index("nd_n")];
        nd_rs      = key_value[key_index("nd_rs")];
        ps_rail_r  = key_value[key_index("ps_rail_r")];
        nd_rail_r  = key_value[key_index("nd_rail_r")];
        clamp_vt   = key_value[key_index("clamp_vt")];
        clamp_beta = key_value[key_index("clamp_beta")];
        clamp_ron  = key_value[key_index("clamp_ron")];

        // ranges
        require("vdd",        1);
        require("ps_is",      1);
        require("ps_n",       1);
        require("nd_is",      1);
        require("nd_n",       1);
        require("clamp_beta", 1);
        require("ps_rs",      0);
        require("nd_rs",      0);
        require("ps_rail_r",  0);
        require("nd_rail_r",  0);
        require("clamp_ron",  0);
        require("leak_n_i",   0);
        require("leak_n_k",   0);
        require("leak_p_i",   0);
        require("leak_p_k",   0);

        // A negative clamp_vt would make the die curve fall across i = 0 and
        // leave the implicit die step without a unique root.
        require("clamp_vt",   0);
        if (!(temp + ZERO_C > 0.0))
            fail_at(key_line[key_index("temp")], $sformatf("temp must be above -273.15, read %g", temp));
        vt = BOLTZMANN * (temp + ZERO_C) / CHARGE;

        for (int k = 0; k <= 2; k++) begin
            bias = vdd * k / 2.0;
            if (!(pad_cap(bias) > 0.0))
                fail_at(0, $sformatf("pad capacitance must be above 0, reads %g F at %g V", pad_cap(bias), bias));
        end
    endtask

    // -------------------------------------------------------------------------
    // Device laws
    // -------------------------------------------------------------------------

    function real pad_cap(input real v);
        real held;

        held = v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
        return cap_c0 + held * (cap_c1 + held * (cap_c2 + held * cap_c3));
    endfunction

    // Off-state current of each pad device, rising with its drain voltage
    // and gone at none, i = i0 exp(k vd) (1 - exp(-vd/vt)). MN_PAD draws it
    // from the pad into VSS, MP_PAD from VDD into the pad.
    function real off_current(input real vd, input real i0, input real k);
        return i0 * $exp(k * vd) * (1.0 - $exp(-vd / vt));
    endfunction

    function real pad_leak(input real v);
        real held;

        held = v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
        return off_current(held, leak_n_i, leak_n_k) - off_current(vdd - held, leak_p_i, leak_p_k);
    endfunction

    // v = vt + sqrt(i/beta) + ron i
    function real clamp_v(input real i);
        return clamp_vt + $sqrt(i / clamp_beta) + clamp_ron * i;
    endfunction

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    real v_signal;
    real v_store, i_tester, v_board, i_pin, v_die, i_path, i_path_last;
    real zap_level;
    bit  zap_pending, hbm_live, nd_mode;

    // -------------------------------------------------------------------------
    // Signal path
    // -------------------------------------------------------------------------

    task signal_step;
        real c, i_leak;

        if (r_source <= 0.0) begin
            v_signal = v_source;
        end else begin
            c      = pad_cap(v_signal);
            i_leak = pad_leak(v_signal);

            // pad node, C dv/dt = (v_source - v)/r_source - i_leak
            v_signal = (c / STEP * v_signal + v_source / r_source - i_leak)
                     / (c / STEP + 1.0 / r_source);
        end
        v_pad  = v_signal;
        v_rail = vdd;
    endtask

    // -------------------------------------------------------------------------
    // Die curve
    // -------------------------------------------------------------------------

    // The die is solved in the zap's own polarity, as j = sign i and
    // U(i) = sign W(j), with sign -1 in ND. For j > 0 the current takes the
    // rail path (pad device, rail, clamp to the grounded pin), and for j < 0
    // the other pad device straight to the grounded pin. The two pad devices
    // swap roles in ND.
    real sign;
    real rail_is, rail_n, rail_rs, rail_r;
    real direct_is, direct_n, direct_rs;

    task set_polarity;
        sign      = nd_mode ? -1.0 : 1.0;
        rail_is   = nd_mode ? nd_is     : ps_is;
        rail_n    = nd_mode ? nd_n      : ps_n;
        rail_rs   = nd_mode ? nd_rs     : ps_rs;
        rail_r    = nd_mode ? nd_rail_r : ps_rail_r;
        direct_is = nd_mode ? ps_is     : nd_is;
        direct_n  = nd_mode ? ps_n      : nd_n;
        direct_rs = nd_mode ? ps_rs     : nd_rs;
    endtask

    // Path current of one implicit die step, the root j of
    //   C (W(j) - v_old) = STEP (i_pin - j)
    // W jumps from 0 to clamp_vt at j = 0, so the side of the root is taken
    // from both limits there, and a Newton step that leaves that side's
    // bracket is replaced by bisection. Calls are inlined for speed in vvp.
    function real solve_die(input real v_old, input real i_pin, input real c, input real guess);
        real low, high, j, next, w, slope, root, f;

        if (c * (0.0 - v_old) - STEP * i_pin > 0.0) begin
            low  = -I_LIMIT;
            high = 0.0;
        end else if (c * (clamp_vt - v_old) - STEP * i_pin < 0.0) begin
            low  = 0.0;
            high = I_LIMIT;
        end else begin
            return 0.0;
        end

        j = guess;
        if (!(j > low && j < high))
            j = (c * v_old + STEP * i_pin) / (c * (rail_rs + rail_r + clamp_ron) + STEP);
        if (!(j > low && j < high))
            j = 0.5 * (low + high);

        repeat (200) begin
            if (j > 0.0) begin
                // rail path, v = V_pad(j) + rail_r j + V_clamp(j)
                root  = $sqrt(j / clamp_beta);
                w     = rail_n * vt * $ln(1.0 + j / rail_is) + rail_rs * j
                      + rail_r * j
                      + clamp_vt + root + clamp_ron * j;
                slope = rail_n * vt / (rail_is + j) + rail_rs + rail_r
                      + 0.5 / (root * clamp_beta) + clamp_ron;
            end else begin
                // other pad device, v = -V_pad(-j)
                w     = -(direct_n * vt * $ln(1.0 - j / direct_is) - direct_rs * j);
                slope = direct_n * vt / (direct_is - j) + direct_rs;
            end

            f = c * (w - v_old) - STEP * (i_pin - j);
            if (f > 0.0)
                high = j;
            else
                low = j;
            next = j - f / (c * slope + STEP);
            if (!(next > low && next < high))
                next = 0.5 * (low + high);
            if ((next > j ? next - j : j - next) <= 1e-9 + 1e-7 * (j > 0.0 ? j : -j))
                return next;
            j = next;
        end
        return j;
    endfunction

    // -------------------------------------------------------------------------
    // HBM path
    // -------------------------------------------------------------------------

    task start_zap;
        set_polarity();
        v_store     = sign * zap_level;
        i_tester    = 0.0;
        v_board     = 0.0;
        i_pin       = 0.0;
        v_die       = 0.0;
        i_path      = 0.0;
        i_path_last = 0.0;
    endtask

    task hbm_step;
        real c, j, knee;

        // tester inductor, L di/dt = v_store - R i - v_board
        i_tester = i_tester + STEP / L_HBM * (v_store - R_HBM * i_tester - v_board);

        // pins in series, 2L di/dt = v_board - 2R i - v_die
        i_pin = i_pin + STEP / (2.0 * L_PKG) * (v_board - 2.0 * R_PKG * i_pin - v_die);

        // store, C dv/dt = -i
        v_store = v_store - STEP / C_HBM * i_tester;

        // board node, C dv/dt = i_tester - i_pin
        v_board = v_board + STEP / C_PKG * (i_tester - i_pin);

        // die node, C dv/dt = i_pin - i_path, implicit
        c = pad_cap(v_die < 0.0 ? -v_die : v_die);
        j = solve_die(sign * v_die, sign * i_pin, c, sign * (2.0 * i_path - i_path_last));
        i_path_last = i_path;
        i_path      = sign * j;
        v_die       = v_die + STEP / c * (i_pin - i_path);

        // The rail follows the die up to the clamp knee while the clamp is off.
        knee   = clamp_v(j > 0.0 ? j : 0.0);
        v_pad  = v_die;
        v_rail = sign * v_die;
        if (v_rail < 0.0)
            v_rail = 0.0;
        if (v_rail > knee)
            v_rail = knee;
    endtask

    // -------------------------------------------------------------------------
    // Time loop
    // -------------------------------------------------------------------------

    initial begin
        if (!(STEP > 0.0 && C_HBM > 0.0 && L_HBM > 0.0 && L_PKG > 0.0 && C_PKG > 0.0
              && R_HBM >= 0.0 && R_PKG >= 0.0))
            $fatal(1, "esd_pad_model: STEP and the HBM network must be above 0");
        load_parameters();
        v_signal = 0.0;
        v_pad    = 0.0;
        v_rail   = vdd;
    end

    // Level and polarity are taken at the edge, and the network starts at the
    // first step after it. An edge at a step time starts it at that step or
    // the next one, by event order, so a testbench drives zap between steps.
    always @(posedge zap) begin
        zap_level   = zap_v;
        nd_mode     = zap_nd === 1'b1;
        zap_pending = 1;
    end

    always begin
        #(STEP * 1s);
        if (zap_pending && zap === 1'b1) begin
            start_zap();
            hbm_live = 1;
        end
        zap_pending = 0;
        if (zap !== 1'b1)
            hbm_live = 0;

        if (hbm_live)
            hbm_step();
        else
            signal_step();
    end

endmodule
