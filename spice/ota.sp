* ota: two-stage transconductance amplifier, current output into the loop filter
* Stage 1: NMOS pair with source degeneration (Rdeg between the sources, a vbias tail under each
* source), diode loads. Stage 2: mirrors of the two diode currents, 8 equal units a side (7 + 1),
* push-pull at `out` (a symmetrical, current-mirror OTA):
*   i(out) = B * (I1 - I2),  I1 - I2 = (v(inp) - v(inn)) / (1/gm1 + Rdeg/2),  B = 2,
* current flows into `out` when inp > inn. Rdeg is about 7x 2/gm1, so G = gm_eff*R_lf = 0.64 is
* mostly the ratio R_lf/Rdeg (both scale with rscale); gm1 enters at 1/8 weight.
* The pair's current can move by +-52 uA before one side cuts off: gm stays within 10 % of its
* centre for |inp - inn| < 0.23 V at tt, and the output full scale is about +-85 uA
* (+-0.19 V on VCTRL through R_lf = 2.8k).
* Offset: the degenerated pair refers a current error to the input through I/Gm = 0.23 V, its
* linear input range, so a current-defining device's threshold mismatch lands there 20 to 30
* times over (60 mV sigma with single devices of the same fin ratios). Every current-defining
* device is therefore a stack of 8 in series of 8x the fins: the same current density per
* fin/length, so the same gm/I and mirror ratios, at 64x the area (threshold sigma / 8): 11 mV
* sigma at tt. Larger single devices do not help: at 16x the fins the mirrors drop into weak
* inversion and gm/I rises 2.5x. The offset falls as the square root of the area, so holding
* it to 2 mV this way would take some 2000x; only a trim does that.
* gsel = 1: all 8 units signal (N = 32); gsel = 0: the 8th sourcing unit's gate moves from d1 to
* d2, so 7 of 8 units signal (G x 28/32, N = 28) while all 8 still load `out`: the output
* conductance, and so the ratio at VCTRL, do not change with gsel.
* en = 0: every output unit's series switch opens and `out` carries only leakage (9 nA at ss,
* 30 uV on VCTRL). bias_cgm stays on in standby, so the first stage and the flip mirror keep
* drawing their current (about 80 uA at tt, 130 uA with en = 1).
.subckt ota vdd vss inp inn en gsel vbias out
* input pair: 128 fins each at 26 uA (0.2 uA a fin, weak inversion, Vgs 0.21 V) keep the sources
* 0.14 V up at the 0.35 V input common mode, so the tails stay near saturation, and 2/gm1 small
* beside Rdeg; its own mismatch is 2.5 mV a side at the input
N1    d1 inp sa vss nmos_lvt nfin=128   $ its current rises with inp
N2    d2 inn sb vss nmos_lvt nfin=128   $ twin of N1
Rdeg  sa sb {16.9k*rscale}              $ G = 0.64: 1.1x the single-device value, as the stacked output units' higher resistance raises the R_lf seen
* tails: 8 x 48 fins in series, the density of 6 fins = 3 x the 2-fin vbias reference (30 uA);
* two tails (not one under a split Rdeg) so that Rdeg carries no quiescent current and takes no
* headroom
Ntaa sa vbias ta_1 vss nmos_lvt nfin=48       $ tail A, 1 of 8
Ntab ta_1 vbias ta_2 vss nmos_lvt nfin=48     $ 2 of 8
Ntac ta_2 vbias ta_3 vss nmos_lvt nfin=48     $ 3 of 8
Ntad ta_3 vbias ta_4 vss nmos_lvt nfin=48     $ 4 of 8
Ntae ta_4 vbias ta_5 vss nmos_lvt nfin=48     $ 5 of 8
Ntaf ta_5 vbias ta_6 vss nmos_lvt nfin=48     $ 6 of 8
Ntag ta_6 vbias ta_7 vss nmos_lvt nfin=48     $ 7 of 8
Ntah ta_7 vbias vss vss nmos_lvt nfin=48      $ 8 of 8
Ntba sb vbias tb_1 vss nmos_lvt nfin=48       $ tail B, 1 of 8
Ntbb tb_1 vbias tb_2 vss nmos_lvt nfin=48     $ 2 of 8
Ntbc tb_2 vbias tb_3 vss nmos_lvt nfin=48     $ 3 of 8
Ntbd tb_3 vbias tb_4 vss nmos_lvt nfin=48     $ 4 of 8
Ntbe tb_4 vbias tb_5 vss nmos_lvt nfin=48     $ 5 of 8
Ntbf tb_5 vbias tb_6 vss nmos_lvt nfin=48     $ 6 of 8
Ntbg tb_6 vbias tb_7 vss nmos_lvt nfin=48     $ 7 of 8
Ntbh tb_7 vbias vss vss nmos_lvt nfin=48      $ 8 of 8
* diode loads: 8 x 64 fins, the density of 8 fins against the output units' 16, B = 2; Vsg
* about 0.33 V leaves N1 0.1 V of Vds at inp - inn = +0.2 V
NP1a d1 d1 p1_1 vdd pmos_lvt nfin=64          $ load 1 (diode), 1 of 8
NP1b p1_1 d1 p1_2 vdd pmos_lvt nfin=64        $ 2 of 8
NP1c p1_2 d1 p1_3 vdd pmos_lvt nfin=64        $ 3 of 8
NP1d p1_3 d1 p1_4 vdd pmos_lvt nfin=64        $ 4 of 8
NP1e p1_4 d1 p1_5 vdd pmos_lvt nfin=64        $ 5 of 8
NP1f p1_5 d1 p1_6 vdd pmos_lvt nfin=64        $ 6 of 8
NP1g p1_6 d1 p1_7 vdd pmos_lvt nfin=64        $ 7 of 8
NP1h p1_7 d1 vdd vdd pmos_lvt nfin=64         $ 8 of 8
NP2a d2 d2 p2_1 vdd pmos_lvt nfin=64          $ load 2 (diode), 1 of 8
NP2b p2_1 d2 p2_2 vdd pmos_lvt nfin=64        $ 2 of 8
NP2c p2_2 d2 p2_3 vdd pmos_lvt nfin=64        $ 3 of 8
NP2d p2_3 d2 p2_4 vdd pmos_lvt nfin=64        $ 4 of 8
NP2e p2_4 d2 p2_5 vdd pmos_lvt nfin=64        $ 5 of 8
NP2f p2_5 d2 p2_6 vdd pmos_lvt nfin=64        $ 6 of 8
NP2g p2_6 d2 p2_7 vdd pmos_lvt nfin=64        $ 7 of 8
NP2h p2_7 d2 vdd vdd pmos_lvt nfin=64         $ 8 of 8
* flip: d2's current into an NMOS diode. Nf at 6.6 uA a fin-density sits at Vgs 0.36 V, near
* vdd/2, so NPf's Vsd (vdd - Vgs) is near NP2's Vsg and Nf's Vds near the sinking units' Vds.
* The output's natural level (zero current at zero input) is Nf's Vgs; it does not follow
* vdd/2 over corners (a few mV at ss and ff)
NPfa f d2 pf_1 vdd pmos_lvt nfin=64           $ flip source, 1 of 8
NPfb pf_1 d2 pf_2 vdd pmos_lvt nfin=64        $ 2 of 8
NPfc pf_2 d2 pf_3 vdd pmos_lvt nfin=64        $ 3 of 8
NPfd pf_3 d2 pf_4 vdd pmos_lvt nfin=64        $ 4 of 8
NPfe pf_4 d2 pf_5 vdd pmos_lvt nfin=64        $ 5 of 8
NPff pf_5 d2 pf_6 vdd pmos_lvt nfin=64        $ 6 of 8
NPfg pf_6 d2 pf_7 vdd pmos_lvt nfin=64        $ 7 of 8
NPfh pf_7 d2 vdd vdd pmos_lvt nfin=64         $ 8 of 8
Nfa f f f_1 vss nmos_lvt nfin=32              $ flip diode, 1 of 8
Nfb f_1 f f_2 vss nmos_lvt nfin=32            $ 2 of 8
Nfc f_2 f f_3 vss nmos_lvt nfin=32            $ 3 of 8
Nfd f_3 f f_4 vss nmos_lvt nfin=32            $ 4 of 8
Nfe f_4 f f_5 vss nmos_lvt nfin=32            $ 5 of 8
Nff f_5 f f_6 vss nmos_lvt nfin=32            $ 6 of 8
Nfg f_6 f f_7 vss nmos_lvt nfin=32            $ 7 of 8
Nfh f_7 f vss vss nmos_lvt nfin=32            $ 8 of 8
* sourcing units (PMOS, gate d1, 8 x 16 fins a unit) and their series switches at twice the
* single unit's fins, which keeps the switch drop near 30 mV; all 8 on with en
NPo7a p7 d1 po7_1 vdd pmos_lvt nfin=112       $ 7 sourcing units, 1 of 8
NPo7b po7_1 d1 po7_2 vdd pmos_lvt nfin=112    $ 2 of 8
NPo7c po7_2 d1 po7_3 vdd pmos_lvt nfin=112    $ 3 of 8
NPo7d po7_3 d1 po7_4 vdd pmos_lvt nfin=112    $ 4 of 8
NPo7e po7_4 d1 po7_5 vdd pmos_lvt nfin=112    $ 5 of 8
NPo7f po7_5 d1 po7_6 vdd pmos_lvt nfin=112    $ 6 of 8
NPo7g po7_6 d1 po7_7 vdd pmos_lvt nfin=112    $ 7 of 8
NPo7h po7_7 d1 vdd vdd pmos_lvt nfin=112      $ 8 of 8
NPo1a p1 g8 po1_1 vdd pmos_lvt nfin=16        $ 8th sourcing unit, 1 of 8
NPo1b po1_1 g8 po1_2 vdd pmos_lvt nfin=16     $ 2 of 8
NPo1c po1_2 g8 po1_3 vdd pmos_lvt nfin=16     $ 3 of 8
NPo1d po1_3 g8 po1_4 vdd pmos_lvt nfin=16     $ 4 of 8
NPo1e po1_4 g8 po1_5 vdd pmos_lvt nfin=16     $ 5 of 8
NPo1f po1_5 g8 po1_6 vdd pmos_lvt nfin=16     $ 6 of 8
NPo1g po1_6 g8 po1_7 vdd pmos_lvt nfin=16     $ 7 of 8
NPo1h po1_7 g8 vdd vdd pmos_lvt nfin=16       $ 8 of 8
NPs7  out enb p7 vdd pmos_lvt nfin=28   $ switch of the 7 units
NPs1  out enb p1 vdd pmos_lvt nfin=4    $ switch of the 8th unit
* sinking units (NMOS, gate f, 8 x 8 fins a unit) and their switches at four times the single
* unit's fins (20 mV of drop), the same way
No7a k7 f o7_1 vss nmos_lvt nfin=56           $ 7 sinking units, 1 of 8
No7b o7_1 f o7_2 vss nmos_lvt nfin=56         $ 2 of 8
No7c o7_2 f o7_3 vss nmos_lvt nfin=56         $ 3 of 8
No7d o7_3 f o7_4 vss nmos_lvt nfin=56         $ 4 of 8
No7e o7_4 f o7_5 vss nmos_lvt nfin=56         $ 5 of 8
No7f o7_5 f o7_6 vss nmos_lvt nfin=56         $ 6 of 8
No7g o7_6 f o7_7 vss nmos_lvt nfin=56         $ 7 of 8
No7h o7_7 f vss vss nmos_lvt nfin=56          $ 8 of 8
No1a k1 f o1_1 vss nmos_lvt nfin=8            $ 8th sinking unit, 1 of 8
No1b o1_1 f o1_2 vss nmos_lvt nfin=8          $ 2 of 8
No1c o1_2 f o1_3 vss nmos_lvt nfin=8          $ 3 of 8
No1d o1_3 f o1_4 vss nmos_lvt nfin=8          $ 4 of 8
No1e o1_4 f o1_5 vss nmos_lvt nfin=8          $ 5 of 8
No1f o1_5 f o1_6 vss nmos_lvt nfin=8          $ 6 of 8
No1g o1_6 f o1_7 vss nmos_lvt nfin=8          $ 7 of 8
No1h o1_7 f vss vss nmos_lvt nfin=8           $ 8 of 8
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
Cw_ta_1 ta_1 vss {cwire}
Cw_ta_2 ta_2 vss {cwire}
Cw_ta_3 ta_3 vss {cwire}
Cw_ta_4 ta_4 vss {cwire}
Cw_ta_5 ta_5 vss {cwire}
Cw_ta_6 ta_6 vss {cwire}
Cw_ta_7 ta_7 vss {cwire}
Cw_tb_1 tb_1 vss {cwire}
Cw_tb_2 tb_2 vss {cwire}
Cw_tb_3 tb_3 vss {cwire}
Cw_tb_4 tb_4 vss {cwire}
Cw_tb_5 tb_5 vss {cwire}
Cw_tb_6 tb_6 vss {cwire}
Cw_tb_7 tb_7 vss {cwire}
Cw_p1_1 p1_1 vss {cwire}
Cw_p1_2 p1_2 vss {cwire}
Cw_p1_3 p1_3 vss {cwire}
Cw_p1_4 p1_4 vss {cwire}
Cw_p1_5 p1_5 vss {cwire}
Cw_p1_6 p1_6 vss {cwire}
Cw_p1_7 p1_7 vss {cwire}
Cw_p2_1 p2_1 vss {cwire}
Cw_p2_2 p2_2 vss {cwire}
Cw_p2_3 p2_3 vss {cwire}
Cw_p2_4 p2_4 vss {cwire}
Cw_p2_5 p2_5 vss {cwire}
Cw_p2_6 p2_6 vss {cwire}
Cw_p2_7 p2_7 vss {cwire}
Cw_pf_1 pf_1 vss {cwire}
Cw_pf_2 pf_2 vss {cwire}
Cw_pf_3 pf_3 vss {cwire}
Cw_pf_4 pf_4 vss {cwire}
Cw_pf_5 pf_5 vss {cwire}
Cw_pf_6 pf_6 vss {cwire}
Cw_pf_7 pf_7 vss {cwire}
Cw_f_1 f_1 vss {cwire}
Cw_f_2 f_2 vss {cwire}
Cw_f_3 f_3 vss {cwire}
Cw_f_4 f_4 vss {cwire}
Cw_f_5 f_5 vss {cwire}
Cw_f_6 f_6 vss {cwire}
Cw_f_7 f_7 vss {cwire}
Cw_po7_1 po7_1 vss {cwire}
Cw_po7_2 po7_2 vss {cwire}
Cw_po7_3 po7_3 vss {cwire}
Cw_po7_4 po7_4 vss {cwire}
Cw_po7_5 po7_5 vss {cwire}
Cw_po7_6 po7_6 vss {cwire}
Cw_po7_7 po7_7 vss {cwire}
Cw_po1_1 po1_1 vss {cwire}
Cw_po1_2 po1_2 vss {cwire}
Cw_po1_3 po1_3 vss {cwire}
Cw_po1_4 po1_4 vss {cwire}
Cw_po1_5 po1_5 vss {cwire}
Cw_po1_6 po1_6 vss {cwire}
Cw_po1_7 po1_7 vss {cwire}
Cw_o7_1 o7_1 vss {cwire}
Cw_o7_2 o7_2 vss {cwire}
Cw_o7_3 o7_3 vss {cwire}
Cw_o7_4 o7_4 vss {cwire}
Cw_o7_5 o7_5 vss {cwire}
Cw_o7_6 o7_6 vss {cwire}
Cw_o7_7 o7_7 vss {cwire}
Cw_o1_1 o1_1 vss {cwire}
Cw_o1_2 o1_2 vss {cwire}
Cw_o1_3 o1_3 vss {cwire}
Cw_o1_4 o1_4 vss {cwire}
Cw_o1_5 o1_5 vss {cwire}
Cw_o1_6 o1_6 vss {cwire}
Cw_o1_7 o1_7 vss {cwire}
.ends ota
