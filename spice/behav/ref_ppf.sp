* ref_ppf, behavioural stand-in: the same ideal network as the cell (its parts are ideal anyway)
.subckt ref_ppf vdd vss ref ppi ppq ppl
Rterm ref vss 50                    $ 50 ohm to vss at the pin (DR-1)
C1 ref ppi {636.6f*cscale}          $ CR high-pass: I, 45 deg ahead of the pin
R1 ppi vss {1k*rscale}              $ 1/(2 pi 250 MHz 636.6 fF)
R2 ref ppq {1k*rscale}              $ RC low-pass: Q, 90 deg behind I at any RC
C2 ppq vss {636.6f*cscale}
R3 ppi ppl {20k*rscale}             $ (I+Q)/2: 45 deg after I, for the comparator clock
R4 ppq ppl {20k*rscale}
.ends ref_ppf
