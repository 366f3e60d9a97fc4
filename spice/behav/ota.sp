* ota, behavioural stand-in: saturating transconductor, gain x28/32 when gsel = 0, off when en = 0
.subckt ota vdd vss inp inn en gsel vbias out
.param gm=157u imax=30u
Bo vss out I = (v(en)/v(vdd))*(0.875+0.125*v(gsel)/v(vdd))*imax*tanh(gm*(v(inp)-v(inn))/imax)
.ends ota
