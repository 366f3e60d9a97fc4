* loop_filter, behavioural stand-in: the same R and C; the park switch as an ideal switch
.subckt loop_filter vdd vss in park vmid vctrl
Rs in vctrl {100*rscale}
Rlf vctrl vmid {10k*rscale}
Clf vctrl vss {440f*cscale}
Spk vctrl vmid park vss swpark
.model swpark sw(vt=0.35 vh=0.05 ron=100 roff=1e12)
.ends loop_filter
