# meiri-quadlock

meiri-quadlock is the sampling-clock PLL of a 7 to 8 GS/s time-interleaved ADC. It takes a
250 MHz sine from a 50 ohm source and makes a 7.0 GHz (N = 28) or 8.0 GHz (N = 32) clock for the
ADC's 20 fF sampler. It is designed on the ASAP7 predictive kit's low-threshold FinFETs
(`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 %, 0 to 100 °C. Its technique is the quadrature sampling
phase detector: complementary NMOS and PMOS sampling paths, driven by I/Q reference and I/Q
divider phases, whose ripple cancels, so that the control line's ripple moves from 2 f_ref to
4 f_ref. An OTA into an RC filter makes the proportional path; an auto-zeroed StrongARM
comparator and the logic's accumulator (two gears, ΣΔ-dithered LSB) make the integral path on
the ring oscillator's 8-bit fine bank; a 4-bit coarse bank sets the band. It is a pre-layout
design: nothing analog is drawn.

This is the first cut (issue 2): every block in transistors, locked in closed loop at the typical
corner with the logic co-simulated. Budgets are met later; what is still open is listed in
`signoff/pending`.

## Block diagram

```
 REF 250 MHz sine, 0 dBm from 50 ohm
   |  50 ohm to vss at the pin
 ref_ppf (CR: I, RC: Q, ref/2: late) --> ref_buf x3 --> REF_I/Ib, REF_Q/Qb ------------------+
                                          | REF_I (logic clock), REF_L (comparator clock)       |
                                          v                                                     v
            +--------------- logic <------ cmp_sa (auto-zeroed; VCTRL vs VMID)          qspd <-- DIV_I/Ib, DIV_Q/Qb
            | t[14:0] coarse  (SV, co-simulated)                      ^                    |              ^
            | f[7:0] fine     ota_en, park, gsel, ring_en, div_en     |              ota + loop_filter    |
            v                                                         |                    | VCTRL        |
   vco = ring_core + capbank_coarse + capbank_fine <-----------------+--------------------+              |
            +--> out_buf --> CLK_OUT (20 fF ADC sampler)                                                  |
            +--> div2_tspc --> div78_tspc --> div2_iq ---------------------------------------------------+
   bias_cgm --> vbn, vbp, vbias (10 uA units), VMID (low-impedance driver)
```

Cells, ports and conventions: `docs/cells.md`. The plan of record is the project's architecture
(*meiri-quadlock: architecture and budgets*); the design's failures and fixes are in
`docs/design-notes.md`; the review findings and their guards in `docs/review.md`.

## Results

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make test` | the test command: `signoff run signoff/quadlock.toml`, then prints `signoff/pending` |
| `make loop CORNER=tt N=32` | the closed loop on transistors with the co-simulated logic (CORNER: tt, ss, ff; N: 28, 32) |
| `make blocks CORNER=ff` | ring, divider, detector, comparator and reference-path benches |
| `make rtl` | the logic bench under Icarus and Verilator |
| `make model`, `standby`, `budget`, `wires2x`, `datasheet` | not built yet: they stop with an error, and `signoff/pending` lists them |

A wrong `CORNER` or `N` stops with an error naming the allowed values, before anything runs.

## Sign-off

The project needs the sign-off command `signoff` (on this machine's PATH; `signoff help`). It is
the project's sign-off: `make test` runs `signoff run signoff/quadlock.toml`, which simulates every
bench at every corner of the locked limits file, compares the project's copy of that file with
the locked one, and plants the faults under `tests/faults/`. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. Until then the verdict is SIGNOFF OPEN: every failing item is
in `signoff/pending` with its value and reason.

## Requirements

ngspice 45 with OSDI and XSPICE d_cosim, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus Verilog
13, Verilator 5, GNU make, Python 3.11 with numpy and matplotlib (`requirements.txt`), and
`signoff`. `.ci/run` installs what is missing and runs `make test`.

## Repository

`spice/` cells (one leaf a file) and the parents `vco.sp`, `pll_analog.sp`; `spice/behav/`
behavioural stand-ins with the same names and ports; `rtl/` the logic and its bench `rtl/tb/`;
`benches/` plain ngspice decks; `scripts/quadlock.py` the command benches (`scripts/qlk/`);
`signoff/` the sign-off configuration, the locked limits' copy and the pending list;
`tests/faults/` planted faults; `docs/` notes, review table and plots.
