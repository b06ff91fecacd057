# retime layout

The retiming flop is drawn by layout/retime.tcl with the same helpers as the comparator: the kit's nfet and
pfet generators, one generator cell a device, second-metal stubs and third-metal tracks. The cell is
33.05 × 11.35 um (375 um²) inside its own p+ guard ring. The top cell is `retime`, and the gates
(retime_inv, retime_inv_wide, retime_nor2, retime_slow, retime_tg and retime_tg_wide) are not drawn as subcells: their devices are flat in
the top cell, and LVS flattens the schematic's subcircuits to match.

## Devices

All devices are regular-Vt (nfet_01v8, pfet_01v8) and all lengths are 0.15 um except in xslow1.

| Gate | Instances | nfet W (um) | pfet W (um) | Reason |
|---|---|---|---|---|
| retime_slow | xslow1 | 0.42, l = 1.2 | 0.5, l = 1.2 | the strobe delay, set by the pfet's rise of s1 |
| retime_inv | xslow2, xm3, xs2, xs3 | 0.42 | 0.84 | minimum |
| retime_inv_wide | xckb, xck, xm2 | 0.84 | 1.68 | 11 fF on ck and ckb, and the slave behind xm2 |
| retime_nor2 | xsr1, xsr2 | 0.84 | 1.68, stack of two | q rises within 400 ps of the decision at ss, -40 C |
| retime_tg_wide | xm1, xs1 | 0.84 | 1.68 | the rising level passes before ckb shuts the gate |
| retime_tg | xm4, xs4 | 0.42 | 0.84 | keepers, minimum |
| outputs | xpb, xnb, xpbb, xnbb | 0.84 | 1.68 | 15 fF on b |

The strobe delay is one long-channel stage. Its rise of s1 is followed by three short stages, so the
master shuts on a sharp edge. A narrower pfet in xslow1 delays the strobe more at ss, 125 C than at ss,
-40 C, where the comparator is slowest, so the strobe was not delayed further.

## Floorplan

- Each gate's nfet lies directly under its pfet, and the gates follow the signal from left to right: the
  strobe delay (xslow1 with l = 1.2 um, then xslow2), xckb and xck, the set-reset latch (xsr1, then xsr2,
  each with its input a devices before its input b devices), the master (xm1 to xm4), the slave (xs1 to xs4) and the output
  drivers for b and bb.
- The nfets' diffusions start at 0.8 um and the pfets' end at 8.8 um whatever their width, so a wider
  device only reaches further into the channel. The widest drawn are 0.84 um (nfet) and 1.68 um (pfet),
  and wider ones have not been tried against the tracks.
- The channel between the rows has six rows of tracks. Nets whose spans are apart share a row, for
  example s1 and ckb, or mid1, mid2, mb and sb.
- In a transmission gate the nfet takes ck where the pfet takes ckb, and the reverse. Because a column
  shared by two nets needs the nfet's track below the pfet's, ck has two tracks: one under ckb for the
  nfet gates and one above it for the pfet gates of xm4 and xs1. They meet in the output column of xck.
- Nets whose terminals all lie in one column (clk, outp, outn, b and bb) are joined in that column with
  no track, and their ports are labelled there.

| Port | Layer | Label in the cell's coordinates (um) |
|---|---|---|
| outp | metal2 | column at x = 12.85 (gate of xsr2) |
| outn | metal2 | column at x = 9.65 (gate of xsr1) |
| clk | metal2 | column at x = 2.45 (gate of xslow1) |
| b | metal2 | column at x = 29.35 |
| bb | metal2 | column at x = 30.95 |
| vdd | metal1 | n+ tap strip at y = 9.75 |
| vss | metal1 | guard ring |

## Wells and guard ring

- A p+ ring with first metal over it surrounds the cell and carries vss, and the nfets' vss terminals are
  strapped to its bottom side.
- All pfets share one n-well, whose n+ tap strip is tied to vdd and is also the pfets' source rail.

## Verification

`nice -n 10 signoff run signoff/detector.toml --only drc,lvs,pex` gives for retime:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 36 devices and 7 ports match |
| pex | 68.43 fF and 0 resistors of wiring |
| area | 375.12 um² |

In the netlist of `make extract` (build/layout/retime.extracted.spice) the strobe nets carry 11.9 fF (ck)
and 10.9 fF (ckb), q carries 7.1 fF, s 6.5 fF and m 5.9 fF. The nets of the strobe delay, s1 and strobe,
carry 2.3 and 2.7 fF.

## Timing

`nice -n 10 signoff sim -j 2 signoff/ligclk.toml comp --corner slow`, then `--corner tt` and
`--corner fast`, on the extraction of both comp and retime, gives:

| Corner | comp_decision_ps | retime_b_delay_ns | retime_b_margin_ns |
|---|---|---|---|
| tt | 363.1 | 1.375 | 8.645 |
| tt, -40 C | 378.2 | 1.381 | 8.652 |
| slow | 499.2 | 1.809 | 8.187 |
| slow, -40 C | 613.8 | 1.890 | 8.153 |
| fast | 266.6 | 1.054 | 8.982 |

Every corner meets retime_margin and retime_margin_cold (at least 8 ns). The margin at slow and at slow,
-40 C stays under 8.3 ns. b's delay is set by the strobe and not by the decision, as long as the master
still takes the decision.
