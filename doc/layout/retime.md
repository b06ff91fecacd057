# retime layout

The retiming flop is drawn by layout/retime.tcl with the same helpers as the comparator: the kit's nfet and
pfet generators, one generator cell a device, second-metal stubs and third-metal tracks. The cell is
33.05 × 11.35 um (375 um²) inside its own p+ guard ring. The top cell is `retime`, and the gates
(retime_inv, retime_nor2, retime_slow and retime_tg) are not drawn as subcells: their devices are flat in
the top cell, and LVS flattens the schematic's subcircuits to match.

## Floorplan

- Each gate's nfet lies directly under its pfet, and the gates follow the signal from left to right: the
  two slow inverters of the strobe delay (l = 1.2 um), xckb and xck, the set-reset latch (xsr1, then xsr2,
  each with its input a devices before its input b devices), the master (xm1 to xm4), the slave (xs1 to xs4) and the output
  drivers for b and bb.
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

`nice -n 19 signoff run signoff/detector.toml --only drc,lvs,pex` gives for retime:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 36 devices and 7 ports match |
| pex | 67.29 fF and 0 resistors of wiring |

In the netlist of `signoff extract signoff/detector.toml retime` the strobe nets carry 11.8 fF (ck) and
10.9 fF (ckb) and q carries 6.7 fF, against the schematic's estimates of 2, 2 and 1 fF. The nets of the
strobe delay, s1 and strobe, carry 2.8 and 2.4 fF, which delay the strobe slightly further. The retime
margin has not been rerun with this layout.
