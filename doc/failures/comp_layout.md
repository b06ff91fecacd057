# Comparator layout failures

## Notches beside the drain vias (met1.2)

The first DRC run of the comparator gave 56 KLayout m1.2 and 296 Magic met1.2 errors beside the pfets'
drain and source vias. The first-metal strap from a device's contact strip to its via was 0.26 um high
while the via's pad was 0.32 um, which left notches of 0.03 um between pad and strip. The strap is now as
high as the pad. The retiming flop was drawn after the fix and uses the same helper.

## Notches under the pair's gate vias (met2.2)

When inp, inn and tail moved under the nfet row, DRC gave 4 KLayout m2.2 and 16 Magic met2.2 errors at
the gate vias of xinn's halves. The via on inn's track ended 0.095 um below the gate via in the same
column, and the narrower stub between them formed a notch. The three input tracks moved 0.1 um down, which
leaves 0.195 um between the pads.

## outp and outn shorted (LVS)

The first version of the step that joins a one-column net drew its second-metal line at the x of the last
stub in the list instead of the net's own, so outp and outn were drawn in one column and LVS reported the
two ports shorted. The step now takes the x of the net's own stubs.

## Latch nodes over their estimate

The first floorplan routed every net through one channel of eleven tracks, and `signoff extract
signoff/detector.toml comp` gave 11.6 fF of wiring on latp and 10.4 fF on latn, against the schematic's
1 fF. The input pair's nets moved to a channel of their own under the nfets, the outputs were joined in
their columns, and the channel between the rows shrank to five tracks. The same command now gives 8.3 and
7.7 fF on latp and latn, 6.0 and 5.5 fF on sidep and siden, and 7.7 fF on tail, which has no estimate.
The decision time on the extraction then missed its row, which the section on the slow decision below
mends.

## Systematic offset of the drawn comparator

On the capacitance-only extraction the comparator decided a +1 mV and a −1 mV input both for outp, and
`signoff sim signoff/ligclk.toml comp --corner tt` stopped at the decision time. A deck of comparator
copies on ideal input sources put the input where the decision changes at −1.83 mV (−1.12 mV with the
inputs on 250 fF capacitors), against −0.001 mV for the schematic. The track orders mirrored about the
axis, but the nets did not: latp ran at the bottom of the channel and latn at the top, so latp's pfet
stubs and latn's nfet stubs were the long ones, and sidep's track was longer than siden's. The pairs of
the two sides came out as clk–latp 0.60 against clk–latn 0.17 fF, sidep–tail 1.11 against 0.75 fF,
latp–siden 0.47 against latn–sidep 0.28 fF and latp–sidep 1.49 against latn–siden 1.21 fF.

Averaging every pair of the extracted netlist but one, one pair at a time, showed that clk is not the
main cause. The offset moves by about 0.4 mV per fF of difference on clk–latp, 5 to 7 mV per fF on the side nodes' couplings to
tail, clk, vss and outp, 11 mV per fF on the cross couplings latp–siden and latn–sidep, and 13 mV per fF
on ck to a latch or side node.

The cell is now its own mirror image with each p net in the place of its n twin. The latch and side
nodes each run on one row over their own half and on the next row over the other half, and change rows
in a twist near the axis. The clock inverter's pfets moved to the ends of the cell, so clk reaches them up
the end columns and no longer crosses the latch and side tracks, and the side resets moved over the
dummies. Three effects showed up only in the extraction and were then fixed:

- A twist on the axis leaves the straight net 0.64 um longer on each row. The twists sit 0.32 um off
  the axis, so that the rows next to ck are exact mirror images.
- The outer drain of each half of the A B B A pair is sidep, and those columns faced the tail's ck
  columns across empty second metal (0.04 fF of ck–sidep). The reset drains now reach down beside the
  pair as a screen.
- The second-metal bridges of the two twists coupled to each other across the ck row. Both bridged nets
  are now n nets, so that this coupling falls between latn and siden.

The same deck now gives +0.025 mV, and +0.025 mV with the inputs on 250 fF capacitors as on the bench.

## Slow decision on the mirror-image extraction

With the cell drawn as its own mirror image, `signoff sim -j 2 signoff/ligclk.toml comp --corner slow` gave
a decision time of 787 ps at tt, 1103 ps at slow and 535 ps at fast, against 345 ps at tt for the
schematic. The latch nodes carried 8.4 fF of wiring, the side nodes 5.7 fF, tail 7.8 fF and ck 10.7 fF.
Bench runs on the extraction with the device sizes changed in its netlist showed that the latch width was not
the limit. Wider latch devices alone made it slower (1117 ps at slow). The time went into pulling the side
and latch nodes down from vdd, and the input pair, with little overdrive at a common mode of vdd/2, set
that current. At ss, 1.71 V, −40 °C the latch nodes then sat near their midpoint, where both latch
devices are barely on.

We doubled the input pair and its tail to 8 um, drawn as halves of 4 um, and the clock inverter to 4 and
2 um. The pair, its dummies, the tail and the latch nfets became low-Vt devices, and the latch devices
went to 2 um. The output pfets went to 1.26 um, so that they switch earlier on the falling latch node and
drive the retiming flop faster. The nfet row grew by 2 um, and the channel tracks above it moved from a
pitch of 0.7 to 0.9 and 1.0 um, which brought the coupling between latp and latn from 2.69 to 2.30 fF and
from ck to each latch node from 1.78 to 1.58 fF. The cell grew from 319 to 369 um². The same command now
gives 499 ps at slow and 614 ps at slow and −40 °C, and the `--corner tt` and `--corner fast` runs give
363 and 267 ps. The latch and side nodes still carry 8.8 and 7.1 fF of wiring, because the twist routing
keeps each latch node across the whole cell.

The first draw of the larger output pfets put their gate vias 0.38 um from the latch tracks, and DRC gave
4 KLayout m2.2 and 24 Magic met2.2 errors at the notch between the two pads. The output pfets now sit
lower, with their gate vias on the tracks.
