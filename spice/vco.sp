* vco: ring_core + capbank_coarse + capbank_fine + out_buf (meiri-quadlock). Parent: wires only.
* out0 drives out_buf; out1, out2 carry its dummy first stages.
.subckt vco vdd vss vctrl vbn en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 f7 clk_out div_ck
xring vdd vss vctrl vbn en out0 out1 out2 ring_core
xcb vdd vss out0 out1 out2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 capbank_coarse
xfb vdd vss out0 out1 out2 f0 f1 f2 f3 f4 f5 f6 f7 capbank_fine
xob vdd vss out0 out1 out2 clk_out div_ck out_buf
.ends vco
