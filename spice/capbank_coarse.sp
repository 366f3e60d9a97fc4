* capbank_coarse: 15 thermometer elements sized for equal frequency ratio (meiri-quadlock)
* Ports: vdd vss n0 n1 n2 t0 .. t14.  Line tk high switches element k in: more C, lower f.
* Element k sits on ring node n(k mod 3) (the ring's period depends on the sum of the node loads).
* Equal ratio: each element adds 6.84 % of the ring's period at the band below it, so
* dC(k) = 7.31 fF x 1.0684^k (effective, switch on minus off at 8 GHz); 15 steps give x2.70.
* Each switch has 2.5 fins per fF (R*C ~2 ps, wRC ~0.1 at 8 GHz); its off state leaves
* C in series with ~0.15 fF wire + 0.011 fF/fin, about 3 to 4 % of the element.
.subckt capbank_coarse vdd vss n0 n1 n2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
Cc0  n0 xc0  {7.758f*cscale}   $ dC 7.31 fF
Nc0  xc0  t0  vss vss nmos_lvt nfin=18   $ 2.5 fins/fF
Cw_xc0  xc0  vss {cwire}
Cc1  n1 xc1  {8.278f*cscale}   $ dC 7.81 fF
Nc1  xc1  t1  vss vss nmos_lvt nfin=20   $ 2.5 fins/fF
Cw_xc1  xc1  vss {cwire}
Cc2  n2 xc2  {8.834f*cscale}   $ dC 8.34 fF
Nc2  xc2  t2  vss vss nmos_lvt nfin=21   $ 2.5 fins/fF
Cw_xc2  xc2  vss {cwire}
Cc3  n0 xc3  {9.429f*cscale}   $ dC 8.91 fF
Nc3  xc3  t3  vss vss nmos_lvt nfin=22   $ 2.5 fins/fF
Cw_xc3  xc3  vss {cwire}
Cc4  n1 xc4  {10.063f*cscale}   $ dC 9.52 fF
Nc4  xc4  t4  vss vss nmos_lvt nfin=24   $ 2.5 fins/fF
Cw_xc4  xc4  vss {cwire}
Cc5  n2 xc5  {10.742f*cscale}   $ dC 10.18 fF
Nc5  xc5  t5  vss vss nmos_lvt nfin=25   $ 2.5 fins/fF
Cw_xc5  xc5  vss {cwire}
Cc6  n0 xc6  {11.467f*cscale}   $ dC 10.87 fF
Nc6  xc6  t6  vss vss nmos_lvt nfin=27   $ 2.5 fins/fF
Cw_xc6  xc6  vss {cwire}
Cc7  n1 xc7  {12.241f*cscale}   $ dC 11.62 fF
Nc7  xc7  t7  vss vss nmos_lvt nfin=29   $ 2.5 fins/fF
Cw_xc7  xc7  vss {cwire}
Cc8  n2 xc8  {13.068f*cscale}   $ dC 12.41 fF
Nc8  xc8  t8  vss vss nmos_lvt nfin=31   $ 2.5 fins/fF
Cw_xc8  xc8  vss {cwire}
Cc9  n0 xc9  {13.952f*cscale}   $ dC 13.26 fF
Nc9  xc9  t9  vss vss nmos_lvt nfin=33   $ 2.5 fins/fF
Cw_xc9  xc9  vss {cwire}
Cc10 n1 xc10 {14.896f*cscale}   $ dC 14.17 fF
Nc10 xc10 t10 vss vss nmos_lvt nfin=35   $ 2.5 fins/fF
Cw_xc10 xc10 vss {cwire}
Cc11 n2 xc11 {15.905f*cscale}   $ dC 15.14 fF
Nc11 xc11 t11 vss vss nmos_lvt nfin=38   $ 2.5 fins/fF
Cw_xc11 xc11 vss {cwire}
Cc12 n0 xc12 {16.983f*cscale}   $ dC 16.17 fF
Nc12 xc12 t12 vss vss nmos_lvt nfin=40   $ 2.5 fins/fF
Cw_xc12 xc12 vss {cwire}
Cc13 n1 xc13 {18.134f*cscale}   $ dC 17.28 fF
Nc13 xc13 t13 vss vss nmos_lvt nfin=43   $ 2.5 fins/fF
Cw_xc13 xc13 vss {cwire}
Cc14 n2 xc14 {19.365f*cscale}   $ dC 18.46 fF
Nc14 xc14 t14 vss vss nmos_lvt nfin=46   $ 2.5 fins/fF
Cw_xc14 xc14 vss {cwire}
.ends capbank_coarse
