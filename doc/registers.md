# Registers

The register port is in the REF_CK domain. A write lands on the rising edge of REF_CK while
`reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register is 8 bits
wide; unused bits read as 0 and ignore writes.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x01 | [0] n32, [1] standby, [2] ovr_en, [3] restart (write only, self-clearing) |
| 0x1 | STATUS | ro, bit 1 write-one-to-clear | 0x00 | [0] lock, [1] lol, [2] cal_error, [3] clamp, [7:4] sequencer state |
| 0x2 | COARSE | rw | 0x08 | [3:0] write: override coarse code; read: coarse code in use |
| 0x3 | FINE | rw | 0x80 | [7:0] write: override fine code; read: integer part of the fine accumulator |
| 0x4 | LEVEL | rw | 0x00 | [3:0] write: override step level; read: step level in use |
| 0x5 | WAIT | rw | 0x08 | [3:0] reference cycles waited before each decision at levels 2 to 8 |
| 0x6 | FRAC | ro | 0x00 | [7:0] fractional bits of the fine accumulator |
| 0x7 | COUNT | ro | 0x00 | [7:0] signed quadrant count of the last window, saturating at +-127 |

## CTRL

- **n32** selects the channel: 1 divides by 32 (8.0 GHz), 0 by 28 (7.0 GHz). It drives `gsel`
  directly. A write that changes it marks the band search as needed; while tracking, the search
  starts at once, and in standby it runs at wake.
- **standby** gates the ring and the dividers, turns the OTA off and parks VCTRL. The coarse
  code, the fine accumulator and the step level are kept. Clearing it wakes the loop.
- **ovr_en** replaces the band and fine searches: at the end of bias settle (and at any later
  point where a search would start) the coarse code, fine code and step level are taken from
  COARSE, FINE and LEVEL, and tracking starts with the OTA on. Re-centring and the coarse step
  after a clamp are skipped while it is set; a clamp then restarts the step at 1 LSB.
- **restart** runs the start-up sequence again from bias settle. It clears lol and cal_error
  and marks the band search as needed.

## STATUS

| state | name | ring, dividers | OTA | VCTRL |
|---|---|---|---|---|
| 0 | bias settle | gated | off | parked |
| 1 | search | running | off | parked |
| 2 | tracking | running | on | free |
| 3 | standby | gated | off | parked |
| 4 | wake check | running | off | parked |
| 5 | calibration failed | running | off | parked |

- **lock** is set when the step level is 5 (1/32 LSB) or finer and the last full count window,
  started after the phase pull-in, counted zero. It falls on a count error, a non-zero window, a
  clamp, a missing reference, a step level coarser than 5, or when tracking ends.
- **lol** is sticky. It is set when a locked loop sees a count error, a non-zero window or a
  clamp, and whenever the reference watchdog finds no reference edge in 8 divider cycles.
  Writing STATUS with bit 1 set clears it, as does CTRL restart. The port has no read strobe,
  so a read does not clear it.
- **cal_error** is set when no band and fine code bring the count within the analog range
  (a target outside every band), or when a clamp asks for a coarse code beyond 0 or 15. The
  sequencer then waits in state 5 with the ring running at the last codes and no lock flag. A
  channel write or a restart leaves it.
- **clamp** shows that the fine accumulator sits at 0 or 255.0 after a refused step.

## Sequences

After reset the ring and dividers stay gated for the bias settle. The band search then starts
at coarse 15, the slowest band, with the fine code at 128, the OTA off and VCTRL parked. A
DIV_I edge count over 16 cycles skips every band that the ring is certainly too slow for, and
quadrant counts over 16 cycles pick the nearest band. A successive approximation of the fine
code on the sign of 64-cycle quadrant counts follows, and it stops at a count of 0 or 1 either
way. A fine code outside 72 to 183 steps the coarse code one band toward it and searches the
fine code again (at most twice). Tracking then starts at 1 LSB with the OTA on. When lock rises
with the fine code outside 72 to 183, or when the fine code clamps, the coarse code moves one
band toward it and the fine search runs again.

Standby keeps the codes and the step level. At wake the ring runs with VCTRL parked while
quadrant counts over 16 cycles are read. The first window that counts ends the check and
tracking restarts at 1 LSB; four clean windows resume the held level. A band search that was
needed at standby (a channel write, or standby entered during a search) runs first.

While tracking, a window that counts at level 2 or finer restarts the step at 1 LSB. Three
slipping windows in a row run the fine search again at the current band.

## Step levels

The integral path moves the fine accumulator (8 integer bits and 8 fractional bits) by
2^-level LSB. The step starts at 1 LSB (level 0) and halves at each reversal of the
comparator's decision down to 1/256 LSB (level 8). At levels 0 and 1 it steps every second
cycle. Since the decision turns about one loop lag (WAIT cycles) after the code has crossed, a
reversal there steps back WAIT/2 of the old steps and then holds 16 cycles. At levels 2 to 8
it waits WAIT cycles after each step, and a reversal steps back once at the halved size. After
64 decisions of one sign the step doubles by one level. A first-order sigma-delta modulator with a 15-bit LFSR dither
puts the fractional part on the fine code's least bit.

## Timing

| sequence | reference cycles |
|---|---|
| bias settle | 16 (parameter BIAS_CYCLES) |
| count window | 64 (W) after 4 cycles of settling; 16 (QUICK) in the band choice and the wake check |
| pull-in before the first counted window in tracking | 16 (PULL) |
| reference watchdog | lol within 8 divider cycles of the last reference edge |

A window of 64 cycles resolves one quadrant of slip, 1/256 of f_ref (0.39 %).
