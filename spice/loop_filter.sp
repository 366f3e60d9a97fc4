* loop_filter: proportional-path RC on VCTRL, the park switch, and VREF_LF, the filter's own
* zero-current voltage for the comparator (DR-17)
* The OTA's current i gives VCTRL - VREF_LF = i*R_lf at DC, so G = gm*R_lf.
* R_lf is the Thevenin resistance of Rlfp || Rlfn. Pole 1/(2 pi R_lf C_lf) = 1/(2 pi 2.8k 1.58p) = 36 MHz = 3 K (architecture section 4);
* the OTA's output resistance shunts R_lf (2.0 to 2.9 kohm seen), so 29 to 62 MHz over the corners.
.subckt loop_filter vdd vss in park vref_lf vctrl
Rs   in vctrl {100*rscale}              $ keeps `in` a separate node; in series with a current source it changes nothing
* R_lf = 2.8 kohm to vdd/2, made as 5.6 kohm to each rail (Thevenin: 2.8 kohm at vdd/2, 62 uA):
* the OTA's current returns to the rails, not to VMID. Resting on VMID does not work: VMID is an
* inverter's trip point, 0.5 to 10.5 mV off vdd/2 over corners and temperature, so a comparator
* that compares with VMID needs a standing OTA current (a static phase error) to hold the gap.
Rlfp vctrl vdd {5.6k*rscale}            $ G = gm*R_lf; low R keeps kT/C and the resistor noise small
Rlfn vctrl vss {5.6k*rscale}            $ equal to Rlfp: the zero-current point is vdd/2, not VMID
Clf  vctrl vss {1.58p*cscale}           $ pole at 36 MHz with R_lf
* VREF_LF: the same divider ten times higher, same resistor type and ratio, so it tracks the
* filter's zero-current point over supply, corner and temperature at 6 uA. The comparator zeroes
* on VREF_LF too, so it draws no charge from it in lock; the cap takes its kickback.
Rrfp vref_lf vdd {56k*rscale}           $ 10 x Rlfp: 6.2 uA, Thevenin 28 kohm
Rrfn vref_lf vss {56k*rscale}           $ 10 x Rlfn: the ratio of Rlfp/Rlfn
Crf  vref_lf vss {2p*cscale}            $ 56 ns with 28 kohm, 9 ns with VCTRL while parked; takes the comparator's kickback
* park gate: at mid-rail both devices see Vgs = 0.35 V; 4 fins each give a few kohm, so the
* gate pulls vctrl to VREF_LF within a few R_lf*C_lf
Npk  vctrl park vref_lf vss nmos_lvt nfin=4     $ park gate, NMOS half: 4 fins, a few kohm at mid-rail
NPpk  vctrl parkb vref_lf vdd pmos_lvt nfin=4   $ park gate, PMOS half: same size as the NMOS
Nip  parkb park vss vss nmos_lvt nfin=1  $ parkb = not park, minimum size
NPip  parkb park vdd vdd pmos_lvt nfin=1     $ parkb inverter, static: minimum size
Cw_parkb parkb vss {cwire}
Cw_vref_lf vref_lf vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends loop_filter
