* qspd: quadrature sampling phase detector, complementary current-steering paths with current reuse
* PMOS path: tail from vdd (vbp) steers I to outp when REF_I xor DIV_Q = 1, else to outn.
* NMOS path: tail to vss sinks I from outp when REF_Q xor DIV_I = 1, else from outn.
* At balance (DIV_I rising on REF_I rising, Q a quarter period behind I) both xor waveforms are the
* same, so the NMOS path sinks what the PMOS path sources: no 2 f_ref ripple. When DIV lags by d the
* net average current into outp is I*4d/T and out of outn the same, so
*   Kpd = (V(outp)-V(outn)) per radian = 4*I*R_L/pi = 4*19u*32k/pi = 0.77 V/rad ideally;
* the tails' output resistance (about 65 to 90 kohm at 20 uA) shunts R_L and 0.63 V/rad is measured.
* A difference dI between the tails flows into VMID and moves the common mode by dI*R_L/2. Under
* threshold mismatch the 4-fin tails alone spread it by 110 to 170 mV at 3 sigma, so a slow
* common-mode loop sets the NMOS tail's gate (vtn): it senses (outp + outn)/2 through two 1.6 Mohm
* resistors, compares it with VMID in a PMOS pair with a degenerated NMOS mirror, and integrates on
* Ccm. Loop gain 55 to 160, unity gain 0.4 to 1.3 MHz over corners and 0 to 100 C, so it leaves the
* 18 MHz loop alone. Its residual is the pair's own offset (4.5 mV sigma in all).
* vbn is not used inside: the loop replaces the tail's mirror of it.
* Headroom at 0.7 V: tail 0.23 to 0.28 V, two switches 0.07 to 0.1 V, output at VMID = 0.35 V.
* The tails' equality sets the 2 f_ref ripple that is left; the loop holds their average currents
* equal.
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
* NMOS path. Tail: equal to the PMOS tail's 20 uA, held there by the common-mode loop.
Ntn  sn vtn   tn  vss nmos_lvt nfin=32  $ two in series, 0.6 uA a fin: vtn (0.25 to 0.28 V) stays below the pair's sources
Ntn2 tn vtn   vss vss nmos_lvt nfin=32  $ and the stack's length keeps the tail's output resistance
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
* loads: R_L returns the common mode to VMID and sets Kpd; C_D with R_L puts the output pole at
* 1/(2 pi 32k (10f + 5f of switch drains and OTA gate)) = 330 MHz, well above the 18 MHz loop,
* and softens the switching glitches
RLp outp vmid {32.65k*rscale}
RLn outn vmid {32.65k*rscale}
CDp outp vss {10f*cscale}
CDn outn vss {10f*cscale}
* common-mode loop
* sense: with R_L at 32.65k, R_L || 1.6M = 32k differentially; no DC current in common mode
Rcp outp cm {1.6meg*rscale}
Rcn outn cm {1.6meg*rscale}
* tail: 8 one-fin devices in series at vbp, about 0.55 uA; a long device's current, and a stack's
* mismatch is shared by eight
Ncmt1 ct1 vbp vdd vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt2 ct2 vbp ct1 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt3 ct3 vbp ct2 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt4 ct4 vbp ct3 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt5 ct5 vbp ct4 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt6 ct6 vbp ct5 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt7 ct7 vbp ct6 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
Ncmt8 cs  vbp ct7 vdd pmos_lvt nfin=1   $ one of eight in series: a long tail of about 0.55 uA
* pair: 96 fins each, 3 nA a fin, deep weak inversion: 2.9 mV sigma a side, the loop's offset.
* Fewer fins would lift cs for more headroom; more would leave Ncm2 0.1 V at ss, 100 C.
Ncm1 cd  cm   cs vdd pmos_lvt nfin=96   $ cm up: less current into the diode, vtn up
Ncm2 vtn vmid cs vdd pmos_lvt nfin=96   $ twin of Ncm1
* mirror: degenerated (gm*R about 4) so its mismatch refers to the input at about a fifth
Ncl1 cd  cd  cr1 vss nmos_lvt nfin=16   $ diode, 0.25 V: near vtn, so little systematic offset
Ncl2 vtn cd  cr2 vss nmos_lvt nfin=16   $ output side
Rcl1 cr1 vss {400k*rscale}
Rcl2 cr2 vss {400k*rscale}
* integrator: Ccm on the mirror's output resistance is the loop's dominant pole (4 to 16 kHz)
Ccm vtn vss {10p*cscale}
Cw_sp sp vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
Cw_sn sn vss {cwire}
Cw_tn tn vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_cm cm vss {cwire}
Cw_cs cs vss {cwire}
Cw_cd cd vss {cwire}
Cw_cr1 cr1 vss {cwire}
Cw_cr2 cr2 vss {cwire}
Cw_vtn vtn vss {cwire}
Cw_ct1 ct1 vss {cwire}
Cw_ct2 ct2 vss {cwire}
Cw_ct3 ct3 vss {cwire}
Cw_ct4 ct4 vss {cwire}
Cw_ct5 ct5 vss {cwire}
Cw_ct6 ct6 vss {cwire}
Cw_ct7 ct7 vss {cwire}
.ends qspd
