# meiri-quadlock: design notes

Each design failure met while building the PLL, with its cause and its fix, in the order met.
Figures name the command that produced them.

## Behavioural loop (spice/behav/)

The behavioural stand-ins have the transistor cells' names and ports: B-source slicers and
transconductors, ideal switched capacitors, XSPICE flip-flops, latches and counters with every
delay set, and the real logic through d_cosim. The loop closes on them at tt, N = 32:
`QLK_VCO=... python3 scripts/quadlock.py loop --behav --corner tt --ndiv 32` (the vco parent
then being the stand-in's).

- **Ring did not start, singular matrix.** Cause: with `en` = 0 the stand-in's inverters carry no
  current, so its nodes floated at the operating point and the first band sweep started some
  bands in a small-signal mode (frequencies of 45 to 550 GHz in the table). Fix: weak pulls park
  the nodes at 0/1/0 while disabled, the state the real ring's NAND stage parks in.
- **Detector had almost no gain.** Cause: the RC low-pass output lags the CR high-pass output
  by 90 deg, and the first wiring took the low-pass output as I, so REF_Q led REF_I while DIV_Q
  lags DIV_I; the two xor waveforms then never match. Fix: I is the high-pass output, Q the
  low-pass output (docs/cells.md, Detector phases); `pll_analog` wires the buffers so.
- **Loop slipped cycles from the preset.** Cause: the preset fine code was interpolated linearly
  in frequency between fine 0 and 255; f goes as 1/C, so the code was 1.6 % off, beyond the
  analog path's range (±1.9 % at best, less when the proportional path saturates). Fix:
  interpolate in 1/f, which is linear in the bank's capacitance.
- **VMID followed VCTRL.** Cause: the loop filter's resistor returns the OTA's current to VMID,
  and a VMID made by a 100 kohm divider with 1 pF moved 25 mV during acquisition, taking the
  comparator's threshold with it. Fix in the stand-in: 20 pF on VMID; the transistor design
  needs VMID's source impedance far below the loop filter's resistor (see the loop filter).
