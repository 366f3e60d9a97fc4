* ota: two-stage transconductance amplifier, current output into the loop filter
* Stage 1: NMOS pair with source degeneration (Rdeg between the sources, a vbias tail under each
* source), diode loads. Stage 2: mirrors of the two diode currents, 8 equal units a side (7 + 1),
* push-pull at `out` (a symmetrical, current-mirror OTA):
*   i(out) = B * (I1 - I2),  I1 - I2 = (v(inp) - v(inn)) / (1/gm1 + Rdeg/2),  B = 16/8 = 2,
* current flows into `out` when inp > inn. Rdeg (15.4k) is 7x 2/gm1 (2.2k), so G = gm_eff*R_lf
* = 0.64 is mostly the ratio R_lf/Rdeg (both scale with rscale); gm1 enters at 1/8 weight.
* The tails sit at Vds 0.14 V, near their knee: 26 uA each at tt, and their output conductance
* (42 uS each) shunts Rdeg/2 by a quarter.
* The pair's current can move by +-52 uA before one side cuts off: gm stays within 10 % of its
* centre for |inp - inn| < 0.23 V at tt, and the output full scale is about +-85 uA
* (+-0.19 V on VCTRL through R_lf = 2.8k).
* gsel = 1: all 8 units signal (N = 32); gsel = 0: the 8th sourcing unit's gate moves from d1 to
* d2, so 7 of 8 units signal (G x 28/32, N = 28) while all 8 still load `out`: the output
* conductance, and so the ratio at VCTRL, do not change with gsel.
* en = 0: every output unit's series switch opens, `out` is high impedance and carries no current
* (the first stage stays biased; standby removes vbias at bias_cgm).
.subckt ota vdd vss inp inn en gsel vbias out
* input pair: 128 fins each at 26 uA (0.2 uA a fin, weak inversion, Vgs 0.21 V) keep the sources
* 0.14 V up at the 0.35 V input common mode, so the tails stay near saturation, and 2/gm1 small
* beside Rdeg
N1    d1 inp sa vss nmos_lvt nfin=128   $ its current rises with inp
N2    d2 inn sb vss nmos_lvt nfin=128   $ twin of N1
Rdeg  sa sb {15.4k*rscale}              $ sets G = 0.64 with R_lf 2.8k; same rscale as R_lf
* tails: 6 fins each = 3 x the 2-fin vbias reference (30 uA in saturation); two tails (not one
* under a split Rdeg) so that Rdeg carries no quiescent current and takes no headroom
Nta   sa vbias vss vss nmos_lvt nfin=6  $ 30 uA
Ntb   sb vbias vss vss nmos_lvt nfin=6  $ 30 uA
* diode loads: 8 fins against the 16 output unit fins, B = 2; at 3.3 uA a fin Vsg is 0.33 V,
* which leaves N1 0.1 V of Vds at inp - inn = +0.2 V
NP1   d1 d1 vdd vdd pmos_lvt nfin=8     $ drives the sourcing units
NP2   d2 d2 vdd vdd pmos_lvt nfin=8     $ drives the flip mirror
* flip: d2's current into an NMOS diode. Nf at 6.6 uA a fin sits at Vgs 0.36 V, near vdd/2, so
* NPf's Vsd (vdd - Vgs) is near NP2's Vsg and Nf's Vds near the sinking units' Vds. The output's
* natural level (zero current at zero input) is Nf's Vgs: 0.31 mV of offset at tt. It does not
* follow vdd/2 over corners (about +-5 mV at ss and ff)
NPf   f d2 vdd vdd pmos_lvt nfin=8      $ 1:1 with NP2
Nf    f f vss vss nmos_lvt nfin=4       $ 4:8 to the sinking unit fins, as NP1's 8:16
* sourcing units (PMOS, gate d1, 2 fins a unit) and their series switches at twice the unit
* fins, which keeps the switch drop near 30 mV; all 8 on with en
NPo7  p7 d1 vdd vdd pmos_lvt nfin=14    $ 7 units
NPo1  p1 g8 vdd vdd pmos_lvt nfin=2     $ 1 unit, gate d1 (gsel = 1) or d2 (gsel = 0)
NPs7  out enb p7 vdd pmos_lvt nfin=28   $ switch of the 7 units
NPs1  out enb p1 vdd pmos_lvt nfin=4    $ switch of the 8th unit
* sinking units (NMOS, gate f, 1 fin a unit) and their switches at four times the unit fins
* (20 mV of drop), the same way
No7   k7 f vss vss nmos_lvt nfin=7      $ 7 units
No1   k1 f vss vss nmos_lvt nfin=1      $ 1 unit
Ns7   out en k7 vss nmos_lvt nfin=28    $ switch of the 7 units
Ns1   out en k1 vss nmos_lvt nfin=4     $ switch of the 8th unit
* 8th sourcing unit's gate: d1 with gsel = 1; d2 with gsel = 0, where it sources the copy of I2
* that its sinking twin sinks, so it carries no signal but still loads `out` as before
Nm1   g8 gsel d1 vss nmos_lvt nfin=1    $ static line, minimum size
NPm1  g8 gselb d1 vdd pmos_lvt nfin=1        $ gsel steering gate, static: minimum size
Nm2   g8 gselb d2 vss nmos_lvt nfin=1        $ gsel steering gate, static: minimum size
NPm2  g8 gsel d2 vdd pmos_lvt nfin=1         $ gsel steering gate, static: minimum size
* control, minimum sizes (static lines): enb = not en; gselb = not gsel
Nie   enb en vss vss nmos_lvt nfin=1         $ enb inverter, static: minimum size
NPie  enb en vdd vdd pmos_lvt nfin=1         $ enb inverter, static: minimum size
Nig   gselb gsel vss vss nmos_lvt nfin=1     $ gselb inverter, static: minimum size
NPig  gselb gsel vdd vdd pmos_lvt nfin=1     $ gselb inverter, static: minimum size
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_f f vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_k7 k7 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_enb enb vss {cwire}
Cw_g8 g8 vss {cwire}
Cw_gselb gselb vss {cwire}
.ends ota
