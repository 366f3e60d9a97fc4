* cmp_sa: the integral path's comparator, an auto-zeroed preamp, a StrongARM and an SR latch (DR-3)
* Both inputs see the same RC and the same switches, so the switches' charge injection is common
* mode and the systematic offset stays small. vref_lf is the loop filter's VREF_LF, a 28 kohm
* node: the comparator zeroes on it as well, so that in lock no cycle charges a capacitance
* between two levels through it (DR-28).
.subckt cmp_sa vdd vss vctrl vref_lf ck az up

* input RC, same on both sides: 12.5 k x 400 f = 5 ns, 31.8 MHz at tt, 49.7 MHz at ff (x0.64);
* the 400 fF also swallows the switches' charge so that little reaches VCTRL (kickback)
Rin  vctrl vf  {12.5k*rscale}
Cin  vf    vss {400f*cscale}
Rim  vref_lf  vfm {12.5k*rscale}
Cim  vfm   vss {400f*cscale}

* az complement for the transmission gates (1 fin each: drives 6 gates only)
Naz_n azb az vss vss nmos_lvt nfin=1 $ az inverter, small load
Naz_p azb az vdd vdd pmos_lvt nfin=1 $ az inverter

* preamp inputs: gp takes vf while az = 0, gn takes vfm (the same gate, mirror side); while
* az = 1 both take VREF_LF itself through a second pair of gates. vf and vfm each carry one gate, so
* what the gates inject is the same on both sides (common mode). 1 fin: 0.35 V passes either way.
Nsp1n vf   azb gp vss nmos_lvt nfin=1 $ sample gate, vctrl side, on at az=0
Nsp1p vf   az  gp vdd pmos_lvt nfin=1 $ complementary half cancels most injection
Nsn1n vfm  azb gn vss nmos_lvt nfin=1 $ sample gate, vref_lf side (mirror)
Nsn1p vfm  az  gn vdd pmos_lvt nfin=1 $ complementary half
Nsp0n vref_lf az  gp vss nmos_lvt nfin=1 $ zero gate, vctrl side, on at az=1
Nsp0p vref_lf azb gp vdd pmos_lvt nfin=1 $ complementary half
Nsn0n vref_lf az  gn vss nmos_lvt nfin=1 $ zero gate, vref_lf side
Nsn0p vref_lf azb gn vdd pmos_lvt nfin=1 $ complementary half

* preamp, two equal stages: each about 8.7 uA (6 uW), gain about 5: 4-fin pair in moderate
* inversion (gm/I high), 50 k loads drop 0.22 V, tail gated by VREF_LF (a current source without a
* bias port). Two stages (gain ~22 with the couplings) divide the StrongARM's mismatch offset,
* about 17 mV sigma, to under 1 mV; a single stage left 3.5 mV sigma (design note).
Npa1 pn gp ps vss nmos_lvt nfin=4 $ stage 1 input pair, 4 fins for gm and matching
Npa2 pp gn ps vss nmos_lvt nfin=4 $ stage 1 input pair
Npat ps vref_lf vss vss nmos_lvt nfin=2 $ stage 1 tail, ~9 uA at Vgs = VREF_LF
Rla  vdd pn {50k*rscale}
Rlb  vdd pp {50k*rscale}

* output offset storage between the stages: 5 fF coupling caps (>> 0.2 fF of the next gates),
* stage 2 inputs reset to VREF_LF while az = 1, so stage 1's offset is stored, not amplified
Cc1a pp mp {5f*cscale}
Cc1b pn mn {5f*cscale}
Nr1a mp az vref_lf vss nmos_lvt nfin=1 $ reset switch, 1 fin: 5 fF to settle in << 2 ns
Nr1b mn az vref_lf vss nmos_lvt nfin=1 $ reset switch

Nqa1 qn mp qs vss nmos_lvt nfin=4 $ stage 2 input pair, same as stage 1
Nqa2 qp mn qs vss nmos_lvt nfin=4 $ stage 2 input pair
Nqat qs vref_lf vss vss nmos_lvt nfin=2 $ stage 2 tail
Rlc  vdd qn {50k*rscale}
Rld  vdd qp {50k*rscale}

* output offset storage into the latch: stage 2's offset is stored the same way
Cca qp lp {5f*cscale}
Ccb qn ln {5f*cscale}
Nrsa lp az vref_lf vss nmos_lvt nfin=1 $ reset switch
Nrsb ln az vref_lf vss nmos_lvt nfin=1 $ reset switch

* StrongARM: 8-fin input pair (its mismatch, divided by the preamp's gain, is most of the
* offset left: 4 fins gave 0.72 mV sigma), 4-fin cross-coupled nmos, 2-fin pmos; 8-fin clocked
* tail for speed at VGS = VREF_LF; precharge of outputs and internal nodes while ck = 0
Nsat xt ck vss vss nmos_lvt nfin=8 $ clocked tail
Nsi1 d1 lp xt vss nmos_lvt nfin=8 $ input, vctrl side
Nsi2 d2 ln xt vss nmos_lvt nfin=8 $ input, vref_lf side
Nsn1 o1 o2 d1 vss nmos_lvt nfin=4 $ cross-coupled nmos
Nsn2 o2 o1 d2 vss nmos_lvt nfin=4 $ cross-coupled nmos
Nsp1 o1 o2 vdd vdd pmos_lvt nfin=2 $ cross-coupled pmos
Nsp2 o2 o1 vdd vdd pmos_lvt nfin=2 $ cross-coupled pmos
Npr1 o1 ck vdd vdd pmos_lvt nfin=1 $ output precharge, 1 fin: 2 ns to charge a few fF
Npr2 o2 ck vdd vdd pmos_lvt nfin=1 $ output precharge
Npr3 d1 ck vdd vdd pmos_lvt nfin=1 $ internal precharge, no memory between decisions
Npr4 d2 ck vdd vdd pmos_lvt nfin=1 $ internal precharge

* o1 and o2 each drive one inverter: both inverters sit in the same state (input high) at
* every decision, so the latch sees equal loads whatever the last decision was. (The SR gates
* loaded o1, o2 directly at first: their state-dependent gate charge gave +-0.72 mV of
* hysteresis.) 1 fin each; the mirror-image pair keeps the StrongARM balanced.
Nbs_n s  o1 vss vss nmos_lvt nfin=1 $ set = not o1
Nbs_p s  o1 vdd vdd pmos_lvt nfin=1 $ set = not o1
Nbr_n r  o2 vss vss nmos_lvt nfin=1 $ reset = not o2
Nbr_p r  o2 vdd vdd pmos_lvt nfin=1 $ reset = not o2

* NOR SR latch: s rises when vctrl > vref_lf (sets q), r rises otherwise (resets q); both low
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
Cw_azb azb vss {cwire}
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
