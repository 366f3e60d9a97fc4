* div78_tspc: TSPC divide-by-7/8 with a half-cycle retime for 50 % duty at both ratios (DR-7).
* A 4-stage Johnson counter (q0..q3) of positive-edge TSPC flip-flops, each of which inverts
* (y = not d), so the stored levels alternate: y0 = q0, y1 = not q1, y2 = q2, y3 = not q3.
*   sel = 1 (N = 32): q0' = not q3              -> /8, q3 high 4 of 8 cycles
*   sel = 0 (N = 28): q0' = nor(q3, q2)         -> /7, q3 high 3 of 7 cycles (state 1111 skipped)
* An inverter gives z3 = q3. FF0's first stage is the complex gate a0 = not(z3 + y2.selb).
* A negative-edge TSPC flip-flop samples z3: rb = not(q3 half a cycle later); q = nand(y3, rb)
* = q3 + r is high 3.5 of 7 cycles. With sel = 1, rb is held high and q = q3 (4 of 8).
* en = 0 presets the counter to q = 0000 (y0 = 0, y1 = 1, y2 = 0, y3 = 1) through one device a
* flip-flop: the output stage of a positive-edge TSPC floats while ck is low, and div2_tspc holds
* ck low in standby. On en 0 -> 1 the count starts from 0000 on the first rising edge of ck.
.subckt div78_tspc vdd vss ck sel en q
* static control inverters, minimum size
Npsb selb sel vdd vdd pmos_lvt nfin=1            $ static
Nnsb selb sel vss vss nmos_lvt nfin=1            $ static
Npeb enb en vdd vdd pmos_lvt nfin=1              $ static
Nneb enb en vss vss nmos_lvt nfin=1              $ static

* FF0: a0 = not(z3 + y2.selb) while ck low; y0 = a0 sampled on ck rising
Np01 u01 z3 vdd vdd pmos_lvt nfin=2              $ 3-stack pull-up: 2 fins a device
Np02 u02 y2 u01 vdd pmos_lvt nfin=2              $ parallel with Np03
Np03 u02 selb u01 vdd pmos_lvt nfin=2            $ parallel with Np02
Np04 a0 ck u02 vdd pmos_lvt nfin=2               $ clocked top of the stack
Nn01 a0 z3 vss vss nmos_lvt nfin=1               $ single pull-down
Nn02 a0 y2 v01 vss nmos_lvt nfin=1               $ y2.selb branch
Nn03 v01 selb vss vss nmos_lvt nfin=1            $ y2.selb branch
Np05 b0 ck vdd vdd pmos_lvt nfin=1               $ precharge
Nn04 b0 a0 v02 vss nmos_lvt nfin=2               $ evaluate stack
Nn05 v02 ck vss vss nmos_lvt nfin=2              $ evaluate stack
Np06 y0 b0 vdd vdd pmos_lvt nfin=1               $ output stage, drives FF1's first stage
Nn06 y0 ck v03 vss nmos_lvt nfin=1               $ output stage
Nn07 v03 b0 vss vss nmos_lvt nfin=1              $ output stage
Nn08 y0 enb vss vss nmos_lvt nfin=1              $ preset y0 = 0 (ck low, output floating)

* FF1: y1 = not y0 sampled
Np11 u11 y0 vdd vdd pmos_lvt nfin=2              $ 2-stack pull-up
Np12 a1 ck u11 vdd pmos_lvt nfin=2               $ 2-stack pull-up
Nn11 a1 y0 vss vss nmos_lvt nfin=1               $ single pull-down
Np13 b1 ck vdd vdd pmos_lvt nfin=1               $ precharge
Nn12 b1 a1 v11 vss nmos_lvt nfin=2               $ evaluate stack
Nn13 v11 ck vss vss nmos_lvt nfin=2              $ evaluate stack
Np14 y1 b1 vdd vdd pmos_lvt nfin=1               $ output stage
Nn14 y1 ck v12 vss nmos_lvt nfin=1               $ output stage
Nn15 v12 b1 vss vss nmos_lvt nfin=1              $ output stage
Np15 y1 en vdd vdd pmos_lvt nfin=1               $ preset y1 = 1

