// Parameters of the analog model, read once from +params=FILE, and the model's noise source.
// The file holds one `name value` pair a line in SI units, and `#` starts a comment. A missing
// file, a missing or unknown name, a repeated name or a line that does not parse stops the run,
// because a model that ran on a default would give figures of no corner.
package model_params;

    real values[string];
    bit  loaded = 1'b0;
    string source = "";

    typedef string name_list[$];

    function automatic name_list names();
        name_list all = '{"fref_hz", "trim", "vdd_v", "temp_c", "trim_step_frac",
                          "temp_coeff_frac_per_k", "kvdd_dc_hz_per_v", "kvdd_100m_hz_per_v",
                          "tdc_delay_s_per_v", "dco_jitter_ring_s", "line_fm_white_hz2_per_hz",
                          "line_fm_corner_hz", "ref_jitter_s", "ring_start_s", "dac_tau_s",
                          "retimer_window_s"};
        for (int band = 0; band < 32; band++) begin
            all.push_back($sformatf("f_b%02d_fine0_hz", band));
            all.push_back($sformatf("f_b%02d_fine64_hz", band));
            all.push_back($sformatf("f_b%02d_fine127_hz", band));
        end
        return all;
    endfunction

    function automatic bit required(string name);
        name_list all = names();
        foreach (all[i])
            if (all[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // line without its comment, and whether anything but blanks is left
    function automatic string strip(string line);
        for (int i = 0; i < line.len(); i++)
            if (line.getc(i) == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic bit blank(string line);
        for (int i = 0; i < line.len(); i++)
            if (!(line.getc(i) inside {" ", "\t", "\n", "\r"}))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic void load();
        string path, line, text, name, extra;
        real   number;
        int    fd, fields, line_number;

        if (loaded)
            return;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no parameter file, run with +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: can't open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            text = strip(line);
            if (blank(text))
                continue;
            name  = "";
            extra = "";
            // $sscanf gives -1 in Verilator when the text ends before the format, so the pair and
            // the absence of anything after it are checked apart.
            fields = $sscanf(text, "%s %g", name, number);
            if (fields == 2 && $sscanf(text, "%s %g %s", name, number, extra) == 3)
                fields = 3;
            if (fields != 2)
                $fatal(1, "model: %s line %0d does not read as `name value`: %s", path,
                       line_number, text);
            if (!required(name))
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (values.exists(name))
                $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
            values[name] = number;
        end
        $fclose(fd);

        if (first_missing() != "none")
            $fatal(1, "model: %s has no %s", path, first_missing());
        source = path;
        loaded = 1'b1;
    endfunction

    function automatic string first_missing();
        name_list all = names();
        foreach (all[i])
            if (!values.exists(all[i]))
                return all[i];
        return "none";
    endfunction

    function automatic real value(string name);
        load();
        if (!values.exists(name))
            $fatal(1, "model: no parameter %s in %s", name, source);
        return values[name];
    endfunction

    // run seed, +seed=N (1 when not given)
    function automatic longint unsigned seed();
        longint unsigned given;
        if (!$value$plusargs("seed=%d", given))
            given = 1;
        return given;
    endfunction

    // Gaussian noise from xorshift64* and Box-Muller, one stream for each block
    class noise;
        longint unsigned state;
        bit              spare_ready;
        real             spare;

        function new(longint unsigned stream);
            // splitmix64 of the run seed and the stream, so that no stream starts at zero
            longint unsigned z = seed() * 64'h9e3779b97f4a7c15 + stream * 64'hbf58476d1ce4e5b9 + 1;
            z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
            z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
            state = z ^ (z >> 31);
            if (state == 0)
                state = 64'h2545f4914f6cdd1d;
            spare_ready = 1'b0;
        endfunction

        // uniform on (0, 1)
        function real uniform();
            state = state ^ (state >> 12);
            state = state ^ (state << 25);
            state = state ^ (state >> 27);
            return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
        endfunction

        function real normal();
            real radius, angle;
            if (spare_ready) begin
                spare_ready = 1'b0;
                return spare;
            end
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle  = 2.0 * 3.141592653589793 * uniform();
            spare = radius * $sin(angle);
            spare_ready = 1'b1;
            return radius * $cos(angle);
        endfunction
    endclass

endpackage
