* div2_iq, behavioural stand-in: master-slave divide-by-2 of two latches; the master (open while
* ck is high) gives I, the slave (open while ck is low) gives Q, a quarter period later.
.subckt div2_iq vdd vss ck divi divib divq divqb
Aad [ck] [dck] adcb
Ain dck dckn inv1
Am sn dck NULL NULL mq mqn lat
As mq dckn NULL NULL sq sn lat
Ada [mq mqn sq sn] [divi divib divq divqb] dacb
.model adcb adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model lat d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.ends div2_iq
