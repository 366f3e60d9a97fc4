* loop_filter: proportional-path RC on VCTRL, with the park switch
* The OTA's current i gives VCTRL - VMID = i*R_lf at DC, so G = gm*R_lf.
* R_lf is the Thevenin resistance of Rlfp || Rlfn. Pole 1/(2 pi R_lf C_lf) = 1/(2 pi 2.8k 1.58p) = 36 MHz = 3 K (architecture section 4);
* at ss (R*C x 1.44) 25 MHz, still >= 2 K.
.subckt loop_filter vdd vss in park vmid vctrl
Rs   in vctrl {100*rscale}              $ keeps `in` a separate node; in series with a current source it changes nothing
* R_lf = 2.8 kohm to vdd/2, made as 5.6 kohm to each rail (Thevenin: 2.8 kohm at vdd/2, 62 uA):
* the OTA's current returns to the rails, not to VMID, whose 50 kohm divider it would pull by
* up to 0.7 V during acquisition and whose level is the comparator's threshold
Rlfp vctrl vdd {5.6k*rscale}            $ G = gm*R_lf; low R keeps kT/C and the resistor noise small
Rlfn vctrl vss {5.6k*rscale}            $ equal to Rlfp: the DC point is vdd/2 = VMID
Clf  vctrl vss {1.58p*cscale}           $ pole at 36 MHz with R_lf
* park gate: at mid-rail both devices see Vgs = 0.35 V; 4 fins each give a few kohm, so the
* gate pulls vctrl to vmid within a few R_lf*C_lf
Npk  vctrl park vmid vss nmos_lvt nfin=4     $ park gate, NMOS half: 4 fins, a few kohm at mid-rail
NPpk  vctrl parkb vmid vdd pmos_lvt nfin=4   $ park gate, PMOS half: same size as the NMOS
Nip  parkb park vss vss nmos_lvt nfin=1  $ parkb = not park, minimum size
NPip  parkb park vdd vdd pmos_lvt nfin=1     $ parkb inverter, static: minimum size
Cw_parkb parkb vss {cwire}
.ends loop_filter
