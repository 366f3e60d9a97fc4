* ring_core: three current-starved inverters, lightly starved from a shared footer (meiri-quadlock)
* The NMOS sources share the virtual ground vsn. The footer carries the fixed part of the
* current from vbn (a 120x mirror of the 2-fin, 10 uA bias definition, near the edge of
* saturation, so vsn sits at about 65 mV and the swing stays almost rail to rail) and the
* trim part from vctrl; f is about proportional to the footer current over the node
* capacitance, so Kvco/f = gm(vctrl)/I(footer), about 12.5 %/V at VMID.
* The footer's gate sits behind an RC low-pass: the ring moves ~15 GHz/V on it, and the bias's
* noise above the loop's reach would otherwise set the jitter. No DC flows in it, so it moves
* no operating point; after the bias starts, the footer settles with its time constant.
* Stage 0 is a NAND with en: en=0 parks the ring at out0=1, out1=0, out2=1 with no static current.
.subckt ring_core vdd vss vctrl vbn en out0 out1 out2
* stage 0: NAND(out2, en)
Np0  out0 out2 vdd  vdd pmos_lvt nfin=48   $ 48 fins: about 7 fF of self load per node, 64 GHz unloaded
Npe  out0 en   vdd  vdd pmos_lvt nfin=2    $ standby pull-up only: small, adds ~0.1 fF to out0
Nn0  out0 out2 xs0  vss nmos_lvt nfin=48   $ same as the other stages' pull-down
Ne0  xs0  en   vsn  vss nmos_lvt nfin=96   $ enable in series, 2x so it adds about a third to R(pull-down)
* stages 1 and 2: inverters with an always-on series device, matching stage 0's pull-down
Np1  out1 out0 vdd  vdd pmos_lvt nfin=48     $ same as stage 0: equal stages
Nn1  out1 out0 xs1  vss nmos_lvt nfin=48     $ same as stage 0's pull-down
Ns1  xs1  vdd  vsn  vss nmos_lvt nfin=96   $ matches Ne0
Np2  out2 out1 vdd  vdd pmos_lvt nfin=48     $ same as stage 0: equal stages
Nn2  out2 out1 xs2  vss nmos_lvt nfin=48     $ same as stage 0's pull-down
Ns2  xs2  vdd  vsn  vss nmos_lvt nfin=96   $ matches Ne0
* footer: fixed part from vbn, trim part from vctrl
Rbf  vbn  vbn_filtered {16k*rscale}        $ 16 nV/sqrt(Hz), a third of vbn's own noise at 1 MHz
Cbf  vbn_filtered vss {5p*cscale}          $ with R and the bias's 4 to 30 kohm: tau 0.1 to 0.23 us, corner ~1 MHz;
*                                            10 pF took 0.2 ps more off the jitter but doubled the start-up settle
Nf   vsn  vbn_filtered vss vss nmos_lvt nfin=240  $ 120x the 2-fin bias device: up to 1.2 mA, ring draws ~0.76 mA
Nc   vsn  vctrl vss vss nmos_lvt nfin=18   $ sized for Kvco ~1.0 GHz/V at 8 GHz, tt; its share of the footer current measured 6 to 9 %
Cvs  vsn  vss {20f*cscale}                 $ holds vsn through a cycle: footer current stays DC
* band load: with the banks' off state and out_buf's input, puts band 0 (fine 128) near 11.5 GHz
* at tt, so that 7.0 and 8.0 GHz sit inside bands 6 to 9 and the x0.65 / x1.6 corners stay in range
Cb0  out0 vss {11.7f*cscale}
Cb1  out1 vss {11.7f*cscale}
Cb2  out2 vss {11.7f*cscale}
Cw_out0 out0 vss {cwire}
Cw_out1 out1 vss {cwire}
Cw_out2 out2 vss {cwire}
Cw_vsn  vsn  vss {cwire}
Cw_vbn_filtered vbn_filtered vss {cwire}
Cw_xs0  xs0  vss {cwire}
Cw_xs1  xs1  vss {cwire}
Cw_xs2  xs2  vss {cwire}
.ends ring_core
