* pll_analog: the analog half of meiri-quadlock, leaves wired as in the architecture's block
* diagram (section 1). Parent only: no devices.
.subckt pll_analog vdd vss ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 f7 ring_en div_en ota_en park n32 clk_out refck refck_late up divi divq
* reference path: RC-CR quadrature and three buffers (I, Q, and the late comparator clock)
xppf vdd vss ref ppi ppq ppl ref_ppf
xbi vdd vss ppi refck rib ref_buf
xbq vdd vss ppq rq rqb ref_buf
xbl vdd vss ppl refck_late rlb ref_buf
* bias and VMID, always on (kept in standby)
xbias vdd vss vdd vbn vbp vbias vmid bias_cgm
* proportional path: detector, OTA, loop filter
xpd vdd vss refck rib rq rqb divi divib divq divqb vbp vbn vmid pdp pdn qspd
xota vdd vss pdp pdn ota_en n32 vbias ota_out ota
xlf vdd vss ota_out park vref_lf vctrl loop_filter
* integral path's comparator on the detector's outputs: clocked 45 deg late, auto-zeroed while REF_I is low
xcmp vdd vss pdp pdn refck_late rib up cmp_sa
* oscillator with its banks and output buffer
xvco vdd vss vctrl vbn ring_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 f7 clk_out div_ck vco
* divider chain: /2, /7 or /8, /2 in quadrature
xd2 vdd vss div_ck div_en d2 div2_tspc
xd78 vdd vss d2 n32 div_en d16 div78_tspc
xdiq vdd vss d16 divi divib divq divqb div2_iq
.ends pll_analog
