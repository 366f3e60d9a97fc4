* cmp_sa: the integral path's comparator on the detector's outputs, an auto-zeroed preamp, a
* StrongARM and an SR latch (DR-3, DR-34)
* inp and inn are qspd's outp and outn (32 kohm to VMID each). Both sides see the same RC and the
* same switches, so what the switches inject is common mode. The preamp zeroes on vcm, the inputs'
* own common mode through two equal resistors, so the zeroing draws no differential charge from
* the detector at its balance (DR-28, DR-45). The tails and the interstage resets hang on vh, a
* half-supply divider of the cell's own.
.subckt cmp_sa vdd vss inp inn ck az up

* input RC, same on both sides: (750 k + R_L 32 k) x 16 f with the gates and wire, 12.6 MHz at
* tt, 8.75 MHz at ss (x1.44), 19.6 MHz at ff (x0.64). 750 k = 23 R_L: the load takes 3.2 / 3.7 /
* 2.4 % off the detector's Kpd at 20 MHz (tt / ss / ff); 600 k with 20 f took 4.8 % at ss
Rin  inp vf  {750k*rscale}
Cin  vf  vss {16f*cscale}
Rim  inn vfm {750k*rscale}
Cim  vfm vss {16f*cscale}

* the inputs' common mode: 2 x 10 Mohm across the detector's outputs (0.3 % off Kpd at DC),
* 250 ns with 50 fF, far below the decisions' rate
Rcp  inp vcm {10meg*rscale}
Rcn  inn vcm {10meg*rscale}
Ccm  vcm vss {50f*cscale}

* half supply for the tails and the interstage resets: 2 x 560 k (0.6 uA), 56 ns with 200 fF;
* the cap takes the resets' charge each cycle
Rhp  vdd vh {560k*rscale}
Rhn  vh  vss {560k*rscale}
Ch   vh  vss {200f*cscale}

* az complement for the zero gates (1 fin each: drives 4 gates only)
Naz_n azb az vss vss nmos_lvt nfin=1 $ az inverter, small load
Naz_p azb az vdd vdd pmos_lvt nfin=1 $ az inverter

* the sample gates close only while az and ck are both low (T/8 after az falls), so the preamp's
* input floats while the StrongARM decides and its kick never reaches vf, vfm: with the gates
* closed until az rose, the decision's kick went into vf and its return (at precharge) into vcm,
* and one seed's stage-1 pair moved the threshold by 1.3 mV through R_s + R_L. 1 fin: 4 gates.
Nsm_na samp az  vss vss nmos_lvt nfin=1 $ samp = nor(az, ck), parallel nmos
Nsm_nb samp ck  vss vss nmos_lvt nfin=1 $ nor, parallel nmos
Nsm_pa snor az  vdd vdd pmos_lvt nfin=1 $ nor, series pmos
Nsm_pb samp ck  snor vdd pmos_lvt nfin=1 $ nor, series pmos
Nsi_n  sampb samp vss vss nmos_lvt nfin=1 $ sampb = not samp
Nsi_p  sampb samp vdd vdd pmos_lvt nfin=1 $ sampb = not samp

* the StrongARM's clock two inverters after ck, so the sample gates have opened before it fires;
* 2 then 4 fins drive its 8-fin tail and four precharge gates
Nck1_n ckb ck  vss vss nmos_lvt nfin=2 $ clock delay, first inverter
Nck1_p ckb ck  vdd vdd pmos_lvt nfin=2 $ clock delay, first inverter
Nck2_n ckd ckb vss vss nmos_lvt nfin=4 $ clock delay, second inverter, drives the StrongARM
Nck2_p ckd ckb vdd vdd pmos_lvt nfin=4 $ clock delay, second inverter

