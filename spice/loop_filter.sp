* loop_filter: proportional-path RC on VCTRL, with the park switch
*
* The OTA's current i gives VCTRL - VMID = i*R_lf at DC, so G = gm*R_lf.
* Pole 1/(2 pi R_lf C_lf) = 1/(2 pi 2.5k 1.77p) = 36 MHz = 3 K (architecture section 4);
* at ss (R*C x 1.44) 25 MHz, still >= 2 K.
* park = 1 ties vctrl to vmid through a transmission gate (band search, standby).
.subckt loop_filter vdd vss in park vmid vctrl
Rs   in vctrl {100*rscale}              $ keeps `in` a separate node; in series with a current source it changes nothing
Rlf  vctrl vmid {2.5k*rscale}           $ G = gm*R_lf; low R keeps kT/C and the resistor noise small
Clf  vctrl vss {1.77p*cscale}           $ pole at 36 MHz with R_lf
* park gate: at mid-rail both devices see Vgs = 0.35 V; 4 fins each give a few kohm, so the
* gate pulls vctrl to vmid within a few R_lf*C_lf
Npk  vctrl park vmid vss nmos_lvt nfin=4
NPpk  vctrl parkb vmid vdd pmos_lvt nfin=4
Nip  parkb park vss vss nmos_lvt nfin=1  $ parkb = not park, minimum size
NPip  parkb park vdd vdd pmos_lvt nfin=1
Cw_parkb parkb vss {cwire}
.ends loop_filter
