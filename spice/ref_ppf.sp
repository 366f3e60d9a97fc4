* ref_ppf: 50 ohm termination to vss at the pin, CR-RC quadrature network at 250 MHz, and the
* late phase for the comparator clock.  Passive: vdd is not used.
*
* I/Q: ppi = ref*sRC/(1+sRC) (CR high-pass), ppq = ref/(1+sRC) (RC low-pass); ppi/ppq = sRC, so
* ppq lags ppi by exactly 90 deg at any R*C and for any load that is equal on both (the three
* ref_buf inputs are identical), and the two are equal in amplitude where w*R*C = 1 (250 MHz at
* the nominal R*C).
* Rq sits 0.8 % above Ri: at the detector REF_I carries qspd's PMOS first level and the logic's
* clock pin, REF_Q two 2-fin NMOS switches, so REF_Q's buffer comes out about 1.4 ps (tt) to
* 2 ps (ss) early; the extra lag, 2.0 to 2.5 ps over the corners, puts it back.
* Late phase: ppi+ppq = ref exactly (unloaded), so ppl = (ppi+ppq)/2 is taken as ref/2 from two
* equal resistors across the pin: 45 deg after ppi, 45 deg before ppq.  Taking it from ppi and
* ppq through two resistors R_l instead pulls them together by R/(2 R_l) rad (1.4 deg, 16 ps,
* for R_l = 20 R), which the I/Q budget cannot carry.  R_l = 2R/(2+x), x = C_buf/C = 0.5, delays
* ppl under its ref_buf load by the angle the load delays the I/Q pair, so that ppl stays midway
* between them (T/8 off each detector edge).
.subckt ref_ppf vdd vss ref ppi ppq ppl
Rterm ref vss {55.8*rscale}          $ with the network and the three ref_buf loads in parallel (2.1 mS) the pin sees 50 ohm at 250 MHz
* CR high-pass (I) and RC low-pass (Q): R*C = 1/(2 pi 250 MHz) = 636.6 ps.  C = 800 fF keeps
* kT/C on each output near 70 uV and is twice the ref_buf coupling capacitor (400 fF) it drives.
Ci ref ppi {800f*cscale}             $ C: kT/C = 72 uV rms
Ri ppi vss {795.8*rscale}            $ R = 636.6 ps / 800 fF
Rq ref ppq {802.2*rscale}            $ R + 0.8 %: REF_Q's lighter load (above)
Cq ppq vss {800f*cscale}             $ same C, shunt
* late phase: ref/2 = (ppi+ppq)/2 through two equal resistors, 636.6 ohm = 2R/2.5 (see above)
Rl1 ref ppl {636.6*rscale}            $ R_l = 2R/(2+x), x = 0.5
Rl2 ppl vss {636.6*rscale}            $ equal: ppl = ref/2
Cw_ppi ppi vss {cwire}
Cw_ppq ppq vss {cwire}
Cw_ppl ppl vss {cwire}
.ends ref_ppf
