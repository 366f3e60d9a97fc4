* ring_core: three current-starved inverters on a shared footer in saturation (meiri-quadlock)
* The NMOS sources share the virtual ground vsn, held by Cvs through a cycle, so the footer's DC
* current is all the ring gets: f = I / (C * swing) to first order.  The footer current is the sum
* of two V-to-I converters, each an OTA holding a resistor at a voltage: the fixed part at the
* cell's own vdd/2, through Rf, and the trim part at VCTRL, through Rt.  Kvco/f is then
* (Mt/Rt) / (Mf*vdd/2/Rf + Mt*vctrl/Rt) times d(ln f)/d(ln I) (0.55 to 0.62, as vsn gives back part
* of a current step): the resistors' spread cancels in the ratio, the threshold and temperature
* enter only through that last factor.  The first cut's triode footer and its trim device on a
* bare gate gave Kvco 0.48 to 1.47 GHz/V; this gives 0.86 to 1.14 over the corners' both ends.
* The fixed part's mirror gate sits behind an RC low-pass: with Nf's gm/I near 17 /V the ring
* moves some 80 GHz per volt of it, and the noise of its OTA, divider and resistor above the
* loop's reach would set the jitter.  The trim path is not filtered: it is inside the loop (10-90 % in 0.3 to 0.4 ns).
* Stage 0 is a NAND with en: en=0 parks the ring at out0=1, out1=0, out2=1 with no current in it.
.subckt ring_core vdd vss vctrl vbn en out0 out1 out2
* stage 0: NAND(out2, en)
Np0  out0 out2 vdd  vdd pmos_lvt nfin=48   $ 48 fins: about 7 fF of self load per node; not starved
Npe  out0 en   vdd  vdd pmos_lvt nfin=2    $ standby pull-up only: small, adds ~0.1 fF to out0
Nn0  out0 out2 xs0  vss nmos_lvt nfin=64   $ 64 fins: carries 0.65 mA (tt) with vsn at 117 to 171 mV
Ne0  xs0  en   vsn  vss nmos_lvt nfin=128  $ enable in series, 2x so it adds about a third to R(pull-down)
* stages 1 and 2: inverters with an always-on series device, matching stage 0's pull-down
Np1  out1 out0 vdd  vdd pmos_lvt nfin=48   $ same as stage 0: equal stages
Nn1  out1 out0 xs1  vss nmos_lvt nfin=64   $ same as stage 0's pull-down
Ns1  xs1  vdd  vsn  vss nmos_lvt nfin=128  $ matches Ne0
Np2  out2 out1 vdd  vdd pmos_lvt nfin=48   $ same as stage 0: equal stages
Nn2  out2 out1 xs2  vss nmos_lvt nfin=64   $ same as stage 0's pull-down
Ns2  xs2  vdd  vsn  vss nmos_lvt nfin=128  $ matches Ne0
* the cell's vdd/2: reference of the fixed part
Rdp  vd   vdd  {200k*rscale}               $ 1.75 uA; 100 kohm source, 29 nV/sqrt(Hz) before Cd
Rdn  vd   vss  {200k*rscale}               $ equal: vdd/2, as VREF_LF's divider
Cd   vd   vss  {2p*cscale}                 $ with 100 kohm: 0.8 MHz
* fixed part: OTA a holds xa at vd, so Nxa carries vd/Rf; Nma copies it into the diode Nd
Nta  ta   vbn  vss  vss nmos_lvt nfin=2    $ tail, 10 uA from bias_cgm: any current will do, it sits in the loop
Naa  la   xa   ta   vss nmos_lvt nfin=8    $ input pair, 8 fins: weak inversion, sources stay near 0.1 V at ss
Nab  ga   vd   ta   vss nmos_lvt nfin=8    $ same as Naa
Npla la   la   vdd  vdd pmos_lvt nfin=4    $ load at Nxa's current density: the output rests at Nxa's gate
Nplb ga   la   vdd  vdd pmos_lvt nfin=4    $ same as Npla
Ca   ga   vdd  {1p*cscale}                 $ dominant pole of the loop; to vdd, so that Nxa's Vgs holds when vdd moves
Nxa  xa   ga   vdd  vdd pmos_lvt nfin=16   $ 20 uA at 1.25 uA a fin, as the loads
Rf   xa   vss  {17.5k*rscale}              $ vdd/2 / 17.5 kohm = 20 uA
Nma  nd   ga   vdd  vdd pmos_lvt nfin=16   $ 1:1 copy of Nxa
Nd   nd   nd   vss  vss nmos_lvt nfin=12   $ diode of the fixed part: 1.7 uA a fin, as Nf
Rbf  nd   vfix {16k*rscale}                $ 16 nV/sqrt(Hz); with Cbf a 250 kHz corner
Cbf  vfix vss  {40p*cscale}                $ Nf moves the ring ~100 GHz/V: below the loop's bandwidth the filter's kT/C sets the jitter; 5 pF gave 4.6 ps
Nbyp nd   enb  vfix vss nmos_lvt nfin=32   $ shorts Rbf while the ring is off (bias settle, standby): Cbf settles through Nd's 1/gm in ~0.2 us
Nie  enb  en   vss  vss nmos_lvt nfin=1    $ en inverter for the bypass gate, minimum size
NPie enb  en   vdd  vdd pmos_lvt nfin=1    $ en inverter
Nf   vsn  vfix vss  vss nmos_lvt nfin=343  $ 28.6 x Nd: 0.57 mA at tt; saturated down to vsn ~0.1 V
* trim part: OTA b holds xb at vctrl, so Nxb carries vctrl/Rt; Nmb copies it into the diode Ntd
Ntb  tb   vbn  vss  vss nmos_lvt nfin=2    $ tail as Nta
Nba  lb   xb   tb   vss nmos_lvt nfin=8    $ as Naa
Nbb  gb   vctrl tb  vss nmos_lvt nfin=8    $ as Nab: VCTRL sees a gate only
Nplc lb   lb   vdd  vdd pmos_lvt nfin=4    $ as Npla
Npld gb   lb   vdd  vdd pmos_lvt nfin=4    $ as Nplb
Cb   gb   vdd  {100f*cscale}               $ dominant pole: no overshoot, VCTRL to footer in 0.3 ns
Nxb  xb   gb   vdd  vdd pmos_lvt nfin=4    $ 5.7 uA at VREF_LF
Rt   xb   vss  {61k*rscale}                $ Mt/Rt against Mf/Rf sets Kvco/f: about 12 %/V at 8 GHz
Nmb  nt   gb   vdd  vdd pmos_lvt nfin=4    $ 1:1 copy of Nxb
Ntd  nt   nt   vss  vss nmos_lvt nfin=4    $ diode of the trim part, 1.4 uA a fin
Nc   vsn  nt   vss  vss nmos_lvt nfin=29   $ 7.25 x Ntd: 5 % of the footer, 0.13 mA/V of gain
Cvs  vsn  vss  {1p*cscale}                 $ holds vsn through a cycle: 7 to 19 mV peak to peak
* band load: with the banks' off state and out_buf's input, puts band 0 (fine 128) near 11.5 GHz
* at tt: 8.0 and 7.0 GHz land on bands 5 and 7 at tt, 0 and 2 at ss, 11 and 13 at ff
Cb0  out0 vss {7f*cscale}
Cb1  out1 vss {7f*cscale}
Cb2  out2 vss {7f*cscale}
Cw_out0 out0 vss {cwire}
Cw_out1 out1 vss {cwire}
Cw_out2 out2 vss {cwire}
Cw_vsn  vsn  vss {cwire}
Cw_vd vd vss {cwire}
Cw_ta ta vss {cwire}
Cw_la la vss {cwire}
Cw_xa xa vss {cwire}
Cw_ga ga vss {cwire}
Cw_nd nd vss {cwire}
Cw_vfix vfix vss {cwire}
Cw_enb enb vss {cwire}
Cw_tb tb vss {cwire}
Cw_lb lb vss {cwire}
Cw_xb xb vss {cwire}
Cw_gb gb vss {cwire}
Cw_nt nt vss {cwire}
Cw_xs0  xs0  vss {cwire}
Cw_xs1  xs1  vss {cwire}
Cw_xs2  xs2  vss {cwire}
.ends ring_core
