* bias_cgm: constant-gm bias (10 uA unit), start-up, power-down, and a low-impedance VMID ~ vdd/2.
* N1 (2 fins, diode) and N2 (8 fins, K = 4, Rs in its source) carry equal currents set by the
* 1:1 PMOS mirror N3/N4: Vgs1 - Vgs2 = I*Rs, so gm(N1) ~ 1/Rs x const, independent of supply and
* process to first order (devices in moderate inversion, gm/I ~ 13 /V).
* Start-up: with no current, vbn = 0, NSd is off, Rsu pulls su high and NSi pours current from
* vbp into vbn; once vbn reaches its operating point NSd pulls su to ~20 mV and NSi is off
* (Vgs = su - vbn ~ -0.3 V).
.subckt bias_cgm vdd vss en vbn vbp vbias vmid
* enable inverter
NIn enb en vss vss nmos_lvt nfin=1      $ logic only
NIp enb en vdd vdd pmos_lvt nfin=1      $ logic only
* constant-gm core (21 nm, the length of the mirrors that copy it); 2 fins at 10 uA sit in
* moderate inversion (gm/I ~ 13 /V)
N1 vbn vbn vss vss nmos_lvt nfin=2      $ unit diode: defines vbn for 10 uA in 2 fins
N2 vbp vbn ns vss nmos_lvt nfin=8       $ K = 4: dVgs = n Vt ln4 + moderate-inversion term
Rs ns vss {7.1k*rscale}                 $ sets I = dVgs/Rs = 10 uA at tt (vbn ~0.34 V)
N3 vbp vbp vdd vdd pmos_lvt nfin=2      $ PMOS diode, 2 fins: defines vbp
N4 vbn vbp vdd vdd pmos_lvt nfin=2      $ 1:1 mirror into N1
* vbias for the OTA tail from its own diode, so that the OTA's gm tracks the ring's starving
* gm/I (DR-5) without loading vbn
N5 vbias vbp vdd vdd pmos_lvt nfin=2    $ copies the unit
N6 vbias vbias vss vss nmos_lvt nfin=2  $ diode like N1
* start-up
NSe sup enb vdd vdd pmos_lvt nfin=1     $ opens the start-up pull-up when en = 0
Rsu sup su {400k*rscale}                $ ~1.7 uA pull-up: NSd (10 uA capable) wins once running
NSd su vbn vss vss nmos_lvt nfin=2      $ senses vbn: on when the core runs
NSo su enb vss vss nmos_lvt nfin=1      $ holds su low when en = 0
NSi vbp su vbn vss nmos_lvt nfin=1      $ kick: current from the PMOS diode into the NMOS diode
* power-down clamps: static switches, minimum size (they only hold the lines at a rail)
NDn vbn enb vss vss nmos_lvt nfin=1     $ en = 0: vbn to vss
NDb vbias enb vss vss nmos_lvt nfin=1   $ en = 0: vbias to vss
NDp vbp en vdd vdd pmos_lvt nfin=1      $ en = 0: vbp to vdd
* decoupling of the bias lines against kicks from the cells they feed
Cbn vbn vss {200f*cscale}               $ with 1/gm ~ 7 kohm: 110 MHz corner
Cbb vbias vss {200f*cscale}             $ same on the OTA's line
Cbp vbp vdd {200f*cscale}               $ to vdd: vbp follows the supply
* VMID: a self-biased inverter (gates tied to its output) sits at its trip point, vdd/2 for
* P:N = 3:2, and sources or sinks the loop filter's and the detector's currents with
* 1/(gmn+gmp) ~ 260 ohm (class AB: beyond its 140 uA the current grows), far below the loop
* filter's 2.8 kohm.  en = 0 opens the gate ties and parks the gates off.
NMn vmid gmn vss vss nmos_lvt nfin=24   $ 24 N : 36 P fins: gm ~3.8 mS at ~140 uA
NMp vmid gmp vdd vdd pmos_lvt nfin=36   $ P:N = 3:2, trip point ~vdd/2
NTn1 gmn en vmid vss nmos_lvt nfin=1    $ gate tie (no DC current): minimum size
NTn2 gmn enb vmid vdd pmos_lvt nfin=1   $ its PMOS half
NTn3 gmn enb vss vss nmos_lvt nfin=1    $ en = 0: NMn off
NTp1 gmp en vmid vss nmos_lvt nfin=1    $ gate tie of NMp, minimum size
NTp2 gmp enb vmid vdd pmos_lvt nfin=1   $ its PMOS half
NTp3 gmp en vdd vdd pmos_lvt nfin=1     $ en = 0: NMp off
Cvm vmid vss {1p*cscale}                $ decoupling: ripple and kickback filter
Cw_enb enb vss {cwire}
Cw_ns ns vss {cwire}
Cw_sup sup vss {cwire}
Cw_su su vss {cwire}
Cw_gmn gmn vss {cwire}
Cw_gmp gmp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbias vbias vss {cwire}
Cw_vmid vmid vss {cwire}
.ends bias_cgm
