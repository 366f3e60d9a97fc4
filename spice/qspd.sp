* qspd: quadrature sampling phase detector, complementary current-steering paths with current reuse
*
* PMOS path: tail from vdd (vbp) steers I to outp when REF_I xor DIV_Q = 1, else to outn.
* NMOS path: tail to vss (vbn) sinks I from outp when REF_Q xor DIV_I = 1, else from outn.
* At balance (DIV_I rising on REF_I rising, Q a quarter period behind I) both xor waveforms are the
* same, so the NMOS path sinks what the PMOS path sources: no 2 f_ref ripple. When DIV lags by d the
* net average current into outp is I*4d/T and out of outn the same, so
*   Kpd = (V(outp)-V(outn)) per radian = 4*I*R_L/pi = 4*40u*16k/pi = 0.81 V/rad.
* Tail mismatch moves only the common mode (dI*R_L/2), never the balance point.
* Headroom at 0.7 V: tail 0.15 V, two switches about 0.1 V, output at VMID = 0.35 V on each side.
.subckt qspd vdd vss refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn
* PMOS path. Tail: 4x the 2-fin vbp reference (10 uA) = 40 uA.
Ntp  sp vbp   vdd vdd pmos_lvt nfin=8   $ 40 uA at Vsd about 0.2 V, same density as the vbp diode
* first level, REF_I: 4 fins keep the drop at 40 uA near 40 mV with Vsg about 0.55 V
Npa  na refib sp  vdd pmos_lvt nfin=4   $ on while REF_I = 1
Npb  nb refi  sp  vdd pmos_lvt nfin=4   $ on while REF_I = 0
* second level, DIV_Q: same size as the first level, so both levels switch alike
Npa1 outp divq  na vdd pmos_lvt nfin=4  $ REF_I=1, DIV_Q=0: xor = 1, source into outp
Npa2 outn divqb na vdd pmos_lvt nfin=4  $ REF_I=1, DIV_Q=1: into outn
Npb1 outp divqb nb vdd pmos_lvt nfin=4  $ REF_I=0, DIV_Q=1: xor = 1, into outp
Npb2 outn divq  nb vdd pmos_lvt nfin=4  $ REF_I=0, DIV_Q=0: into outn
* NMOS path, the mirror image. Tail: 4x the 2-fin vbn reference = 40 uA, equal to the PMOS tail.
Ntn  sn vbn   vss vss nmos_lvt nfin=8   $ 40 uA at Vds about 0.2 V, same density as the vbn diode
Nna  ma refq  sn  vss nmos_lvt nfin=4   $ on while REF_Q = 1
Nnb  mb refqb sn  vss nmos_lvt nfin=4   $ on while REF_Q = 0
Nna1 outp divib ma vss nmos_lvt nfin=4  $ REF_Q=1, DIV_I=0: xor = 1, sink from outp
Nna2 outn divi  ma vss nmos_lvt nfin=4  $ REF_Q=1, DIV_I=1: from outn
Nnb1 outp divi  mb vss nmos_lvt nfin=4  $ REF_Q=0, DIV_I=1: xor = 1, from outp
Nnb2 outn divib mb vss nmos_lvt nfin=4  $ REF_Q=0, DIV_I=0: from outn
* loads: R_L sets the common mode at VMID and Kpd; C_D with R_L puts the output pole at
* 1/(2 pi 16k 25f) = 400 MHz, well above the 18 MHz loop, and softens the switching glitches
RLp outp vmid {16k*rscale}
RLn outn vmid {16k*rscale}
CDp outp vss {25f*cscale}
CDn outn vss {25f*cscale}
Cw_sp sp vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
Cw_sn sn vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
.ends qspd
