* out_buf, behavioural stand-in: ideal slicers with 10 ps edges; the same input load on the
* ring node and on the two dummies.
.subckt out_buf vdd vss in dum1 dum2 clk_out div_ck
Ci in vss 0.3f
Cd1 dum1 vss 0.3f
Cd2 dum2 vss 0.3f
Bo co vss V = v(vdd)*0.5*(1-tanh((v(in)-0.5*v(vdd))/0.03))
Ro co clk_out 250                   $ with the 20 fF sampler (on the bench) a 5 ps edge
Bd dc vss V = v(vdd)*0.5*(1-tanh((v(in)-0.5*v(vdd))/0.03))
Rd dc div_ck 1k
Cdk div_ck vss 3f
.ends out_buf
