* div78_tspc in the phase domain (the loop's settling run): the phase of ck, in cycles, over 8
* with sel high (N = 32), over 7 with sel low (N = 28); sel holds through a run.
.subckt div78_tspc vdd vss ck sel en q
Bq q vss V = v(ck) / (7 + min(max(v(sel) / {vdd}, 0), 1))
.ends div78_tspc
