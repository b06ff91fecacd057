# div789 failures

## Hold race in the Johnson shift

- Seen: the divider deck at the slow corner (ss, 1.71 V, 125 °C), 50 MHz input, N = 16, counted 14 input cycles
  in every fb period and gave the first fb edge 3 div2 cycles after release instead of 4. The same deck passed at
  800 MHz and 1500 MHz.
- Cause: stage 2 took the new value of stage 1 on the same clock edge. The upstream output rises two gate delays
  after the clock, and it pulled node a down while b was still discharging, so b stopped at 0.96 V and the
  stage flipped. Node y between the evaluation devices charges higher during a long low phase, which delays the
  discharge of b, so the race got worse at low frequency. At 800 MHz b had only reached 0.31 V when the upstream
  output crossed 1 V, so the margin was thin there too.
- Fix: the a pull-down of every div789 flop was lengthened to 0.5 um (both devices of the nand input stage too),
  so a now falls only after b has discharged. Afterwards b discharged to 0 V at every evaluation at slow 800 MHz,
  fast 2400 MHz and slow 5 MHz, and the slow corner counts right from 5 MHz to 1500 MHz.

## Feedback edge slower than the reference's at the PFD

- Seen: `python3 bench/detector.py --corner tt` gave a static error of −14.9 ps after trim (−26.6 ps at 3σ over
  ten mismatch samples), with fb driven by div789's one-stage output (135 ps edges) and ref_clk by the
  receiver (55 ps edges).
- Cause: the PFD reads a slower edge later than its mid-rail crossing. The trim runs with both PFD inputs on
  ref_clk, so it cannot see this skew.
- Fix: div789 ends in three stages whose last two copy the receiver's stages. The same bench gives 1.41 ps at
  tt, 1.58 ps at slow and 1.10 ps at fast, and `python3 bench/divider.py` still counts right at 2000, 1500
  and 2400 MHz.

## Bench time

The divider bench ran nine decks at tt and fast (N = 14, 16 and 18 at 500 MHz, 800 MHz and the corner's
top), about 140 s of CPU. In the sign-off runs at tt, slow and fast, 500 MHz passed as 800 MHz and the top
did, so it changed neither `f_max_ok_mhz` nor the miscount row. It is now simulated at the hot corner alone,
where the search for the lowest frequency starts from it. `python3 bench/divider.py` at tt and fast gives
the same lines and figures as before from six decks, 92 s of CPU at fast. The decks also use KLU, which
leaves every figure as it was. At slow the bench took 224 s and gave the same figures, `f_min_mhz = 5`
included; only the wrong counts printed for the failing runs at 0.5 and 1.58 MHz differ.
