* bias_cgm, behavioural stand-in: ideal bias voltages, VMID at vdd/2 through a decoupled divider
.subckt bias_cgm vdd vss en vbn vbp vbias vmid
Vbn0 vbn_r vss 0.30
Rbn vbn_r vbn 1
Vbp0 vdd vbp_r 0.30
Rbp vbp_r vbp 1
Vbb vbias vss 0.30
Rm1 vdd vmid {200k*rscale}
Rm2 vmid vss {200k*rscale}
Cm vmid vss {20p*cscale}             $ keeps VMID still while the loop filter's R carries the OTA's current
.ends bias_cgm
