* out_buf: tapered inverters from one ring node to the ADC's 20 fF sampler (meiri-quadlock)
* The second stage also drives the div_ck branch (div2_tspc's clock, about 4 fins of gate), so
* the divider's load does not sit on clk_out.  dum1 and dum2 carry the same first stage on the
* other two ring nodes, so the three ring nodes see the same load.  The 20 fF sampler is the
* user's load on clk_out (the benches attach it).
.subckt out_buf vdd vss in dum1 dum2 clk_out div_ck
* first stage: small (about 0.7 fF on the ring node against 40..100 fF), P/N set for 50 % duty:
* the ring swings from vsn (~65 mV) to vdd and its nodes rise faster than they fall
Np1 b1 in vdd vdd pmos_lvt nfin=7    $ P/N = 7/3 puts the trip where clk_out has 50 % duty (4/3: 46.5 %)
Nn1 b1 in vss vss nmos_lvt nfin=3            $ first stage, small: it is the ring node's load
Np2 b2 b1 vdd vdd pmos_lvt nfin=14   $ x2..x3 taper
Nn2 b2 b1 vss vss nmos_lvt nfin=11           $ taper of about 3.5 to the last stage
Np3 clk_out b2 vdd vdd pmos_lvt nfin=42   $ 20 fF: 30/24 gave 25.6 ps 10-90 % at ss, 0 C
Nn3 clk_out b2 vss vss nmos_lvt nfin=34      $ last stage: 20 fF sampler in about 13 ps at tt
Npd div_ck b2 vdd vdd pmos_lvt nfin=6     $ div2_tspc's ck input
Nnd div_ck b2 vss vss nmos_lvt nfin=5        $ div_ck branch: drives div2_tspc's clock only
* dummies: the first stage again on the other ring nodes (their outputs carry only their wire)
Npx1 d1 dum1 vdd vdd pmos_lvt nfin=7         $ dummy first stage on out1: the same load as on out0
Nnx1 d1 dum1 vss vss nmos_lvt nfin=3         $ dummy first stage on out1
Npx2 d2 dum2 vdd vdd pmos_lvt nfin=7         $ dummy first stage on out2: the same load as on out0
Nnx2 d2 dum2 vss vss nmos_lvt nfin=3         $ dummy first stage on out2
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
.ends out_buf
