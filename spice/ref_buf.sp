* ref_buf: one reference phase, sine in -> square out and outb (one instance each for I, Q and
* the late clock).
*
* 1. Linear stage: AC coupling Cc into an inverter with Cf || Rf from output to input.  Rf holds
*    the inverter at its own trip point (no DC current flows in Rf); above 1/(2 pi Rf Cf) = 4 MHz
*    the gain is -Cc/Cf = -1, so x1 swings about +-0.17 V around the trip point and the stage
*    stays linear (a clipped first stage would set duty = Vtrip/vdd).  Its input is a virtual
*    ground: each ppf output sees about Cc to ground, the same on every phase.
* 2. Squaring: three inverters with the first stage's N:P ratio, so they trip where x1 is
*    centred (duty 50 %); they sharpen the 250 MHz sine to ~10 ps edges.
* 3. Complement: out through two inverters, outb through an always-on pass gate and one
*    inverter (the pass gate stands in for an inverter's delay); two weak cross-coupled pairs
*    pull the crossings of a1/b1 and of out/outb together.  out is in phase with in.
.subckt ref_buf vdd vss in out outb
* linear stage
Cc in g1 {200f*cscale}               $ coupling; with Cf sets gain 1 and loads the ppf with ~Cc
Cf x1 g1 {200f*cscale}               $ feedback C: gain -Cc/Cf, kT/Cf noise at x1 ~0.14 mV
Rf x1 g1 {200k*rscale}               $ self-bias; Rf*Cf = 40 ns, 4 MHz corner (1.8 deg, common to all phases)
N1n x1 g1 vss vss nmos_lvt nfin=16   $ gm ~2.5 mS (N+P) at ~90 uA: closed-loop bandwidth >> 250 MHz, low noise
N1p x1 g1 vdd vdd pmos_lvt nfin=24   $ P:N = 3:2 puts the trip point near vdd/2
* squaring inverters, same 3:2 ratio (same trip point)
N2n x2 x1 vss vss nmos_lvt nfin=2    $ small: x1 is slow, crowbar current ~ size
N2p x2 x1 vdd vdd pmos_lvt nfin=3
N3n x3 x2 vss vss nmos_lvt nfin=2
N3p x3 x2 vdd vdd pmos_lvt nfin=3
N4n x4 x3 vss vss nmos_lvt nfin=4    $ drives both complement paths
N4p x4 x3 vdd vdd pmos_lvt nfin=6
* complement: path A (two inverters) -> out, path B (pass gate + inverter) -> outb
NA1n a1 x4 vss vss nmos_lvt nfin=2
NA1p a1 x4 vdd vdd pmos_lvt nfin=3
NA2n out a1 vss vss nmos_lvt nfin=4  $ drives ~4 fins of sampling-switch gate + wire
NA2p out a1 vdd vdd pmos_lvt nfin=6
NTn b1 vdd x4 vss nmos_lvt nfin=2    $ always-on pass gate: delay of one inverter
NTp b1 vss x4 vdd pmos_lvt nfin=2
NB2n outb b1 vss vss nmos_lvt nfin=4 $ same as NA2
NB2p outb b1 vdd vdd pmos_lvt nfin=6
* weak cross-coupled pairs: align a1/b1 and out/outb crossings
NXan a1 b1 vss vss nmos_lvt nfin=1
NXap a1 b1 vdd vdd pmos_lvt nfin=1
NXbn b1 a1 vss vss nmos_lvt nfin=1
NXbp b1 a1 vdd vdd pmos_lvt nfin=1
NYan out outb vss vss nmos_lvt nfin=1
NYap out outb vdd vdd pmos_lvt nfin=1
NYbn outb out vss vss nmos_lvt nfin=1
NYbp outb out vdd vdd pmos_lvt nfin=1
Cw_g1 g1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
.ends ref_buf
