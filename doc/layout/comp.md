# comp layout

The StrongARM comparator is drawn by layout/comp.tcl from the kit's nfet and pfet generators, one
generator cell a device, each with a single gate contact. The cell is 24.65 × 12.95 um (319 um²) inside
its own p+ guard ring. Every device is flat in the top cell `comp`, so the schematic's comp_pair is
flattened by LVS and its nets appear as `xpair_*` in the extracted netlist.

## Floorplan

- The nfets form one row above the bottom side of the guard ring and the pfets one row under an n+ tap
  strip, with a routing channel between the rows. Each drain and source is taken to second metal beside
  its device and each gate above or below it. Every net that joins the two rows runs on a third-metal
  track in the channel, and a terminal on vss or vdd gets a first-metal strap to its rail instead.
- A pfet stands above the nfet with the same x wherever it can, so that most shared columns carry the
  same net (for example the output inverters and the latch's drains). Where a column carries two nets,
  the nfet's track lies below the pfet's, and the script stops if two stubs of different nets in one
  column come within 0.55 um.
- inp, inn and tail join nfets only. They run on a second channel under the nfet row, so that the
  middle channel holds just latp, sidep, ck, siden and latn and the latch nodes stay short.
- outp and outn are joined in their own columns, where each output nfet lies under its pfet, and need
  no track.

| Port | Layer | Label in the cell's coordinates (um) |
|---|---|---|
| inp | metal3 | track at y = 1.05, x = 12.25 |
| inn | metal3 | track at y = 2.45, x = 12.25 |
| clk | metal3 | track at y = 0.35 along the bottom, x = 12.25 |
| outp | metal2 | column at x = 3.95, y = 6.9 |
| outn | metal2 | column at x = 20.55, y = 6.9 |
| vdd | metal1 | n+ tap strip at y = 11.35 |
| vss | metal1 | guard ring |

## Matching

- The input pair is one row A B B A about the cell's axis. xinp and xinn are each drawn as two halves of
  2 um, which LVS merges into the schematic's 4 um. A dummy of the same size stands at each end of the
  row, and the tail's two 1 um halves stand beyond the dummies.
- The latch and reset devices, the output inverters and the halves of the clock inverter (nfet 2 × 0.5
  um, pfet 2 × 1 um) sit in mirror image about the axis, so xlnp and xlnn, xlpp and xlpn, xrlp and xrln,
  and xrsp and xrsn each have the same surroundings.
- The track orders mirror about the pair's axis, so each net of a pair has the twin of the other's
  neighbours. ck runs between sidep and siden, away from the latch nodes. clk has a track on each side of
  the input tracks (joined at x = ±4.0), and inn's track is drawn as long as inp's.
- The dummies have gate, drain and source strapped to vss, and LVS drops them.

The extracted wiring (`signoff extract signoff/detector.toml comp`, Magic's coupling capacitances summed
per net) is:

| Net | Wiring (fF) | Twin | Wiring (fF) |
|---|---|---|---|
| latp | 8.31 | latn | 7.70 |
| sidep | 6.04 | siden | 5.53 |
| inp | 2.64 | inn | 2.21 |
| outp | 1.63 | outn | 1.66 |
| tail | 7.67 | | |
| ck | 10.15 | clk | 9.54 |

The couplings that bear on kickback and offset are close between the sides: clk to inp and inn 0.68 and
0.63 fF, tail to inp and inn 1.14 and 0.92 fF, ck to latp and latn 1.37 and 1.33 fF.

## Wells and guard ring

- A p+ ring with first metal over it surrounds the cell and carries vss. The nfets' vss terminals and the
  dummies are strapped to its bottom side.
- All pfets share one n-well. Its n+ tap strip is tied to vdd and is also the pfets' source rail, so every
  pfet source is wired in metal. The n-well keeps 0.5 um from the ring's top side and 1.9 um from its
  sides.

## Verification

`nice -n 19 signoff run signoff/detector.toml --only drc,lvs,pex` gives for comp:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 17 devices and 7 ports match |
| pex | 50.12 fF and 0 resistors of wiring |

The comparator bench has not been run on the extracted netlist. The latch and side nodes carry several
times the schematic's wire estimates (1 fF on latp and latn, none on sidep, siden and tail), so the
decision time at ss, 1.71 V, −40 °C must be checked with this layout in the loop.
