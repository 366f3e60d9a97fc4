* capbank_fine, behavioural stand-in: 8 binary-weighted ideal switched capacitors a node,
* full scale 2.58 fF a node = 16 % of the highest-capacitance band's node capacitance.
.subckt capbank_fine vdd vss n0 n1 n2 f0 f1 f2 f3 f4 f5 f6 f7
S0_0 n0 m0_0 f0 vss swb
C0_0 m0_0 vss {1.0099e-17*cscale}
S0_1 n1 m0_1 f0 vss swb
C0_1 m0_1 vss {1.0099e-17*cscale}
S0_2 n2 m0_2 f0 vss swb
C0_2 m0_2 vss {1.0099e-17*cscale}
S1_0 n0 m1_0 f1 vss swb
C1_0 m1_0 vss {2.0199e-17*cscale}
S1_1 n1 m1_1 f1 vss swb
C1_1 m1_1 vss {2.0199e-17*cscale}
S1_2 n2 m1_2 f1 vss swb
C1_2 m1_2 vss {2.0199e-17*cscale}
S2_0 n0 m2_0 f2 vss swb
C2_0 m2_0 vss {4.0398e-17*cscale}
S2_1 n1 m2_1 f2 vss swb
C2_1 m2_1 vss {4.0398e-17*cscale}
S2_2 n2 m2_2 f2 vss swb
C2_2 m2_2 vss {4.0398e-17*cscale}
S3_0 n0 m3_0 f3 vss swb
C3_0 m3_0 vss {8.0796e-17*cscale}
S3_1 n1 m3_1 f3 vss swb
C3_1 m3_1 vss {8.0796e-17*cscale}
S3_2 n2 m3_2 f3 vss swb
C3_2 m3_2 vss {8.0796e-17*cscale}
S4_0 n0 m4_0 f4 vss swb
C4_0 m4_0 vss {1.6159e-16*cscale}
S4_1 n1 m4_1 f4 vss swb
C4_1 m4_1 vss {1.6159e-16*cscale}
S4_2 n2 m4_2 f4 vss swb
C4_2 m4_2 vss {1.6159e-16*cscale}
S5_0 n0 m5_0 f5 vss swb
C5_0 m5_0 vss {3.2318e-16*cscale}
S5_1 n1 m5_1 f5 vss swb
C5_1 m5_1 vss {3.2318e-16*cscale}
S5_2 n2 m5_2 f5 vss swb
C5_2 m5_2 vss {3.2318e-16*cscale}
S6_0 n0 m6_0 f6 vss swb
C6_0 m6_0 vss {6.4637e-16*cscale}
S6_1 n1 m6_1 f6 vss swb
C6_1 m6_1 vss {6.4637e-16*cscale}
S6_2 n2 m6_2 f6 vss swb
C6_2 m6_2 vss {6.4637e-16*cscale}
S7_0 n0 m7_0 f7 vss swb
C7_0 m7_0 vss {1.2927e-15*cscale}
S7_1 n1 m7_1 f7 vss swb
C7_1 m7_1 vss {1.2927e-15*cscale}
S7_2 n2 m7_2 f7 vss swb
C7_2 m7_2 vss {1.2927e-15*cscale}
.model swb sw(vt=0.35 vh=0.05 ron=50 roff=1e12)
.ends capbank_fine
