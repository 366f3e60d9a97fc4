* qspd: quadrature sampling phase detector, complementary current-steering paths with current reuse
* PMOS path: tail from vdd (vbp) steers I to outp when REF_I xor DIV_Q = 1, else to outn.
* NMOS path: tail to vss (vbn) sinks I from outp when REF_Q xor DIV_I = 1, else from outn.
* At balance (DIV_I rising on REF_I rising, Q a quarter period behind I) both xor waveforms are the
* same, so the NMOS path sinks what the PMOS path sources: no 2 f_ref ripple. When DIV lags by d the
* net average current into outp is I*4d/T and out of outn the same, so
*   Kpd = (V(outp)-V(outn)) per radian = 4*I*R_L/pi = 4*19u*32k/pi = 0.77 V/rad ideally;
* the tails' output resistance (about 65 to 90 kohm at 20 uA) shunts R_L and 0.63 V/rad is measured.
* A difference dI between the tails flows into VMID: the common mode moves by dI*R_L/2 and the
* balance only a little. On bias_cgm's vbp and vbn the tails differ by +1.4 % at ss (100 C) and
* -1.3 % at ff (0 C) (common mode +4.4 / -4.1 mV), and the balance reads +0.42 / -0.04 ps
* (tt: +0.23 ps, tails within 0.1 %).
* Headroom at 0.7 V: tail 0.25 to 0.28 V, two switches 0.07 to 0.1 V, output at VMID = 0.35 V.
* The tails' difference is most of the 2 f_ref ripple that is left: 34 dB (ss) and 33 dB (ff)
* below one path alone on bias_cgm, 56 dB at tt.
.subckt qspd vdd vss refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn
* PMOS path. Tail: 2x the 2-fin vbp reference (10 uA) = 20 uA.
Ntp  sp vbp   vdd vdd pmos_lvt nfin=4   $ 20 uA at Vsd 0.28 V, same density as the vbp diode
* switches: PMOS 10 fins at both levels; NMOS 8 fins at the first level and 2 at the second.
* This split of the 0.35 V makes the two tails copy equal reference currents alike (within 0.2 %
* with the outputs at VMID), and it sets the balance point (below). bias_cgm's vbp and vbn units
* themselves differ by up to 1.4 % at ss and ff (its vbn copies vbp through a 1:1 mirror).
* first level, REF_I
Npa  na refib sp  vdd pmos_lvt nfin=10  $ on while REF_I = 1
Npb  nb refi  sp  vdd pmos_lvt nfin=10  $ on while REF_I = 0
* second level, DIV_Q: same size as the first level, so both levels switch alike
Npa1 outp divq  na vdd pmos_lvt nfin=10 $ REF_I=1, DIV_Q=0: xor = 1, source into outp
Npa2 outn divqb na vdd pmos_lvt nfin=10 $ REF_I=1, DIV_Q=1: into outn
Npb1 outp divqb nb vdd pmos_lvt nfin=10 $ REF_I=0, DIV_Q=1: xor = 1, into outp
Npb2 outn divq  nb vdd pmos_lvt nfin=10 $ REF_I=0, DIV_Q=0: into outn
* NMOS path. Tail: 2x the 2-fin vbn reference = 20 uA, equal to the PMOS tail.
Ntn  sn vbn   vss vss nmos_lvt nfin=4   $ 20 uA at Vds about 0.25 V, same density as the vbn diode
* The levels are swapped against the PMOS path: DIV_I at the first level, REF_Q at the second. A
* first-level edge acts a few ps later than a second-level one (the node between the levels has to
* swing first); with REF first in one path and DIV first in the other the two lags cancel in the
* balance point. Measured: 5.2 ps with REF first in both paths; 2.1 ps swapped with 3-fin NMOS
* switches; 0.2 ps with the NMOS first level at 8 fins (more charge at ma, mb: a lag like the
* PMOS path's) and the second at 2 (which keeps the tails matched). About 2 ps per fF on ma, mb.
Nna  ma divi  sn  vss nmos_lvt nfin=8   $ on while DIV_I = 1
Nnb  mb divib sn  vss nmos_lvt nfin=8   $ on while DIV_I = 0
Nna1 outp refqb ma vss nmos_lvt nfin=2  $ DIV_I=1, REF_Q=0: xor = 1, sink from outp
Nna2 outn refq  ma vss nmos_lvt nfin=2  $ DIV_I=1, REF_Q=1: from outn
Nnb1 outp refq  mb vss nmos_lvt nfin=2  $ DIV_I=0, REF_Q=1: xor = 1, from outp
Nnb2 outn refqb mb vss nmos_lvt nfin=2  $ DIV_I=0, REF_Q=0: from outn
* loads: R_L sets the common mode at VMID and Kpd; C_D with R_L puts the output pole at
* 1/(2 pi 32k (10f + 5f of switch drains and OTA gate)) = 330 MHz, well above the 18 MHz loop,
* and softens the switching glitches
RLp outp vmid {32k*rscale}
RLn outn vmid {32k*rscale}
CDp outp vss {10f*cscale}
CDn outn vss {10f*cscale}
Cw_sp sp vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
Cw_sn sn vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends qspd
