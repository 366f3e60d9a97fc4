* out_buf, behavioural stand-in: ideal slicers with 10 ps edges; the same input load on the
* ring node and on the two dummies.
.subckt out_buf vdd vss in dum1 dum2 clk_out div_ck
Ci in vss 0.3f
Cd1 dum1 vss 0.3f
Cd2 dum2 vss 0.3f
Bo co vss V = v(vdd)*0.5*(1-tanh((v(in)-0.5*v(vdd))/0.03))
Ro co clk_out 250
Cl clk_out vss 20f                  $ the ADC's sampler load (5 ps time constant with Ro)
Bd dc vss V = v(vdd)*0.5*(1-tanh((v(in)-0.5*v(vdd))/0.03))
Rd dc div_ck 1k
Cdk div_ck vss 3f
.ends out_buf
