* ref_ppf, behavioural stand-in: the same ideal network as the cell (its parts are ideal anyway)
.subckt ref_ppf vdd vss ref ppi ppq ppl
Rterm ref vss {55.8*rscale}         $ with the network in parallel, 50 ohm at the pin (DR-1)
Ci ref ppi {800f*cscale}            $ CR high-pass: I, 45 deg ahead of the pin
Ri ppi vss {795.8*rscale}           $ R C = 1/(2 pi 250 MHz)
Rq ref ppq {795.8*rscale}           $ RC low-pass: Q, 90 deg behind I at any RC
Cq ppq vss {800f*cscale}
Rl1 ref ppl {636.6*rscale}          $ (I+Q)/2 = ref/2: 45 deg after I, for the comparator clock
Rl2 ppl vss {636.6*rscale}
.ends ref_ppf
