* ref_ppf: 50 ohm termination to vss at the pin, RC-CR quadrature network at 250 MHz, and the
* late phase for the comparator clock.  Passive: vdd is not used.
*
* I/Q: ppi = ref/(1+sRC), ppq = ref*sRC/(1+sRC); ppq/ppi = sRC, so the two are 90 deg apart at
* any R*C and for any load that is equal on both (the three ref_buf inputs are identical), and
* equal in amplitude where w*R*C = 1 (250 MHz at the nominal R*C).  ppq leads ppi by 90 deg.
* Late phase: ppi+ppq = ref exactly (unloaded), so ppl = (ppi+ppq)/2 is taken as ref/2 from two
* equal resistors across the pin.  Taking it from ppi and ppq through two resistors R_l instead
* pulls them together by R/(2 R_l) rad (1.4 deg, 16 ps, for R_l = 20 R), which the I/Q budget
* cannot carry.  R_l = 2R/(2+x), x = C_buf/C = 0.5, delays ppl under its ref_buf load by the same
* angle as the load delays the I/Q pair, so ppl stays midway between them (T/8 off each edge).
.subckt ref_ppf vdd vss ref ppi ppq ppl
Rterm ref vss {52.6*rscale}          $ with the network below (1/R + 1/(2 R_l) in parallel) the pin sees 50 ohm at 250 MHz
* RC low-pass (I) and CR high-pass (Q): R*C = 1/(2 pi 250 MHz) = 636.6 ps.  C = 400 fF keeps
* kT/C at ppi near 0.1 mV and is twice the ref_buf coupling capacitor that loads each output.
Ri ref ppi {1591.5*rscale}           $ R = 636.6 ps / 400 fF
Ci ppi vss {400f*cscale}             $ C: kT/C = 0.10 mV rms
Cq ref ppq {400f*cscale}             $ same C, series
Rq ppq vss {1591.5*rscale}           $ same R, shunt
* late phase: ref/2 = (ppi+ppq)/2 through two equal resistors, 1273 ohm = 2R/2.5 (see above)
Rl1 ref ppl {1273*rscale}            $ R_l = 2R/(2+x), x = 0.5
Rl2 ppl vss {1273*rscale}            $ equal: ppl = ref/2
Cw_ppi ppi vss {cwire}
Cw_ppq ppq vss {cwire}
Cw_ppl ppl vss {cwire}
.ends ref_ppf
