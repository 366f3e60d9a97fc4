* div2_iq: static master-slave divide-by-2 giving I, Q and their complements at 250 MHz.
* Each latch is a pair of transmission gates into a cross-coupled keeper, each node buffered by an
* output inverter that also drives the next latch, so master and slave see the same drive and the
* same load.  The keeper aligns each complement pair's crossings.
* The master opens on cn rising (its NMOS) then cp falling (its PMOS), the slave on cn falling
* (its PMOS) then cp rising (its NMOS), so the two openings mirror.
.subckt div2_iq vdd vss ck divi divib divq divqb
* clock phases (500 MHz; each drives 4 TG gates of 1 fin)
Npc1 cn ck vdd vdd pmos_lvt nfin=1               $ 4 fins of TG gate at 500 MHz
Nnc1 cn ck vss vss nmos_lvt nfin=1               $ as Npc1
Npc2 cp cn vdd vdd pmos_lvt nfin=1               $ as Npc1
Nnc2 cp cn vss vss nmos_lvt nfin=1               $ as Npc1
* master: transmission gates (NMOS gate cn, PMOS gate cp)
Nnm1 mb cn divq vss nmos_lvt nfin=1              $ TG overpowers the 1-fin keeper with 2 devices
Npm1 mb cp divq vdd pmos_lvt nfin=1              $ as Nnm1
Nnm2 m cn divqb vss nmos_lvt nfin=1              $ as Nnm1
Npm2 m cp divqb vdd pmos_lvt nfin=1              $ as Nnm1
* master keeper: weak cross-coupled inverters
Npm3 m mb vdd vdd pmos_lvt nfin=1                $ minimum: holds, loses to the TG
Nnm3 m mb vss vss nmos_lvt nfin=1                $ minimum
Npm4 mb m vdd vdd pmos_lvt nfin=1                $ minimum
Nnm4 mb m vss vss nmos_lvt nfin=1                $ minimum
* outputs: the detector's gates, the logic's data pin and the other latch's TG; P:N 5:4 here
* and 5:5 on the slave, with the weak pairs below, keep each complement pair within 0.6 ps at
* every corner
Npm5 divi mb vdd vdd pmos_lvt nfin=5             $ drives ~2 fF of gates and overpowers the slave keeper
Nnm5 divi mb vss vss nmos_lvt nfin=4             $ 4 fins: P:N 5:4 for equal crossings
Npm6 divib m vdd vdd pmos_lvt nfin=5             $ as Npm5
Nnm6 divib m vss vss nmos_lvt nfin=4             $ as Nnm5
* slave: transmission gates (NMOS gate cp, PMOS gate cn)
Nns1 sb cp divib vss nmos_lvt nfin=1             $ as the master's
Nps1 sb cn divib vdd pmos_lvt nfin=1             $ as the master's
Nns2 s cp divi vss nmos_lvt nfin=1               $ as the master's
Nps2 s cn divi vdd pmos_lvt nfin=1               $ as the master's
* slave keeper
Nps3 s sb vdd vdd pmos_lvt nfin=1                $ minimum
Nns3 s sb vss vss nmos_lvt nfin=1                $ minimum
Nps4 sb s vdd vdd pmos_lvt nfin=1                $ minimum
Nns4 sb s vss vss nmos_lvt nfin=1                $ minimum
* slave outputs, as the master's
* the detector's PMOS gates on DIV_Q/Qb take most charge late in a falling edge: with 4-fin NMOS the
* Q pair's falls crossed 0.45 to 0.78 ps after its rises, the most with qspd's tail gate at its rail
Nps5 divq sb vdd vdd pmos_lvt nfin=5             $ as Npm5 (4 fins left the Q pair 1.4 ps apart at ss)
Nns5 divq sb vss vss nmos_lvt nfin=5             $ 5 fins: falls as early as rises under the PMOS gates
Nps6 divqb s vdd vdd pmos_lvt nfin=5             $ as Nps5
Nns6 divqb s vss vss nmos_lvt nfin=5             $ as Nns5
* weak cross-coupled pairs on the outputs pull each complement pair's crossings together
Nki_n divi divib vss vss nmos_lvt nfin=2         $ half the drivers' 4 fins: aligns without slowing much
Nki_p divi divib vdd vdd pmos_lvt nfin=2         $ as Nki_n
Nkib_n divib divi vss vss nmos_lvt nfin=2        $ as Nki_n
Nkib_p divib divi vdd vdd pmos_lvt nfin=2        $ as Nki_n
Nkq_n divq divqb vss vss nmos_lvt nfin=2         $ as Nki_n, beside the slave's 5 fins: at 3 fins the ff operating point failed
Nkq_p divq divqb vdd vdd pmos_lvt nfin=2         $ as Nki_n
Nkqb_n divqb divq vss vss nmos_lvt nfin=2        $ as Nki_n
Nkqb_p divqb divq vdd vdd pmos_lvt nfin=2        $ as Nki_n
* dummy gates: in pll_analog the detector's PMOS second level (2 x 10 fins) is on DIV_Q and DIV_Qb,
* its NMOS first level (8 fins) on DIV_I and DIV_Ib, the logic's data pin (3 + 3 fins) on DIV_I and
* DIV_Q; the dummies give each output the other side's load (unloaded: I/Q +3 ps, skew 4.7 ps)
Ndpi vdd divi vdd vdd pmos_lvt nfin=14           $ 14 of the 20: 20 left DIV_Q 1 ps early at ss
Ndpib vdd divib vdd vdd pmos_lvt nfin=14         $ as Ndpi
Ndnq vss divq vss vss nmos_lvt nfin=8            $ as the detector's NMOS switch on divi
Ndnqb vss divqb vss vss nmos_lvt nfin=8          $ as Ndnq
Nlib_n lib divib vss vss nmos_lvt nfin=3         $ as the logic's data pin on divi
Nlib_p lib divib vdd vdd pmos_lvt nfin=3         $ as Nlib_n
Nlqb_n lqb divqb vss vss nmos_lvt nfin=3         $ as the logic's data pin on divq
Nlqb_p lqb divqb vdd vdd pmos_lvt nfin=3         $ as Nlqb_n
Cw_cn cn vss {cwire}
Cw_cp cp vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_divi divi vss {cwire}
Cw_divib divib vss {cwire}
Cw_divq divq vss {cwire}
Cw_divqb divqb vss {cwire}
Cw_lib lib vss {cwire}
Cw_lqb lqb vss {cwire}
* the logic's pin brings its own wire to DIV_I and DIV_Q; without its twin here DIV_Ib and DIV_Qb
* crossed 0.28 ps early (0.53 ps at 0.3 fF)
Cw_libw divib vss {cwire}
Cw_lqbw divqb vss {cwire}
.ends div2_iq
