* loop_filter, behavioural stand-in: the same R and C as the cell, its VREF_LF replica; the park switch ideal (2 kohm)
.subckt loop_filter vdd vss in park vref_lf vctrl
Rs in vctrl {100*rscale}
Rlfp vctrl vdd {5.6k*rscale}        $ 2.8 kohm to vdd/2, as the cell
Rlfn vctrl vss {5.6k*rscale}
Clf vctrl vss {1.58p*cscale}
Rrfp vref_lf vdd {56k*rscale}       $ the replica divider, as the cell
Rrfn vref_lf vss {56k*rscale}
Crf vref_lf vss {2p*cscale}
Spk vctrl vref_lf park vss swpark
.model swpark sw(vt=0.35 vh=0.05 ron=2k roff=1e12)
.ends loop_filter
