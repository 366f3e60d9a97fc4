* bias_cgm, behavioural stand-in: ideal bias voltages; VMID = vdd/2 behind 263 ohm, the cell's
* output resistance at tt
.subckt bias_cgm vdd vss en vbn vbp vbias vmid
Vbn0 vbn_r vss 0.30
Rbn vbn_r vbn 1
Vbp0 vdd vbp_r 0.30
Rbp vbp_r vbp 1
Vbb vbias vss 0.30
Bm vm0 vss V = 0.5*v(vdd)
Rm vm0 vmid 263
Cm vmid vss {1p*cscale}
.ends bias_cgm
