* capbank_fine: 8-bit fine bank, two MSBs segmented into three equal units (meiri-quadlock)
* LSB = 0.228 fF effective: the span, 255 LSB = 58 fF, moves band 15 (the highest capacitance)
* by 16 % or more at every corner (ring bench), against 2 x 6.5 % (largest coarse step) + 3 %.
* Bits 0..5 are binary; f6, f7 drive three equal units of 64 LSB without a decoder:
*   ua = f6 | f7 (two switches in parallel), ub = f7, uc = f6 & f7 (a static AND gate),
* so code 64*m + k switches in m units and the carries 63->64, 127->128, 191->192 each
* compare one unit with six binary bits instead of bit 7 with seven.
* Each C is sized so that its on-minus-off capacitance at 8 GHz is its weight: the small bits
* are larger than binary because the 0.15 fF wire on their switch node keeps part of the C
* when off.
.subckt capbank_fine vdd vss n0 n1 n2 f0 f1 f2 f3 f4 f5 f6 f7
Cf0  n1 xf0 {0.345f*cscale}     $ 1 LSB
Nf0  xf0 f0 vss vss nmos_lvt nfin=1          $ switch of bit 0: 1 fin, R*C of its element a few ps
Cf1  n1 xf1 {0.606f*cscale}     $ 2 LSB
Nf1  xf1 f1 vss vss nmos_lvt nfin=1          $ switch of bit 1: 1 fin is enough for its element
Cf2  n1 xf2 {1.091f*cscale}     $ 4 LSB
Nf2  xf2 f2 vss vss nmos_lvt nfin=2          $ fins in step with the element's C
Cf3  n1 xf3 {2.046f*cscale}     $ 8 LSB
Nf3  xf3 f3 vss vss nmos_lvt nfin=4          $ fins in step with the element's C
Cf4  n1 xf4 {3.959f*cscale}     $ 16 LSB
Nf4  xf4 f4 vss vss nmos_lvt nfin=7   $ ~2 fins/fF from here up: wRC ~0.13 at 8 GHz
Cf5  n1 xf5 {7.762f*cscale}     $ 32 LSB
Nf5  xf5 f5 vss vss nmos_lvt nfin=14         $ ~2 fins a fF, as bit 4
* unit a: in when f6 or f7
Cua  n1 xua {15.697f*cscale}     $ 64 LSB
Nua6 xua f6 vss vss nmos_lvt nfin=28         $ unit a on with f6: 28 fins for 15 fF (~2 fins a fF)
Nua7 xua f7 vss vss nmos_lvt nfin=28         $ unit a on with f7 too (f6 or f7), same size
* unit b: in when f7
Cub  n1 xub {15.362f*cscale}     $ 64 LSB
Nub7 xub f7 vss vss nmos_lvt nfin=28         $ unit b with f7: same switch as unit a
* unit c: in when f6 and f7, through a static AND of the two lines.  (Two switches in series
* would leave the unit a different off-state capacitance when only one of them is on: the
* channel of the on switch hangs on the unit's switch node, +1.8 fF = +9 LSB at 127->128.)
Cuc  n1 xuc {15.362f*cscale}     $ 64 LSB: same switch as unit b
Nuc  xuc f67 vss vss nmos_lvt nfin=28        $ unit c with f6 and f7: same switch as units a, b
Npa1 f67b f6 vdd vdd pmos_lvt nfin=1   $ NAND2, static control: minimum size
Npa2 f67b f7 vdd vdd pmos_lvt nfin=1         $ NAND2, static control: minimum size
Nna1 f67b f6 sa  vss nmos_lvt nfin=1         $ NAND2, static control: minimum size
Nna2 sa   f7 vss vss nmos_lvt nfin=1         $ NAND2, static control: minimum size
Npi  f67  f67b vdd vdd pmos_lvt nfin=1 $ inverter: drives the 28-fin switch gate (~1.4 fF) in ~50 ps
Nni  f67  f67b vss vss nmos_lvt nfin=1       $ inverter to the unit-c switch, static: minimum size
* every element sits on n1: the ring's period depends on each node's load with a weight that
* falls as the node gets heavier, so a bank spread over the nodes is monotonic in capacitance
* but not in frequency (spread over n0..n2: 191->192 about -6 LSB).  On one node a higher
* code always means a heavier node, so a lower frequency (carries on the 8 GHz band: +0.8 LSB
* or more at every corner; in capacitance they stay >= +0.6 LSB at cscale 0.8..1.2, 2x wire).
* Cbal0, Cbal2 take part of the mid-code load onto the other nodes (n1 is 14 fF heavier
* than them at code 128)
Cbal0 n0 vss {7.2f*cscale}
Cbal2 n2 vss {7.2f*cscale}
Cw_xf0 xf0 vss {cwire}
Cw_xf1 xf1 vss {cwire}
Cw_xf2 xf2 vss {cwire}
Cw_xf3 xf3 vss {cwire}
Cw_xf4 xf4 vss {cwire}
Cw_xf5 xf5 vss {cwire}
Cw_xua xua vss {cwire}
Cw_xub xub vss {cwire}
Cw_xuc xuc vss {cwire}
Cw_f67 f67 vss {cwire}
Cw_f67b f67b vss {cwire}
Cw_sa sa vss {cwire}
.ends capbank_fine
