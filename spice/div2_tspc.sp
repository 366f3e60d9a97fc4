* div2_tspc: TSPC divide-by-2 with enable, first stage of the divider chain.
* A positive-edge TSPC flip-flop with y fed back toggles on every rising edge of ck; q = not y.
* en = 0 holds b low, so y = 1 and q = 0 whatever ck does (div78_tspc relies on ck = 0 in
* standby).  en acts on stage 2 only: after en 0 -> 1, b stays low until ck next falls, so the
* first edge of q comes on a rising edge of ck and is never a runt.
.subckt div2_tspc vdd vss ck en q
* enable inverter: static, minimum size
Npen enb en vdd vdd pmos_lvt nfin=1              $ static control, minimum
Nnen enb en vss vss nmos_lvt nfin=1              $ static control, minimum
* stage 1 (transparent while ck is low): a = not y
Np1 s1 y vdd vdd pmos_lvt nfin=2                 $ 2-stack pull-up, twice the pull-down
Np2 a ck s1 vdd pmos_lvt nfin=2                  $ as Np1
Nn1 a y vss vss nmos_lvt nfin=1                  $ a may only fall while ck is high: keep small
* stage 2: precharged high while ck is low, evaluates not a on ck rising (sets the speed)
Np3 b ck s2 vdd pmos_lvt nfin=2                  $ precharge within half a period at 16 GHz
Np3e s2 enb vdd vdd pmos_lvt nfin=2              $ cuts the precharge in standby, sized as Np3
Nn2 b a s3 vss nmos_lvt nfin=2                   $ evaluate stack: fast fall of b sets y's rise
Nn3 s3 ck vss vss nmos_lvt nfin=2                $ as Nn2
Nne b enb vss vss nmos_lvt nfin=1                $ standby: b low, y high
* stage 3: y = not b while ck is high, held while ck is low
Np4 y b vdd vdd pmos_lvt nfin=2                  $ rise of y (slower path, after b falls)
Nn4 y ck s4 vss nmos_lvt nfin=1                  $ fall of y (direct from ck): 1+2 stack, set with Nn6 for duty
Nn5 s4 b vss vss nmos_lvt nfin=2                 $ 1-fin ck device keeps the ck load low
* output inverter: drives div78_tspc's clock (about 30 fins of gate)
Np6 q y vdd vdd pmos_lvt nfin=3                  $ drive for ~30 fins of div78 clock gate
Nn6 q y vss vss nmos_lvt nfin=4                  $ stronger fall: duty 50.1 % at tt, 3.5 GHz
Cw_enb enb vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_y y vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_q q vss {cwire}
.ends div2_tspc
