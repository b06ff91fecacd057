# fbdac failures

## Feedback current 10 % low

- Seen: DC operating point at tt, 437 nA from the sink and 467 nA from the source against 500 nA, with one nbias unit into a local diode of five units and a stack of four units at the output. t_lsb from the DC currents was 47.3 ps.
- Cause: the upper devices of a stack have their sources above the body, and the body effect makes a stack of four carry less than a quarter of a unit.
- Fix: three units feed a local diode of 14 units. The DC ratio now gives t_lsb of 50.4 ps at tt, 51.3 ps at slow and 49.2 ps at fast.
