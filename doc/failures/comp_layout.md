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

## Latch nodes over their estimate (open)

The first floorplan routed every net through one channel of eleven tracks, and `signoff extract
signoff/detector.toml comp` gave 11.6 fF of wiring on latp and 10.4 fF on latn, against the schematic's
1 fF. The input pair's nets moved to a channel of their own under the nfets, the outputs were joined in
their columns, and the channel between the rows shrank to five tracks. The same command now gives 8.3 and
7.7 fF on latp and latn, 6.0 and 5.5 fF on sidep and siden, and 7.7 fF on tail, which has no estimate.
The comparator's decision time at ss, 1.71 V, −40 °C (731 ps against 1000 ps with the estimates) has not
been rechecked with the extracted netlist.
