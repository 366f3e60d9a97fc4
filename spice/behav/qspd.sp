* qspd, behavioural stand-in: the two paths as ideal steered currents
* PMOS path: I0 into outp when REF_I xor DIV_Q, else into outn.
* NMOS path: I0 out of outp when REF_Q xor DIV_I, else out of outn.  At balance they cancel.
.subckt qspd vdd vss refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn
.param i0=15.3u rl=32k cd=10f         $ Kpd = 4 i0 rl / pi = 0.625 V/rad, as measured on the cell at tt
Bp vmid outp I = i0*( (v(refi)/v(vdd))*(1-v(divq)/v(vdd)) + (1-v(refi)/v(vdd))*(v(divq)/v(vdd))
+               - (v(refq)/v(vdd))*(1-v(divi)/v(vdd)) - (1-v(refq)/v(vdd))*(v(divi)/v(vdd)) )
Bn vmid outn I = -i0*( (v(refi)/v(vdd))*(1-v(divq)/v(vdd)) + (1-v(refi)/v(vdd))*(v(divq)/v(vdd))
+               - (v(refq)/v(vdd))*(1-v(divi)/v(vdd)) - (1-v(refq)/v(vdd))*(v(divi)/v(vdd)) )
Rlp outp vmid {rl*rscale}
Rln outn vmid {rl*rscale}
Cdp outp vss {cd*cscale}
Cdn outn vss {cd*cscale}
.ends qspd
