* ring_core, behavioural stand-in: three slew-limited inverters whose drive current the control
* voltage trims by kv per volt around mid-supply (Kvco/f = kv); en = 0 stops the ring.
* The node capacitance is the banks' (capbank_coarse, capbank_fine) plus cint here.
.subckt ring_core vdd vss vctrl vbn en out0 out1 out2
.param is0=127u kv=0.125 cint=3f
Bi1 vss out1 I = is0*(1+kv*(v(vctrl)-0.5*v(vdd)))*(v(en)/v(vdd))*tanh((v(vdd)*0.5*(1-tanh((v(out0)-0.5*v(vdd))/0.03))-v(out1))/0.05)
Bi2 vss out2 I = is0*(1+kv*(v(vctrl)-0.5*v(vdd)))*(v(en)/v(vdd))*tanh((v(vdd)*0.5*(1-tanh((v(out1)-0.5*v(vdd))/0.03))-v(out2))/0.05)
Bi0 vss out0 I = is0*(1+kv*(v(vctrl)-0.5*v(vdd)))*(v(en)/v(vdd))*tanh((v(vdd)*0.5*(1-tanh((v(out2)-0.5*v(vdd))/0.03))-v(out0))/0.05)
* while disabled, weak pulls park the nodes in a state the ring leaves at once when en rises
Bp0 vss out0 I = (1-v(en)/v(vdd))*1e-5*(0-v(out0))
Bp1 vss out1 I = (1-v(en)/v(vdd))*1e-5*(v(vdd)-v(out1))
Bp2 vss out2 I = (1-v(en)/v(vdd))*1e-5*(0-v(out2))
C0 out0 vss {cint}
C1 out1 vss {cint}
C2 out2 vss {cint}
.ends ring_core
