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
