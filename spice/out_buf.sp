* out_buf: tapered inverters from one ring node to the ADC's 20 fF sampler (meiri-quadlock)
* Ports: vdd vss in dum1 dum2 clk_out div_ck
* in -> s1 -> s2 -> s3 -> clk_out (taper ~x3 a stage into 20 fF + wire: 10-90 % <= 20 ps);
* s2 also drives the div_ck branch (div2_tspc's clock, ~4 fins of gate), so the divider's load
* does not sit on clk_out.  dum1, dum2 carry the same first stage on the other two ring nodes,
* so the three ring nodes see the same load.  The 20 fF sampler itself is the user's load on
* clk_out (the benches attach it).
.subckt out_buf vdd vss in dum1 dum2 clk_out div_ck
* first stage: small (about 0.6 fF on the ring node against ~60 fF), P/N set for 50 % duty
Np1 b1 in vdd vdd pmos_lvt nfin=4    $ ring swings vsn(~65 mV)..vdd: trip raised a little by P > N
Nn1 b1 in vss vss nmos_lvt nfin=3
Np2 b2 b1 vdd vdd pmos_lvt nfin=10   $ x3 taper
Nn2 b2 b1 vss vss nmos_lvt nfin=8
Np3 clk_out b2 vdd vdd pmos_lvt nfin=30   $ 20 fF: ~10 ps 10-90 %
Nn3 clk_out b2 vss vss nmos_lvt nfin=24
Npd div_ck b2 vdd vdd pmos_lvt nfin=6     $ div2_tspc's ck input
Nnd div_ck b2 vss vss nmos_lvt nfin=5
* dummies: the first stage again on the other ring nodes, outputs loaded like b1
Npx1 d1 dum1 vdd vdd pmos_lvt nfin=4
Nnx1 d1 dum1 vss vss nmos_lvt nfin=3
Npx2 d2 dum2 vdd vdd pmos_lvt nfin=4
Nnx2 d2 dum2 vss vss nmos_lvt nfin=3
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
.ends out_buf
