* capbank_coarse: 15 thermometer elements sized for equal frequency ratio (meiri-quadlock)
* Element k sits on ring node n(k mod 3).  Equal ratio: each element lowers the loaded ring by
* about 6.3 % of its frequency (fine at 128); the current-starved ring's period grows with the
* nodes' charge, so the elements grow geometrically, each set from the ring bench's measured
* period steps (out0 carries out_buf and n1 the fine bank, so their weights differ).
* Each element is part metal capacitor, part MOS capacitor (gate on the ring node, channel on
* the switch node).  The metal part follows cscale (x1.2 at ss, x0.8 at ff); the devices' gate
* capacitance moves the other way across the corners (about x0.86 at ss, x1.23 at ff at
* 0.55 V), and the ring's own load is mostly device capacitance.  With metal only the steps were
* 1.01 to 1.11 x tt's at ss and 0.86 to 0.98 x at ff; with the MOS share each element moves
* with the node it loads: 30 % on n0 and n2, 20 % on n1, whose fine bank is metal.
* Each switch has 2.5 fins per fF of the element (R*C ~2 ps, wRC ~0.1 at 8 GHz).
.subckt capbank_coarse vdd vss n0 n1 n2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
Cc0  n0 xc0  {4.484f*cscale}   $ metal part of a 6.41 fF element
Nm0  xc0  n0 xc0  vss nmos_lvt nfin=35   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc0  xc0  t0  vss vss nmos_lvt nfin=16   $ switch: 2.5 fins/fF
Cw_xc0  xc0  vss {cwire}
Cc1  n1 xc1  {7.946f*cscale}   $ metal part of a 9.93 fF element
Nm1  xc1  n1 xc1  vss nmos_lvt nfin=36   $ MOS part, 20 %: 0.055 fF a fin at tt
Nc1  xc1  t1  vss vss nmos_lvt nfin=25   $ switch: 2.5 fins/fF
Cw_xc1  xc1  vss {cwire}
Cc2  n2 xc2  {4.122f*cscale}   $ metal part of a 5.89 fF element
Nm2  xc2  n2 xc2  vss nmos_lvt nfin=32   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc2  xc2  t2  vss vss nmos_lvt nfin=15   $ switch: 2.5 fins/fF
Cw_xc2  xc2  vss {cwire}
Cc3  n0 xc3  {5.276f*cscale}   $ metal part of a 7.54 fF element
Nm3  xc3  n0 xc3  vss nmos_lvt nfin=41   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc3  xc3  t3  vss vss nmos_lvt nfin=19   $ switch: 2.5 fins/fF
Cw_xc3  xc3  vss {cwire}
Cc4  n1 xc4  {9.468f*cscale}   $ metal part of a 11.84 fF element
Nm4  xc4  n1 xc4  vss nmos_lvt nfin=43   $ MOS part, 20 %: 0.055 fF a fin at tt
Nc4  xc4  t4  vss vss nmos_lvt nfin=30   $ switch: 2.5 fins/fF
Cw_xc4  xc4  vss {cwire}
Cc5  n2 xc5  {5.017f*cscale}   $ metal part of a 7.17 fF element
Nm5  xc5  n2 xc5  vss nmos_lvt nfin=39   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc5  xc5  t5  vss vss nmos_lvt nfin=18   $ switch: 2.5 fins/fF
Cw_xc5  xc5  vss {cwire}
Cc6  n0 xc6  {6.360f*cscale}   $ metal part of a 9.09 fF element
Nm6  xc6  n0 xc6  vss nmos_lvt nfin=50   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc6  xc6  t6  vss vss nmos_lvt nfin=23   $ switch: 2.5 fins/fF
Cw_xc6  xc6  vss {cwire}
Cc7  n1 xc7  {11.085f*cscale}   $ metal part of a 13.86 fF element
Nm7  xc7  n1 xc7  vss nmos_lvt nfin=50   $ MOS part, 20 %: 0.055 fF a fin at tt
Nc7  xc7  t7  vss vss nmos_lvt nfin=35   $ switch: 2.5 fins/fF
Cw_xc7  xc7  vss {cwire}
Cc8  n2 xc8  {6.038f*cscale}   $ metal part of a 8.63 fF element
Nm8  xc8  n2 xc8  vss nmos_lvt nfin=47   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc8  xc8  t8  vss vss nmos_lvt nfin=22   $ switch: 2.5 fins/fF
Cw_xc8  xc8  vss {cwire}
Cc9  n0 xc9  {7.594f*cscale}   $ metal part of a 10.85 fF element
Nm9  xc9  n0 xc9  vss nmos_lvt nfin=59   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc9  xc9  t9  vss vss nmos_lvt nfin=27   $ switch: 2.5 fins/fF
Cw_xc9  xc9  vss {cwire}
Cc10 n1 xc10 {13.183f*cscale}   $ metal part of a 16.48 fF element
Nm10 xc10 n1 xc10 vss nmos_lvt nfin=60   $ MOS part, 20 %: 0.055 fF a fin at tt
Nc10 xc10 t10 vss vss nmos_lvt nfin=41   $ switch: 2.5 fins/fF
Cw_xc10 xc10 vss {cwire}
Cc11 n2 xc11 {7.398f*cscale}   $ metal part of a 10.57 fF element
Nm11 xc11 n2 xc11 vss nmos_lvt nfin=58   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc11 xc11 t11 vss vss nmos_lvt nfin=26   $ switch: 2.5 fins/fF
Cw_xc11 xc11 vss {cwire}
Cc12 n0 xc12 {9.152f*cscale}   $ metal part of a 13.07 fF element
Nm12 xc12 n0 xc12 vss nmos_lvt nfin=71   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc12 xc12 t12 vss vss nmos_lvt nfin=33   $ switch: 2.5 fins/fF
Cw_xc12 xc12 vss {cwire}
Cc13 n1 xc13 {15.653f*cscale}   $ metal part of a 19.57 fF element
Nm13 xc13 n1 xc13 vss nmos_lvt nfin=71   $ MOS part, 20 %: 0.055 fF a fin at tt
Nc13 xc13 t13 vss vss nmos_lvt nfin=49   $ switch: 2.5 fins/fF
Cw_xc13 xc13 vss {cwire}
Cc14 n2 xc14 {9.019f*cscale}   $ metal part of a 12.88 fF element
Nm14 xc14 n2 xc14 vss nmos_lvt nfin=70   $ MOS part, 30 %: 0.055 fF a fin at tt
Nc14 xc14 t14 vss vss nmos_lvt nfin=32   $ switch: 2.5 fins/fF
Cw_xc14 xc14 vss {cwire}
.ends capbank_coarse
