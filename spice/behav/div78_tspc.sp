* div78_tspc, behavioural stand-in: divide by 8 (sel = 1) or 7 (sel = 0); the /7 is the AND of
* two /7 counters on the input's rising and falling edges, high for 3.5 input cycles (50 % duty).
.subckt div78_tspc vdd vss ck sel en q
Aad [ck sel en] [dck dsel den] adcb
Agt [dck den] dckg and1
Ain dckg dckn inv1
Af8 dckg q8 fd8
Af7a dckg q7a fd7
Af7b dckn q7b fd7
Aa7 [q7a q7b] q7 and1
Ais dsel dseln inv1
Am1 [q8 dsel] x8 and1
Am2 [q7 dseln] x7 and1
Aor [x8 x7] qd or1
Ada [qd] [q] dacb
.model adcb adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
.model and1 d_and(rise_delay=1p fall_delay=1p)
.model or1 d_or(rise_delay=1p fall_delay=1p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model fd8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p)
.model fd7 d_fdiv(div_factor=7 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.ends div78_tspc
