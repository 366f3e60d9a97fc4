* div2_tspc, behavioural stand-in: a toggle flip-flop on the input's rising edge, gated by en
.subckt div2_tspc vdd vss ck en q
Aad [ck en] [dck den] adcb
Atf den dck NULL NULL dq dqn tff
Ada [dq] [q] dacb
.model adcb adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
.model tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.ends div2_tspc
