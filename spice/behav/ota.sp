* ota, behavioural stand-in: saturating transconductor, gain x28/32 when gsel = 0, off when en = 0
.subckt ota vdd vss inp inn en gsel vbias out
.param gm=228u imax=55u            $ G = gm R_lf = 0.64 (the cell at tt); +-55 uA full scale: +-0.15 V on VCTRL (the analog range)
Bo vss out I = (v(en)/v(vdd))*(0.875+0.125*v(gsel)/v(vdd))*imax*tanh(gm*(v(inp)-v(inn))/imax)
.ends ota
