`timescale 1ps / 1fs

// one parameter a line: "name count v0 v1 ...", file named by +params=<path>
package qlk_model_pkg;

    function automatic string params_path();
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=<file>");
        return path;
    endfunction

    // number of values under name, or -1 when the file has no such line
    function automatic int count(input string name);
        int fd, n, k;
        string key;
        real v;
        fd = $fopen(params_path(), "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", params_path());
        count = -1;
        while (count < 0) begin
            n = $fscanf(fd, "%s %d", key, k);
            if (n != 2) break;
            if (key == name) count = k;
            else for (int i = 0; i < k; i++) n = $fscanf(fd, "%f", v);
        end
        $fclose(fd);
    endfunction

    function automatic real value(input string name, input int index);
        int fd, n, k;
        string key;
        real v;
        bit found;
        fd = $fopen(params_path(), "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", params_path());
        found = 0;
        value = 0.0;
        while (!found) begin
            n = $fscanf(fd, "%s %d", key, k);
            if (n != 2) break;
            for (int i = 0; i < k; i++) begin
                n = $fscanf(fd, "%f", v);
                if (n != 1)
                    $fatal(1, "model: %s: value %0d of %s unreadable", params_path(), i, key);
                if (key == name && i == index) begin
                    value = v;
                    found = 1;
                end
            end
            if (key == name && !found)
                $fatal(1, "model: %s has %0d values, value %0d asked", name, k, index);
        end
        $fclose(fd);
        if (!found)
            $fatal(1, "model: parameter %s missing from %s", name, params_path());
    endfunction

    // wrapped to [-0.5, 0.5)
    function automatic real wrap(input real cycles);
        return cycles - $floor(cycles + 0.5);
    endfunction

endpackage