* preamp inputs: gp takes vf while the sample gates are closed, gn takes vfm; while az = 1 both
* take vcm through a second pair of gates. vf and vfm each carry one gate, so what the gates
* inject is the same on both sides. 1 fin: 0.19 to 0.53 V passes either way.
Nsp1n vf   samp gp vss nmos_lvt nfin=1 $ sample gate, inp side, on while az = ck = 0
Nsp1p vf   sampb gp vdd pmos_lvt nfin=1 $ complementary half cancels most injection
Nsn1n vfm  samp gn vss nmos_lvt nfin=1 $ sample gate, inn side (mirror)
Nsn1p vfm  sampb gn vdd pmos_lvt nfin=1 $ complementary half
Nsp0n vcm az  gp vss nmos_lvt nfin=1 $ zero gate, inp side, on at az=1
Nsp0p vcm azb gp vdd pmos_lvt nfin=1 $ complementary half
Nsn0n vcm az  gn vss nmos_lvt nfin=1 $ zero gate, inn side
Nsn0p vcm azb gn vdd pmos_lvt nfin=1 $ complementary half

* preamp, two stages: each about 8.7 uA (6 uW), gain about 5: pairs in moderate inversion
* (gm/I high), 50 k loads drop 0.22 V, tail gated by vh. Two stages (gain ~22 with the
* couplings) divide the StrongARM's mismatch offset, about 17 mV sigma, to under 1 mV; a single
* stage left 3.5 mV sigma (design note). Stage 1's pair has 8 fins: the threshold's sigma over
* 30 seeds fell from 1.10 to 0.96 mV (4 fins), the comparator's share from 3.34 to 2.91 ps.
Npa1 pn gp ps vss nmos_lvt nfin=8 $ stage 1 input pair, 8 fins: its mismatch sets the threshold
Npa2 pp gn ps vss nmos_lvt nfin=8 $ stage 1 input pair
Npat ps vh vss vss nmos_lvt nfin=2 $ stage 1 tail, ~9 uA at Vgs = vdd/2
Rla  vdd pn {50k*rscale}
Rlb  vdd pp {50k*rscale}

* output offset storage between the stages: 5 fF coupling caps (>> 0.2 fF of the next gates),
* stage 2 inputs reset to vh while az = 1, so stage 1's offset is stored, not amplified
Cc1a pp mp {5f*cscale}
Cc1b pn mn {5f*cscale}
Nr1a mp az vh vss nmos_lvt nfin=1 $ reset switch, 1 fin: 5 fF to settle in << 2 ns
Nr1b mn az vh vss nmos_lvt nfin=1 $ reset switch

Nqa1 qn mp qs vss nmos_lvt nfin=4 $ stage 2 input pair, 4 fins for gm and matching
Nqa2 qp mn qs vss nmos_lvt nfin=4 $ stage 2 input pair
Nqat qs vh vss vss nmos_lvt nfin=2 $ stage 2 tail
Rlc  vdd qn {50k*rscale}
Rld  vdd qp {50k*rscale}

* output offset storage into the latch: stage 2's offset is stored the same way
Cca qp lp {5f*cscale}
Ccb qn ln {5f*cscale}
Nrsa lp az vh vss nmos_lvt nfin=1 $ reset switch
Nrsb ln az vh vss nmos_lvt nfin=1 $ reset switch

* StrongARM: 8-fin input pair (its mismatch, divided by the preamp's gain, is most of the
* offset left: 4 fins gave 0.72 mV sigma), 4-fin cross-coupled nmos, 2-fin pmos; 8-fin clocked
* tail for speed; precharge of outputs and internal nodes while ckd = 0
Nsat xt ckd vss vss nmos_lvt nfin=8 $ clocked tail
Nsi1 d1 lp xt vss nmos_lvt nfin=8 $ input, inp side
Nsi2 d2 ln xt vss nmos_lvt nfin=8 $ input, inn side
Nsn1 o1 o2 d1 vss nmos_lvt nfin=4 $ cross-coupled nmos
Nsn2 o2 o1 d2 vss nmos_lvt nfin=4 $ cross-coupled nmos
Nsp1 o1 o2 vdd vdd pmos_lvt nfin=2 $ cross-coupled pmos
Nsp2 o2 o1 vdd vdd pmos_lvt nfin=2 $ cross-coupled pmos
Npr1 o1 ckd vdd vdd pmos_lvt nfin=1 $ output precharge, 1 fin: 2 ns to charge a few fF
Npr2 o2 ckd vdd vdd pmos_lvt nfin=1 $ output precharge
Npr3 d1 ckd vdd vdd pmos_lvt nfin=1 $ internal precharge, no memory between decisions
Npr4 d2 ckd vdd vdd pmos_lvt nfin=1 $ internal precharge

