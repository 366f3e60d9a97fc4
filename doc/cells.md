# meiri-quadlock: cells, ports and netlist conventions

The analog half of meiri-quadlock is fourteen leaf cells, which the parents `vco` and
`pll_analog` wire together as in *meiri-quadlock: architecture and budgets*, section 2. Every
cell, its behavioural stand-in and every bench follow the conventions and port orders below.

## Netlist conventions
- One leaf cell a file: `spice/<cell>.sp`, a single `.subckt <cell> vdd vss <signal ports>`.
  Its behavioural stand-in is `spice/behav/<cell>.sp`, with the same name and ports.
- Devices: ASAP7 LVT FinFETs only, `N<name> d g s b nmos_lvt nfin=<k>` (or `pmos_lvt`), bulk to
  vss (nmos) or vdd (pmos). Length is the kit's 21 nm unless `l=` says otherwise; a longer `l=`
  comes with its reason.
- Every resistor is `{<value>*rscale}`, every capacitor `{<value>*cscale}`; every internal net
  of a cell carries `Cw_<net> <net> vss {cwire}`. `vdd`, `rscale`, `cscale`, `cwire` are
  `.param`s from the corner header; a cell never defines them.
- Each device has its size's reason in a short comment beside it (`$ ...` at the line's end, or a
  `*` line just above a group).
- Parents (`spice/vco.sp`, `spice/pll_analog.sp`) only instantiate leaves and wire them.
- Digital levels are 0 and vdd. Supply 0.7 V ±5 %; VMID = vdd/2 from `bias_cgm`.

## Sense of the codes
- Both banks add capacitance: a higher coarse or fine code means a lower frequency.
- `capbank_coarse` takes the 15 thermometer lines `t0..t14` (the logic decodes the 4-bit code c:
  lines `t0..t(c-1)` high); `capbank_fine` takes `f0..f7`, LSB first.
- Higher VCTRL means a higher frequency (Kvco > 0).
- The comparator's `up` is 1 when VCTRL > VMID; the integral path then lowers the fine code.

## Ports (vdd vss first in every cell)
| cell | ports after `vdd vss` | notes |
|---|---|---|
| ref_ppf | `ref ppi ppq ppl` | 50 ohm to vss at `ref`; CR high-pass gives `ppi`, RC low-pass `ppq`, which lags it by 90 deg at any RC (Q lags I, as on the divider side); `ppl` = (ppi+ppq)/2, 45 deg late, clocks the comparator T/8 off the detector's edges (DR-3) |
| ref_buf | `in out outb` | AC-coupled, self-biased linear inverter, squaring inverters, cross-coupled complement |
| qspd | `refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn` | `vmid` sets the outputs' common mode through the load resistors |
| ota | `inp inn en gsel vbias out` | transconductance output into the loop filter; `gsel`=1 at N = 32 (full G), 0 at N = 28 (G x 28/32) |
| loop_filter | `in park vmid vctrl` | R_lf as 5.6 kohm to each rail (2.8 kohm at vdd/2) and C to vss on vctrl, so the OTA's current returns to the rails, not to VMID; `park`=1 ties vctrl to vmid |
| ring_core | `vctrl vbn en out0 out1 out2` | three current-starved inverters; `en`=0 stops the ring (standby) |
| capbank_coarse | `n0 n1 n2 t0 ... t14` | thermometer elements, equal frequency ratio |
| capbank_fine | `n0 n1 n2 f0 ... f7` | 8 bits, segmented MSBs, monotonic |
| div2_tspc | `ck en q` | TSPC divide-by-2 |
| div78_tspc | `ck sel en q` | `sel`=1 divides by 8 (N = 32), `sel`=0 by 7, the /7 retimed on the other edge |
| div2_iq | `ck divi divib divq divqb` | static master-slave divide-by-2; Q lags I by a quarter period |
| cmp_sa | `vctrl vmid ck az up` | auto-zeroed preamp + StrongARM + SR latch; evaluates on `ck` rising; `az`=1 zeroes the preamp |
| bias_cgm | `en vbn vbp vbias vmid` | constant-gm bias with start-up; VMID decoupled |
| out_buf | `in dum1 dum2 clk_out div_ck` | tapered inverters from ring node `in` to the 20 fF sampler; `dum1`, `dum2` load the other two ring nodes with the same first stage |
| vco (parent) | `vctrl vbn en t0 ... t14 f0 ... f7 clk_out div_ck` | ring_core, both banks and out_buf; out0 drives out_buf, out1 and out2 carry its dummy first stages |

## Detector phases
REF_I, REF_Q and DIV_I, DIV_Q are squares with Q a quarter period behind I. The detector's
balance point is DIV_I's rising edge on REF_I's rising edge: the PMOS path steers its current
by REF_I xor DIV_Q and the NMOS path by REF_Q xor DIV_I, and at balance the two are the same
waveform, so the NMOS path sinks exactly what the PMOS path sources (no 2 f_ref ripple).
