# integ failures

## Common-mode sense tail at 24 uA instead of 10 uA

- Seen: DC operating point at tt, tail node at 92 mV and cmfb far below its intended level, so the trim current in each gm cell was near 6 uA and the sinks ran 18 % above the sources.
- Cause: the resistors were sized for 2 kohm per square. sky130_fd_pr__res_high_po is near 325 ohm per square in this kit.
- Fix: every resistor of integ and gm was sized again from 325 ohm per square (w=0.35, 20 kohm is l=21).

## Plain diode clamp too high

- Seen: DC sweep of an nfet diode pair (gate and drain on one node, body at vss) between nodes at vdd/2 plus and minus half the swing. The clamp reached the 0.3 uA that bleeds a saturated integrator within a cycle only at 0.52 V at tt and 0.53 V at fast, against the plan's 0.4 V. Widening the device fifty times moved it by about 0.1 V and put 100 fF on each integrator node.
- Cause: with its source near 0.8 V the nfet's threshold rises by about 0.15 V.
- Fix: each clamp nfet has its body tied to its gate and drain, in an isolated p-well. At w=6 the clamp passes 0.32 uA at 0.4 V at tt and leaks 2.5 nA at 0.16 V at the slow corner (125 C).
