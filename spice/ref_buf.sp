* ref_buf: one reference phase, sine in, square out and outb (one instance each for I, Q and
* the late clock)
* Rf holds the first inverter at its own trip point (no DC current flows in Rf).  Above
* 1/(2 pi Rf Cf) = 16 MHz its gain is -Cc/Cf = -1, so x1 swings about +-0.16 V and the stage
* stays linear (a clipped first stage would set the duty to Vtrip/vdd).  Its input is a virtual
* ground, so each ppf output sees about Cc to ground, the same on every phase.
* The squaring stages' delay falls as their input slope rises, so a phase with more amplitude
* (I at ss, Q at ff: the network's outputs part by w*R*C) comes out early: 2.9 / -3.2 ps of I/Q
* error at ss / ff. Cx lets stage 1 slew for a large input, a lag that grows with the amplitude and
* takes back most of it (ss / ff -0.2 / -1.8 ps on light loads); stage 2 at twice the size slopes
* x2 harder. The duty then sits where stage 3's trip puts it.
.subckt ref_buf vdd vss in out outb
* linear stage
Cc in g1 {400f*cscale}               $ coupling; with Cf sets gain 1 and loads the ppf with ~Cc
Cf x1 g1 {400f*cscale}               $ feedback C: gain -Cc/Cf; Rf noise at x1 is kT/Cf = 0.10 mV
Rf x1 g1 {25k*rscale}                $ self-bias; Rf*Cf = 10 ns: 16 MHz corner (3.6 deg lead, common to all phases)
N1n x1 g1 vss vss nmos_lvt nfin=32   $ gm ~5 mS (N+P) at ~180 uA: loop gain ~7 at 250 MHz with 400 fF caps
N1p x1 g1 vdd vdd pmos_lvt nfin=48   $ P:N = 3:2 puts the trip point near vdd/2
Cx x1 vss {300f*cscale}              $ slew lag growing with amplitude (above); 400 fF pulled tt's duty to 49.87 %
* squaring inverters: stage 2 at 3:2 (the trip point x1 is centred on)
N2n x2 x1 vss vss nmos_lvt nfin=16   $ 16: less delay change with x1's slope than 8 (ss/ff I/Q spread 4.3 against 6.1 ps)
N2p x2 x1 vdd vdd pmos_lvt nfin=24   $ 3:2 like N1: trips where x1 is centred (a fin of N1p moves the ss/ff spread 2.9 ps)
N3n x3 x2 vss vss nmos_lvt nfin=11   $ 11:12: trip a little low, for 50 % duty with Cx (5:6 left tt at 49.90 %, 6:6 ss at 50.12 %)
N3p x3 x2 vdd vdd pmos_lvt nfin=12   $ twice the old 6 fins, so the trip can be set in half fins
N4n x4 x3 vss vss nmos_lvt nfin=4    $ drives both complement paths (~10 fins of load)
N4p x4 x3 vdd vdd pmos_lvt nfin=6    $ 3:2
* complement: path A (two inverters) -> out, path B (pass gate + inverter) -> outb
NA1n a1 x4 vss vss nmos_lvt nfin=2   $ path A first inverter: its delay matches the pass gate
NA1p a1 x4 vdd vdd pmos_lvt nfin=3   $ path A first inverter, 3:2 with NA1n for equal edges
NA2n out a1 vss vss nmos_lvt nfin=4  $ drives ~4 fins of sampling-switch gate + wire
NA2p out a1 vdd vdd pmos_lvt nfin=6  $ 3:2: equal rise and fall into the load
NTn b1 vdd x4 vss nmos_lvt nfin=1    $ always-on pass gate: delay of one inverter;
NTp b1 vss x4 vdd pmos_lvt nfin=3    $ 1 N : 3 P fins equalise its rising and falling delays (skew < 0.2 ps)
NB2n outb b1 vss vss nmos_lvt nfin=4 $ same as NA2
NB2p outb b1 vdd vdd pmos_lvt nfin=6 $ same as NA2p
* weak cross-coupled pairs: align a1/b1 and out/outb crossings; 1 fin each, a quarter of the
* drivers, so that they pull the crossings together without slowing the edges
NXan a1 b1 vss vss nmos_lvt nfin=1           $ cross-coupled pair: weak, 1 fin, aligns a1/b1 edges
NXap a1 b1 vdd vdd pmos_lvt nfin=1           $ cross-coupled pair: weak, 1 fin
NXbn b1 a1 vss vss nmos_lvt nfin=1           $ cross-coupled pair: weak, 1 fin
NXbp b1 a1 vdd vdd pmos_lvt nfin=1           $ cross-coupled pair: weak, 1 fin
NYan out outb vss vss nmos_lvt nfin=1        $ output keeper pair: weak, 1 fin, aligns out/outb
NYap out outb vdd vdd pmos_lvt nfin=1        $ output keeper pair: weak, 1 fin
NYbn outb out vss vss nmos_lvt nfin=1        $ output keeper pair: weak, 1 fin
NYbp outb out vdd vdd pmos_lvt nfin=1        $ output keeper pair: weak, 1 fin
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
