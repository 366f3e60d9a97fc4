* ref_buf, behavioural stand-in: AC-coupled slicer at mid-supply with 5 ps edges
.subckt ref_buf vdd vss in out outb
Cac in a {200f*cscale}              $ AC coupling, as the cell
Rsb a vss {200k*rscale}             $ self-bias to mid-supply (with Rsb2)
Rsb2 a vdd {200k*rscale}
Bsl s vss V = v(vdd)*0.5*(1+tanh((v(a)-0.5*v(vdd))/0.005))
Rs s so 1k
Cs so vss 5f                        $ 5 ps edge
Bo out vss V = v(vdd)*0.5*(1+tanh((v(so)-0.5*v(vdd))/0.02))
Bob outb vss V = v(vdd)*0.5*(1-tanh((v(so)-0.5*v(vdd))/0.02))
.ends ref_buf
