# clkdrv failures

## Slow rising edge into 200 fF

- Seen: with an output stage of 12/28 um, `python3 bench/clkdrv.py --corner tt` gave `edge_ps = 100.2`,
  the rising edge. The fall was 80 ps.
- Cause: the pfet was too small for 200 fF plus its own drain, already at typical.
- Fix: 21/56 um output stage, 70 ps at tt and 88 ps at slow. Power stays at 0.96 mW at tt.

## Duty cycle distortion after the upsizing

- Seen: with the larger output stage `dcd_ps` was 8.5 at tt and 10.2 at slow. Widening the first nfet
  pushed it to 24 ps at tt.
- Cause: the first stage's slow rise delayed the output's falling edge. Its input capacitance also
  changes the duty cycle of the ring inverter that drives it.
- Fix: first stage 4/10 um, with the stronger pull-up. The distortion is -0.7 ps at tt, -1.0 ps at slow
  and -3.2 ps at fast.
