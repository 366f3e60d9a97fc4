* cmp_sa, behavioural stand-in: inp > inn through the cell's input RC, decided on ck's rising edge, held
.subckt cmp_sa vdd vss inp inn ck az up
Rin inp vf {750k*rscale}
Cin vf vss {16f*cscale}
Rim inn vfm {750k*rscale}
Cim vfm vss {16f*cscale}
Bd d vss V = 0.5*v(vdd)+1e3*(v(vf)-v(vfm))
Aad [d ck] [dd dck] adcb
Af dd dck NULL NULL q qn dff
Ada [q] [up] dacb
Caz az vss 0.5f
.model adcb adc_bridge(in_low={0.5*vdd-0.001} in_high={0.5*vdd+0.001} rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=50p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends cmp_sa
