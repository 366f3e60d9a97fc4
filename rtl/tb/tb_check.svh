// Shared by the logic benches: a named check, counted, printed PASS or FAIL with its detail.
// Included inside each bench module (rtl/tb/tb_*.sv).
    int checks = 0;
    int failures = 0;
    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (ok) $display("PASS %-24s %s", name, detail);
        else begin
            failures++;
            $display("FAIL %-24s %s", name, detail);
        end
    endtask
