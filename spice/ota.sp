* ota: two-stage transconductance amplifier, current output into the loop filter
*
* Stage 1: NMOS pair on a vbias tail with diode loads. Stage 2: mirrors of the two diode currents,
* 8 equal 1-fin units a side (7 + 1), push-pull at `out`:
*   i(out) = B * gm1 * (v(inp) - v(inn)),  B = 8 output fins / 8 diode fins = 1,
* current flows into `out` when inp > inn. gm1 is that of a weak-inversion pair on the vbias tail,
* so G = gm*R_lf follows gm/I of the bias, as the ring's starving branch does (DR-5).
* gsel = 1: all 8 units (N = 32); gsel = 0: 7 of 8 (G x 28/32 = 0.875, N = 28).
* en = 0: every output unit's series switch opens, `out` is high impedance and carries no current.
.subckt ota vdd vss inp inn en gsel vbias out
* input pair: 32 fins each at 5 uA stay in weak inversion (Vgs about 0.2 V), leaving the tail
* 0.15 V below the 0.35 V input common mode, and keep Vth mismatch at 5 mV a device
N1   d1 inp t vss nmos_lvt nfin=32      $ its current rises with inp
N2   d2 inn t vss nmos_lvt nfin=32
Nt   t vbias vss vss nmos_lvt nfin=2    $ 10 uA: same device as the vbias reference
* diode loads: 8 fins = the 8 output unit fins, B = 1
NP1   d1 d1 vdd vdd pmos_lvt nfin=8      $ drives the sourcing units
NP2   d2 d2 vdd vdd pmos_lvt nfin=8      $ drives the flip mirror
* flip: d2's current into an NMOS diode, at the same density as the output units. The cascode
* NPc (gate on f) holds NPf's drain near its diode's Vsd, so DIBL does not make NPf copy more than
* NP2: without it the flip path sinks 14 % too much (4 mV systematic offset)
NPf   fc d2 vdd vdd pmos_lvt nfin=8      $ 1:1 with NP2
NPc   f f fc vdd pmos_lvt nfin=8         $ cascode, gate at f: fc sits one Vsg above f
Nf   f f vss vss nmos_lvt nfin=8        $ 1:1 with the 8 sinking unit fins
* sourcing units (PMOS, gate d1): 7 always in use, 1 switched by gsel
NPo7  s7 d1 vdd vdd pmos_lvt nfin=7      $ 7 units
NPo1  s1 d1 vdd vdd pmos_lvt nfin=1      $ 1 unit
NPs7  out enb s7 vdd pmos_lvt nfin=7     $ series switch, same fins as its units: equal drop, ratio kept
NPs1  out selb s1 vdd pmos_lvt nfin=1
* sinking units (NMOS, gate f)
No7  k7 f vss vss nmos_lvt nfin=7
No1  k1 f vss vss nmos_lvt nfin=1
Ns7  out en k7 vss nmos_lvt nfin=7
Ns1  out sel k1 vss nmos_lvt nfin=1
* control: enb = not en; selb = not (en and gsel); sel = en and gsel. Minimum sizes.
Nie  enb en vss vss nmos_lvt nfin=1
NPie  enb en vdd vdd pmos_lvt nfin=1
NPna  selb en vdd vdd pmos_lvt nfin=1
NPnb  selb gsel vdd vdd pmos_lvt nfin=1
Nna  selb en x vss nmos_lvt nfin=1
Nnb  x gsel vss vss nmos_lvt nfin=1
Nis  sel selb vss vss nmos_lvt nfin=1
NPis  sel selb vdd vdd pmos_lvt nfin=1
Cw_t t vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_f f vss {cwire}
Cw_fc fc vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_k7 k7 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_enb enb vss {cwire}
Cw_selb selb vss {cwire}
Cw_sel sel vss {cwire}
Cw_x x vss {cwire}
.ends ota
