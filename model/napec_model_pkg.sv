`timescale 1ps/1fs

package napec_model_pkg;

    localparam int BANDS     = 8;
    localparam int TRIM_MID  = 512;
    localparam int SIXTEENTH = 16;

    function automatic string params_path();
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: give +params=PATH");
        return path;
    endfunction

    // the text of a line ahead of its comment
    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    // First value of the line whose key is given. Band lines carry the band as their first value,
    // so select picks the line whose first value equals it and column the value after it.
    // In Verilator $sscanf returns -1 when the text ends before the format, so each line is read
    // with a format that it must fill.
    function automatic real lookup(string key, int select = -1, int column = 0);
        string path;
        string text;
        string word;
        real   values[3];
        int    file;
        path = params_path();
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the parameter file %s", path);
        while ($fgets(text, file) != 0) begin
            text = strip_comment(text);
            if ($sscanf(text, "%s", word) != 1 || word != key)
                continue;
            if (select < 0) begin
                if ($sscanf(text, "%s %f", word, values[0]) != 2)
                    $fatal(1, "parameter %s has no value in %s", key, path);
                $fclose(file);
                return values[0];
            end
            if ($sscanf(text, "%s %f %f %f", word, values[0], values[1], values[2]) != 4)
                $fatal(1, "parameter line %s needs three values in %s", key, path);
            if (values[0] == real'(select)) begin
                $fclose(file);
                return values[column + 1];
            end
        end
        $fclose(file);
        if (select < 0)
            $fatal(1, "parameter %s is missing from %s", key, path);
        else
            $fatal(1, "parameter %s %0d is missing from %s", key, select, path);
        return 0.0;
    endfunction

    // Times are seconds held to whole femtoseconds. $realtime is passed in, in picoseconds, because
    // Icarus cannot take it inside a package.
    function automatic longint femtoseconds(real seconds);
        return longint'(seconds * 1.0e15);
    endfunction

    // Inside an integer cast Verilator truncates $realtime to whole time units, so it always
    // arrives here as a real argument.
    function automatic longint femtoseconds_at(real realtime_ps);
        return longint'(realtime_ps * 1.0e3);
    endfunction

    function automatic real seconds_of(real realtime_ps);
        return real'(femtoseconds_at(realtime_ps)) * 1.0e-15;
    endfunction

    task automatic wait_until(real seconds, real realtime_ps);
        longint delay;
        delay = femtoseconds(seconds) - femtoseconds_at(realtime_ps);
        if (delay > 0)
            #(delay * 1fs);
    endtask

    function automatic int thermometer_band(logic [6:0] band_t);
        int band;
        band = 0;
        for (int i = 0; i < 7; i++)
            if (band_t[i] === 1'b1)
                band = i + 1;
        return band;
    endfunction

    function automatic bit is_thermometer(logic [6:0] band_t);
        if ($isunknown(band_t))
            return 1'b0;
        for (int i = 1; i < 7; i++)
            if (band_t[i] && !band_t[i - 1])
                return 1'b0;
        return 1'b1;
    endfunction

endpackage
