* bias_cgm
.subckt bias_cgm vdd vss en vbn vbp vbias vmid
R1 vdd vmid {10k*rscale}
R2 vmid vss {10k*rscale}
.ends bias_cgm
