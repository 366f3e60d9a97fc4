* div2_tspc in the phase domain (the loop's settling run): half the phase of ck, in cycles.
* en is not modelled: the ring and the dividers are released together.
.subckt div2_tspc vdd vss ck en q
Bq q vss V = v(ck) / 2
.ends div2_tspc
