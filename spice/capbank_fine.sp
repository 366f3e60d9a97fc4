* capbank_fine: 8-bit fine bank, two MSBs segmented into three equal units (meiri-quadlock)
* Ports: vdd vss n0 n1 n2 f0 .. f7 (LSB first).  A higher code adds C: lower f.
* LSB = 0.187 fF effective (0.0625 % of the ring's capacitance at the highest-capacitance band):
* the span, 255 LSB = 47.7 fF, is 18 % of band 15's capacitance (>= 2 x 6.5 % + 3 %).
* Bits 0..5 are binary; f6, f7 drive three equal units of 64 LSB without a decoder:
*   ua = f6 | f7 (two switches in parallel), ub = f7, uc = f6 & f7 (two switches in series),
* so code 64*m + k switches in m units and the carries 63->64, 127->128, 191->192 each
* compare one unit with six binary bits instead of bit 7 with seven.
* Each C is sized so that its on-minus-off capacitance at 8 GHz is its weight: the small bits
* are larger than binary because the 0.15 fF wire on their switch node keeps part of the C
* when off.  Element placement balances the three ring nodes.
.subckt capbank_fine vdd vss n0 n1 n2 f0 f1 f2 f3 f4 f5 f6 f7
Cf0  n2 xf0 {0.294f*cscale}     $ 1 LSB
Nf0  xf0 f0 vss vss nmos_lvt nfin=1
Cf1  n1 xf1 {0.509f*cscale}     $ 2 LSB
Nf1  xf1 f1 vss vss nmos_lvt nfin=1
Cf2  n0 xf2 {0.909f*cscale}     $ 4 LSB
Nf2  xf2 f2 vss vss nmos_lvt nfin=2
Cf3  n2 xf3 {1.696f*cscale}     $ 8 LSB
Nf3  xf3 f3 vss vss nmos_lvt nfin=4
Cf4  n1 xf4 {3.270f*cscale}     $ 16 LSB
Nf4  xf4 f4 vss vss nmos_lvt nfin=6   $ ~2 fins/fF from here up: wRC ~0.13 at 8 GHz
Cf5  n0 xf5 {6.394f*cscale}     $ 32 LSB
Nf5  xf5 f5 vss vss nmos_lvt nfin=12
* unit a: in when f6 or f7
Cua  n0 xua {12.91f*cscale}     $ 64 LSB
Nua6 xua f6 vss vss nmos_lvt nfin=24
Nua7 xua f7 vss vss nmos_lvt nfin=24
* unit b: in when f7
Cub  n1 xub {12.64f*cscale}     $ 64 LSB
Nub7 xub f7 vss vss nmos_lvt nfin=24
* unit c: in when f6 and f7 (2 x 48 fins in series: same R as one 24-fin switch)
Cuc  n2 xuc {12.94f*cscale}     $ 64 LSB
Nuc7 xuc f7 yuc vss nmos_lvt nfin=48
Nuc6 yuc f6 vss vss nmos_lvt nfin=48
Cw_xf0 xf0 vss {cwire}
Cw_xf1 xf1 vss {cwire}
Cw_xf2 xf2 vss {cwire}
Cw_xf3 xf3 vss {cwire}
Cw_xf4 xf4 vss {cwire}
Cw_xf5 xf5 vss {cwire}
Cw_xua xua vss {cwire}
Cw_xub xub vss {cwire}
Cw_xuc xuc vss {cwire}
Cw_yuc yuc vss {cwire}
.ends capbank_fine
