# refrx failures

## Output edge at the limit at the slow corner

- Seen: with an output stage of 4/10 um, `python3 bench/refrx.py --corner slow` gave `edge_ps = 96.5`
  into the 30 fF gate, 20 fF wire and 5 fF logic load.
- Cause: the stage was sized for typical edges with too little margin for ss at 125 C and 1.71 V.
- Fix: 6/14 um output stage and a 1.5/3.5 um input stage to drive it. The slow corner now gives 81 ps.

## Two-finger devices stop the fast corner

- Seen: `python3 bench/refrx.py --corner fast` ended with `Fatal: u0 at current temperature = -0.0013 is
  not positive` on the output nfet (w=6, nf=2).
- Cause: the kit picks the bin from the total width, and the ff bin for w=6 and l=0.15 fails at -40 C.
  Single-finger devices of the same width pass at every corner.
- Fix: the output stage is made of m=2 single-finger devices (3 um and 7 um).
