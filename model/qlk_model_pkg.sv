`timescale 1ps / 1fs

// parameter file named by +params=<path>: "name count v0 v1 ..." a line, '#' lines are comments
package qlk_model_pkg;

    function automatic string params_path();
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=<file>");
        return path;
    endfunction

    function automatic bit blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;    // space, tab, line feed, return
    endfunction

    // the index-th blank-separated word of line, or "" past its end
    function automatic string word(input string line, input int index);
        int i, start, k, n;
        i = 0;
        k = 0;
        n = line.len();
        while (i < n) begin
            while (i < n && blank(line[i])) i++;
            if (i >= n) break;
            start = i;
            while (i < n && !blank(line[i])) i++;
            if (k == index) return line.substr(start, i - 1);
            k++;
        end
        return "";
    endfunction

    // the line that holds name, or "" when the file has none
    function automatic string line_of(input string name);
        int fd;
        string line, key;
        fd = $fopen(params_path(), "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", params_path());
        line_of = "";
        while ($fgets(line, fd) != 0) begin
            key = word(line, 0);
            if (key == name) begin
                line_of = line;
                break;
            end
        end
        $fclose(fd);
    endfunction

    // number of values under name, -1 when the file has no such line
    function automatic int count(input string name);
        string line;
        int k;
        line = line_of(name);
        if (line == "") return -1;
        if ($sscanf(word(line, 1), "%d", k) != 1 || k < 0)
            $fatal(1, "model: %s: no count after %s", params_path(), name);
        if (word(line, k + 1) == "" || word(line, k + 2) != "")
            $fatal(1, "model: %s: %s does not hold %0d values", params_path(), name, k);
        return k;
    endfunction

    function automatic real value(input string name, input int index);
        real v;
        int k;
        k = count(name);
        if (k < 0)
            $fatal(1, "model: parameter %s missing from %s", name, params_path());
        if (index < 0 || index >= k)
            $fatal(1, "model: %s has %0d values, value %0d asked", name, k, index);
        if ($sscanf(word(line_of(name), index + 2), "%f", v) != 1)
            $fatal(1, "model: %s: value %0d of %s unreadable", params_path(), index, name);
        return v;
    endfunction

    // wrapped to [-0.5, 0.5)
    function automatic real wrap(input real cycles);
        return cycles - $floor(cycles + 0.5);
    endfunction

endpackage
