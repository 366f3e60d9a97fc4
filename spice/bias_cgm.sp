* bias_cgm: constant-gm bias (10 uA unit), start-up, power-down, and VMID = vdd/2.
*
* Core: N1 (2 fins, diode) and N2 (8 fins, K = 4, Rs in its source) carry equal currents set by
* the 1:1 PMOS mirror N3/N4: Vgs1 - Vgs2 = I*Rs, so gm(N1) ~ 1/Rs x const, independent of
* supply and process to first order (devices in moderate inversion, gm/I ~ 13 /V).
* vbn: a 2-fin nmos_lvt with its gate here sinks the unit; vbp: a 2-fin pmos_lvt sources it;
* vbias: the same as vbn from its own diode (N6) for the OTA tail, so that OTA gm tracks the
* ring's starving gm/I (DR-5) without loading vbn.
* Start-up: with no current, vbn = 0, NSd is off, Rsu pulls su high and NSi pours current from
* vbp into vbn; once vbn reaches its operating point NSd pulls su to ~20 mV and NSi is off
* (Vgs = su - vbn ~ -0.3 V).
* en = 0: vbn and vbias pulled to vss, vbp to vdd, su to vss, start-up and VMID divider opened.
.subckt bias_cgm vdd vss en vbn vbp vbias vmid
* enable inverter
NIn enb en vss vss nmos_lvt nfin=1      $ logic only
NIp enb en vdd vdd pmos_lvt nfin=1
* constant-gm core (21 nm, the length of the mirrors that copy it)
N1 vbn vbn vss vss nmos_lvt nfin=2      $ unit diode: defines vbn for 10 uA in 2 fins
N2 vbp vbn ns vss nmos_lvt nfin=8       $ K = 4: dVgs = n Vt ln4 + moderate-inversion term
Rs ns vss {7.1k*rscale}                 $ sets I = dVgs/Rs = 10 uA at tt (vbn ~0.34 V)
N3 vbp vbp vdd vdd pmos_lvt nfin=2      $ PMOS diode, 2 fins: defines vbp
N4 vbn vbp vdd vdd pmos_lvt nfin=2      $ 1:1 mirror into N1
* separate vbias branch (same definition as vbn)
N5 vbias vbp vdd vdd pmos_lvt nfin=2    $ copies the unit
N6 vbias vbias vss vss nmos_lvt nfin=2  $ diode like N1
* start-up
NSe sup enb vdd vdd pmos_lvt nfin=1     $ opens the start-up pull-up when en = 0
Rsu sup su {400k*rscale}                $ ~1.7 uA pull-up: NSd (10 uA capable) wins once running
NSd su vbn vss vss nmos_lvt nfin=2      $ senses vbn: on when the core runs
NSo su enb vss vss nmos_lvt nfin=1      $ holds su low when en = 0
NSi vbp su vbn vss nmos_lvt nfin=1      $ kick: current from the PMOS diode into the NMOS diode
* power-down clamps
NDn vbn enb vss vss nmos_lvt nfin=1
NDb vbias enb vss vss nmos_lvt nfin=1
NDp vbp en vdd vdd pmos_lvt nfin=1
* decoupling of the bias lines against kicks from the cells they feed
Cbn vbn vss {200f*cscale}
Cbb vbias vss {200f*cscale}
Cbp vbp vdd {200f*cscale}
* VMID: 2 x 100 kohm divider (3.5 uA), switched on both ends, 1 pF to vss (tau = 50 ns)
NVp vt enb vdd vdd pmos_lvt nfin=3      $ switch: 3 P fins drop what 2 N fins drop (~8 mV at 3.5 uA)
Rv1 vt vmid {100k*rscale}
Rv2 vmid vb {100k*rscale}
NVn vb en vss vss nmos_lvt nfin=2       $ switch, matched to NVp: VMID within ~0.5 mV of vdd/2
Cvm vmid vss {1p*cscale}                $ decoupling: ripple and kickback filter, DC only
Cw_enb enb vss {cwire}
Cw_ns ns vss {cwire}
Cw_sup sup vss {cwire}
Cw_su su vss {cwire}
Cw_vt vt vss {cwire}
Cw_vb vb vss {cwire}
.ends bias_cgm
