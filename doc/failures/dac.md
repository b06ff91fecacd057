# dac failures

## Not monotonic at the first carry

- Seen: operating points of the DAC with itune held at 0.65 V, at tt, slow and fast, gave the binary
  cells 7 to 10 % heavy against a unary cell. Code 32 gave 1.4 LSB less current than code 31 at tt.
- Cause: the unit nfet that sets the binary line runs near 0.8 V of drain voltage, where the unary sinks
  sit near 0.25 V, and its pfet copy runs at 1.3 V against 1.0 V for the pfet diode. Both errors make the
  binary current larger.
- Fix: 35 units in the binary diode instead of 32. The step from 31 to 32 is now 0.72 to 1.8 LSB over
  the three corners with itune at 0.55 and 0.75 V. The DCO bench gives 0.60 to 2.04 LSB over tt, slow,
  fast and the four cross corners.

## Binary cells cost simulation time

- Seen: with the binary cells written as `dac_cell m=2` to `m=16`, the matrix load time of a three-run
  DCO deck was 2.0 ms an iteration, against 1.5 ms with the multipliers removed.
- Cause: not found. The multiplier on the subcircuit instances is the only difference between the two
  decks.
- Fix: the cell takes a weight parameter that multiplies its sink alone. Switches and inverter stay at
  minimum size, which is ample for 250 nA.

## Current glitch at every code change

- Seen: the settling run at tt with the transistor DAC drifted 20 to 80 ps late at each code change and
  stalled. A step bench (the DAC into the DCO's tuning diode and base current, code stepped through real
  inverters, charge of the diode current against its settled value over 15 ns) gave −9.7 fC for 1038 to 1040,
  −23 fC for 1024 to 1023 and −12 fC for 1040 to 1038. At the DCO's gain, 1 fC into itune is a phase step of
  about 8 ps at 800 MHz.
- Cause: the cells dumped into vdd. A cell's tail sat near 1.1 V while dumping and near 0.6 V while on itune,
  so each cell that turned on emptied its tail and drain capacitance into itune.
- Fix: the dump node is a copy of the DCO's tuning input (the same diode and 80 uA base current), so it sits
  at itune's voltage near mid-code. The same bench gives +0.5, −0.9 and −0.4 fC, and +1.1 fC for 1023 to
  1024. The copy costs 0.14 mW. What is left is mostly the switches' own gate charge.

## Not monotonic at ff, 1.89 V and 125 C with the compensated lines

- Seen: `python3 bench/dco.py --cross ff,1.89,125,low` gave `dac_min_step_lsb = -0.375`. Code 32 gave
  0.375 LSB less current than code 31, and code 1024 0.34 LSB less than code 1023.
- Cause: the DAC line now comes mostly from the threshold reference, whose current falls when hot, and at
  that lower current the binary line's drain-voltage error grew to about 4.5 % heavy against a unary cell.
- Fix: 36 units in the binary diode. Operating points of the DAC at the bench's codes (the DCO bench's own
  check, run alone) gave a least step of 0.52 LSB at that crossing, 0.19 LSB at ff, 1.89 V, 125 C with high
  resistors, and 0.90 to 0.99 LSB at tt, slow, fast and the other crossings. The largest step grew to 4.5 LSB
  at ss, 1.71 V and -40 C.

## Binary weights off at the corners against w=2 unary cells

- Seen: `signoff sim signoff/ligclk.toml dco --corner fast` gave `dac_min_step_lsb = -0.683`, steps of
  -0.68 and -0.63 LSB at the carries from 31 and 1023, against 0.955 LSB before the binary reference went to
  w=5. Operating points of the DAC with itune held at 0.65 V put code 31 at 29.18, 32.60 and 27.35 LSB at tt,
  fast and slow, against 29.71, 29.38 and 30.51 LSB before.
- Cause: xref2 and the binary diode are w=5, the width of a scaled unary sink, while the cells here are still
  w=2. The kit fits the two widths in different bins, whose corners move their currents apart by up to
  about 10 %.
- Fix: none in this tree. With the cells' sinks at w=5 (a scratch copy), the same DCO bench's check of the
  DAC gives 0.965, 2.76 and 2.84 LSB at the three steps at fast, near the 0.955 and 2.72 LSB of the least and
  largest steps before the change. xpd2 and xpc2 went to w=10, so that the pfet copy keeps its current
  density at the w=5 sink's 1.25 uA.
