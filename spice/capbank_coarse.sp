* capbank_coarse: 15 thermometer elements sized for equal frequency ratio (meiri-quadlock)
* Element k sits on ring node n(k mod 3).  Equal ratio: each element lowers the loaded ring by
* the same 6.2 % of its frequency (fine at 128), so 15 steps cover x2.62 at tt.  A node's weight
* in the period falls as the node gets heavier, and n1 carries the fine bank (14 fF more than
* n0, n2 at fine 128), so the elements on n1 are about 1.7x those on n0 and n2; each C was set
* from the ring bench's measured steps, not from a formula.
* The dC comments are the small-signal on-minus-off capacitance at 8 GHz.
* Each switch has 2.5 fins per fF (R*C ~2 ps, wRC ~0.1 at 8 GHz); its off state leaves
* C in series with ~0.15 fF wire + 0.011 fF/fin, about 3 to 4 % of the element.
.subckt capbank_coarse vdd vss n0 n1 n2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
Cc0  n0 xc0  {7.012f*cscale}   $ dC 6.60 fF
Nc0  xc0  t0  vss vss nmos_lvt nfin=17   $ 2.5 fins/fF
Cw_xc0  xc0  vss {cwire}
Cc1  n1 xc1  {11.793f*cscale}   $ dC 11.11 fF
Nc1  xc1  t1  vss vss nmos_lvt nfin=28   $ 2.5 fins/fF
Cw_xc1  xc1  vss {cwire}
Cc2  n2 xc2  {6.527f*cscale}   $ dC 6.17 fF
Nc2  xc2  t2  vss vss nmos_lvt nfin=15   $ 2.5 fins/fF
Cw_xc2  xc2  vss {cwire}
Cc3  n0 xc3  {8.119f*cscale}   $ dC 7.68 fF
Nc3  xc3  t3  vss vss nmos_lvt nfin=19   $ 2.5 fins/fF
Cw_xc3  xc3  vss {cwire}
Cc4  n1 xc4  {14.007f*cscale}   $ dC 13.26 fF
Nc4  xc4  t4  vss vss nmos_lvt nfin=33   $ 2.5 fins/fF
Cw_xc4  xc4  vss {cwire}
Cc5  n2 xc5  {7.567f*cscale}   $ dC 7.16 fF
Nc5  xc5  t5  vss vss nmos_lvt nfin=18   $ 2.5 fins/fF
Cw_xc5  xc5  vss {cwire}
Cc6  n0 xc6  {9.598f*cscale}   $ dC 9.11 fF
Nc6  xc6  t6  vss vss nmos_lvt nfin=23   $ 2.5 fins/fF
Cw_xc6  xc6  vss {cwire}
Cc7  n1 xc7  {16.555f*cscale}   $ dC 15.72 fF
Nc7  xc7  t7  vss vss nmos_lvt nfin=39   $ 2.5 fins/fF
Cw_xc7  xc7  vss {cwire}
Cc8  n2 xc8  {9.009f*cscale}   $ dC 8.56 fF
Nc8  xc8  t8  vss vss nmos_lvt nfin=21   $ 2.5 fins/fF
Cw_xc8  xc8  vss {cwire}
Cc9  n0 xc9  {11.500f*cscale}   $ dC 10.94 fF
Nc9  xc9  t9  vss vss nmos_lvt nfin=27   $ 2.5 fins/fF
Cw_xc9  xc9  vss {cwire}
Cc10 n1 xc10 {19.970f*cscale}   $ dC 19.01 fF
Nc10 xc10 t10 vss vss nmos_lvt nfin=48   $ 2.5 fins/fF
Cw_xc10 xc10 vss {cwire}
Cc11 n2 xc11 {10.800f*cscale}   $ dC 10.28 fF
Nc11 xc11 t11 vss vss nmos_lvt nfin=26   $ 2.5 fins/fF
Cw_xc11 xc11 vss {cwire}
Cc12 n0 xc12 {13.845f*cscale}   $ dC 13.18 fF
Nc12 xc12 t12 vss vss nmos_lvt nfin=33   $ 2.5 fins/fF
Cw_xc12 xc12 vss {cwire}
Cc13 n1 xc13 {23.968f*cscale}   $ dC 22.82 fF
Nc13 xc13 t13 vss vss nmos_lvt nfin=57   $ 2.5 fins/fF
Cw_xc13 xc13 vss {cwire}
Cc14 n2 xc14 {13.045f*cscale}   $ dC 12.44 fF
Nc14 xc14 t14 vss vss nmos_lvt nfin=31   $ 2.5 fins/fF
Cw_xc14 xc14 vss {cwire}
.ends capbank_coarse