* FF2: y2 = not y1 sampled
Np21 u21 y1 vdd vdd pmos_lvt nfin=2              $ 2-stack pull-up
Np22 a2 ck u21 vdd pmos_lvt nfin=2               $ 2-stack pull-up
Nn21 a2 y1 vss vss nmos_lvt nfin=1               $ single pull-down
Np23 b2 ck vdd vdd pmos_lvt nfin=1               $ precharge
Nn22 b2 a2 v21 vss nmos_lvt nfin=2               $ evaluate stack
Nn23 v21 ck vss vss nmos_lvt nfin=2              $ evaluate stack
Np24 y2 b2 vdd vdd pmos_lvt nfin=1               $ output stage, drives FF3 and FF0
Nn24 y2 ck v22 vss nmos_lvt nfin=1               $ output stage
Nn25 v22 b2 vss vss nmos_lvt nfin=1              $ output stage
Nn26 y2 enb vss vss nmos_lvt nfin=1              $ preset y2 = 0

* FF3: y3 = not y2 sampled = not q3; drives the output nand
Np31 u31 y2 vdd vdd pmos_lvt nfin=2              $ 2-stack pull-up
Np32 a3 ck u31 vdd pmos_lvt nfin=2               $ 2-stack pull-up
Nn31 a3 y2 vss vss nmos_lvt nfin=1               $ single pull-down
Np33 b3 ck vdd vdd pmos_lvt nfin=1               $ precharge
Nn32 b3 a3 v31 vss nmos_lvt nfin=3               $ fast b3 fall: y3's rise is q's fall at /8
Nn33 v31 ck vss vss nmos_lvt nfin=3              $ as Nn32
Np34 y3 b3 vdd vdd pmos_lvt nfin=4               $ rise of y3 = fall of q at /8 (two-stage path)
Nn34 y3 ck v32 vss nmos_lvt nfin=2               $ fall of y3 = rise of q (direct from ck)
Nn35 v32 b3 vss vss nmos_lvt nfin=1              $ 2+1 stack slows the direct path to match
Np35 y3 en vdd vdd pmos_lvt nfin=1               $ preset y3 = 1

* z3 = q3 for FF0 and the retime
Npz z3 y3 vdd vdd pmos_lvt nfin=1                $ light load (3 gates)
Nnz z3 y3 vss vss nmos_lvt nfin=1                $ light load
* retime: negative-edge TSPC, rb = not z3 sampled on ck falling
Nr1 ur z3 vss vss nmos_lvt nfin=2                $ 2-stack pull-down (dual of the p-type stage 1)
Nr2 ar ck ur vss nmos_lvt nfin=2                 $ transparent while ck is high
Nr3 ar z3 vdd vdd pmos_lvt nfin=1                $ single pull-up
Nr4 br ck vss vss nmos_lvt nfin=1                $ pre-discharge while ck is high
Nr5 br ar wr1 vdd pmos_lvt nfin=2                $ evaluate stack on ck falling
Nr6 wr1 ck vdd vdd pmos_lvt nfin=2               $ evaluate stack
Nr7 rb br wr2 vdd pmos_lvt nfin=2                $ rise of rb = fall of q at /7 (retimed edge)
Nr8 wr2 ck vdd vdd pmos_lvt nfin=1               $ 2+1 stack: sets the /7 fall against the /8 one
Nr9 rb br wr3 vss nmos_lvt nfin=1                $ fall of rb (not timing-critical)
Nr10 wr3 selb vss vss nmos_lvt nfin=1            $ sel = 1: no pull-down
Nr11 rb selb vdd vdd pmos_lvt nfin=1             $ sel = 1: rb held high, q = q3

* output: q = nand(y3, rb) = q3 + r; drives div2_iq
Npo1 q y3 vdd vdd pmos_lvt nfin=3                $ rise of q (from y3 falling), both ratios
Npo2 q rb vdd vdd pmos_lvt nfin=2                $ rb falls only while y3 holds q high: not critical
Nno1 q y3 vo1 vss nmos_lvt nfin=2                $ fall of q at /8 (y3 rising, top of the stack)
Nno2 vo1 rb vss vss nmos_lvt nfin=3              $ fall of q at /7 (rb rising): sharp edge for div2_iq
Cw_selb selb vss {cwire}
Cw_enb enb vss {cwire}
Cw_u01 u01 vss {cwire}
Cw_u02 u02 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_v01 v01 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_v02 v02 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_v03 v03 vss {cwire}
Cw_u11 u11 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_v11 v11 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_v12 v12 vss {cwire}
Cw_u21 u21 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_v21 v21 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_v22 v22 vss {cwire}
Cw_u31 u31 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_v31 v31 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_v32 v32 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_ur ur vss {cwire}
Cw_ar ar vss {cwire}
Cw_br br vss {cwire}
Cw_wr1 wr1 vss {cwire}
Cw_wr2 wr2 vss {cwire}
Cw_wr3 wr3 vss {cwire}
Cw_rb rb vss {cwire}
Cw_vo1 vo1 vss {cwire}
Cw_q q vss {cwire}
.ends div78_tspc
