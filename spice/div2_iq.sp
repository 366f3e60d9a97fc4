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
* master outputs: detector (about 4 fins + 0.5 fF) and the slave's TG
Npm5 divi mb vdd vdd pmos_lvt nfin=2             $ drives ~1 fF and overpowers the slave keeper
Nnm5 divi mb vss vss nmos_lvt nfin=2             $ as Npm5
Npm6 divib m vdd vdd pmos_lvt nfin=2             $ as Npm5
Nnm6 divib m vss vss nmos_lvt nfin=2             $ as Npm5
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
* slave outputs
Nps5 divq sb vdd vdd pmos_lvt nfin=2             $ as the master's
Nns5 divq sb vss vss nmos_lvt nfin=2             $ as the master's
Nps6 divqb s vdd vdd pmos_lvt nfin=2             $ as the master's
Nns6 divqb s vss vss nmos_lvt nfin=2             $ as the master's
Cw_cn cn vss {cwire}
Cw_cp cp vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
.ends div2_iq
