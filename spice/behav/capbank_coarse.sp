* capbank_coarse, behavioural stand-in: ideal switched capacitors, 15 thermometer elements
* sized for an equal frequency ratio of 1.068 a step (element k adds C0*r^k*(r-1) a node).
.subckt capbank_coarse vdd vss n0 n1 n2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
S0_0 n0 m0_0 t0 vss swb
C0_0 m0_0 vss {4.0800e-16*cscale}
S0_1 n1 m0_1 t0 vss swb
C0_1 m0_1 vss {4.0800e-16*cscale}
S0_2 n2 m0_2 t0 vss swb
C0_2 m0_2 vss {4.0800e-16*cscale}
S1_0 n0 m1_0 t1 vss swb
C1_0 m1_0 vss {4.3574e-16*cscale}
S1_1 n1 m1_1 t1 vss swb
C1_1 m1_1 vss {4.3574e-16*cscale}
S1_2 n2 m1_2 t1 vss swb
C1_2 m1_2 vss {4.3574e-16*cscale}
S2_0 n0 m2_0 t2 vss swb
C2_0 m2_0 vss {4.6537e-16*cscale}
S2_1 n1 m2_1 t2 vss swb
C2_1 m2_1 vss {4.6537e-16*cscale}
S2_2 n2 m2_2 t2 vss swb
C2_2 m2_2 vss {4.6537e-16*cscale}
S3_0 n0 m3_0 t3 vss swb
C3_0 m3_0 vss {4.9702e-16*cscale}
S3_1 n1 m3_1 t3 vss swb
C3_1 m3_1 vss {4.9702e-16*cscale}
S3_2 n2 m3_2 t3 vss swb
C3_2 m3_2 vss {4.9702e-16*cscale}
S4_0 n0 m4_0 t4 vss swb
C4_0 m4_0 vss {5.3082e-16*cscale}
S4_1 n1 m4_1 t4 vss swb
C4_1 m4_1 vss {5.3082e-16*cscale}
S4_2 n2 m4_2 t4 vss swb
C4_2 m4_2 vss {5.3082e-16*cscale}
S5_0 n0 m5_0 t5 vss swb
C5_0 m5_0 vss {5.6691e-16*cscale}
S5_1 n1 m5_1 t5 vss swb
C5_1 m5_1 vss {5.6691e-16*cscale}
S5_2 n2 m5_2 t5 vss swb
C5_2 m5_2 vss {5.6691e-16*cscale}
S6_0 n0 m6_0 t6 vss swb
C6_0 m6_0 vss {6.0546e-16*cscale}
S6_1 n1 m6_1 t6 vss swb
C6_1 m6_1 vss {6.0546e-16*cscale}
S6_2 n2 m6_2 t6 vss swb
C6_2 m6_2 vss {6.0546e-16*cscale}
S7_0 n0 m7_0 t7 vss swb
C7_0 m7_0 vss {6.4663e-16*cscale}
S7_1 n1 m7_1 t7 vss swb
C7_1 m7_1 vss {6.4663e-16*cscale}
S7_2 n2 m7_2 t7 vss swb
C7_2 m7_2 vss {6.4663e-16*cscale}
S8_0 n0 m8_0 t8 vss swb
C8_0 m8_0 vss {6.9061e-16*cscale}
S8_1 n1 m8_1 t8 vss swb
C8_1 m8_1 vss {6.9061e-16*cscale}
S8_2 n2 m8_2 t8 vss swb
C8_2 m8_2 vss {6.9061e-16*cscale}
S9_0 n0 m9_0 t9 vss swb
C9_0 m9_0 vss {7.3757e-16*cscale}
S9_1 n1 m9_1 t9 vss swb
C9_1 m9_1 vss {7.3757e-16*cscale}
S9_2 n2 m9_2 t9 vss swb
C9_2 m9_2 vss {7.3757e-16*cscale}
S10_0 n0 m10_0 t10 vss swb
C10_0 m10_0 vss {7.8772e-16*cscale}
S10_1 n1 m10_1 t10 vss swb
C10_1 m10_1 vss {7.8772e-16*cscale}
S10_2 n2 m10_2 t10 vss swb
C10_2 m10_2 vss {7.8772e-16*cscale}
S11_0 n0 m11_0 t11 vss swb
C11_0 m11_0 vss {8.4129e-16*cscale}
S11_1 n1 m11_1 t11 vss swb
C11_1 m11_1 vss {8.4129e-16*cscale}
S11_2 n2 m11_2 t11 vss swb
C11_2 m11_2 vss {8.4129e-16*cscale}
S12_0 n0 m12_0 t12 vss swb
C12_0 m12_0 vss {8.9849e-16*cscale}
S12_1 n1 m12_1 t12 vss swb
C12_1 m12_1 vss {8.9849e-16*cscale}
S12_2 n2 m12_2 t12 vss swb
C12_2 m12_2 vss {8.9849e-16*cscale}
S13_0 n0 m13_0 t13 vss swb
C13_0 m13_0 vss {9.5959e-16*cscale}
S13_1 n1 m13_1 t13 vss swb
C13_1 m13_1 vss {9.5959e-16*cscale}
S13_2 n2 m13_2 t13 vss swb
C13_2 m13_2 vss {9.5959e-16*cscale}
S14_0 n0 m14_0 t14 vss swb
C14_0 m14_0 vss {1.0248e-15*cscale}
S14_1 n1 m14_1 t14 vss swb
C14_1 m14_1 vss {1.0248e-15*cscale}
S14_2 n2 m14_2 t14 vss swb
C14_2 m14_2 vss {1.0248e-15*cscale}
.model swb sw(vt=0.35 vh=0.05 ron=50 roff=1e12)
.ends capbank_coarse