* o1 and o2 each drive one inverter: both inverters sit in the same state (input high) at
* every decision, so the latch sees equal loads whatever the last decision was. (The SR gates
* loaded o1, o2 directly at first: their state-dependent gate charge gave +-0.72 mV of
* hysteresis.) 1 fin each; the mirror-image pair keeps the StrongARM balanced.
Nbs_n s  o1 vss vss nmos_lvt nfin=1 $ set = not o1
Nbs_p s  o1 vdd vdd pmos_lvt nfin=1 $ set = not o1
Nbr_n r  o2 vss vss nmos_lvt nfin=1 $ reset = not o2
Nbr_p r  o2 vdd vdd pmos_lvt nfin=1 $ reset = not o2

* NOR SR latch: s rises when inp > inn (sets q), r rises otherwise (resets q); both low
* during precharge: hold. 1 fin: loads are a few gates.
Nq_na q  r  vss vss nmos_lvt nfin=1 $ q = nor(r, qb)
Nq_nb q  qb vss vss nmos_lvt nfin=1 $ q = nor(r, qb)
Nq_pa sq r  vdd vdd pmos_lvt nfin=1 $ q = nor(r, qb), series
Nq_pb q  qb sq  vdd pmos_lvt nfin=1 $ q = nor(r, qb), series
Nb_na qb s  vss vss nmos_lvt nfin=1 $ qb = nor(s, q)
Nb_nb qb q  vss vss nmos_lvt nfin=1 $ qb = nor(s, q)
Nb_pa sb s  vdd vdd pmos_lvt nfin=1 $ qb = nor(s, q), series
Nb_pb qb q  sb  vdd pmos_lvt nfin=1 $ qb = nor(s, q), series

* output inverter from qb (up = q, buffered) and its dummy on q, so both latch nodes carry the
* same load; 2 fins drive the logic input or bridge
Nou_n up qb vss vss nmos_lvt nfin=2 $ output driver
Nou_p up qb vdd vdd pmos_lvt nfin=2 $ output driver
Ndu_n ud q  vss vss nmos_lvt nfin=2 $ dummy load on q
Ndu_p ud q  vdd vdd pmos_lvt nfin=2 $ dummy load on q

Cw_vf  vf  vss {cwire}
Cw_vfm vfm vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_vh  vh  vss {cwire}
Cw_azb azb vss {cwire}
Cw_samp  samp  vss {cwire}
Cw_sampb sampb vss {cwire}
Cw_snor  snor  vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_gp  gp  vss {cwire}
Cw_gn  gn  vss {cwire}
Cw_ps  ps  vss {cwire}
Cw_pp  pp  vss {cwire}
Cw_pn  pn  vss {cwire}
Cw_mp  mp  vss {cwire}
Cw_mn  mn  vss {cwire}
Cw_qs  qs  vss {cwire}
Cw_qp  qp  vss {cwire}
Cw_qn  qn  vss {cwire}
Cw_lp  lp  vss {cwire}
Cw_ln  ln  vss {cwire}
Cw_xt  xt  vss {cwire}
Cw_d1  d1  vss {cwire}
Cw_d2  d2  vss {cwire}
Cw_o1  o1  vss {cwire}
Cw_o2  o2  vss {cwire}
Cw_s   s   vss {cwire}
Cw_r   r   vss {cwire}
Cw_q   q   vss {cwire}
Cw_qb  qb  vss {cwire}
Cw_sq  sq  vss {cwire}
Cw_sb  sb  vss {cwire}
Cw_ud  ud  vss {cwire}
Cw_up  up  vss {cwire}
.ends cmp_sa
