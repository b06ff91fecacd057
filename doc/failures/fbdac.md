# fbdac failures

## Feedback current 10 % low

- Seen: DC operating point at tt, 437 nA from the sink and 467 nA from the source against 500 nA, with one nbias unit into a local diode of five units and a stack of four units at the output. t_lsb from the DC currents was 47.3 ps.
- Cause: the upper devices of a stack have their sources above the body, and the body effect makes a stack of four carry less than a quarter of a unit.
- Fix: three units feed a local diode of 14 units. The DC ratio now gives t_lsb of 50.4 ps at tt, 51.3 ps at slow and 49.2 ps at fast.

## t_lsb below 50 ps at every corner

- Seen: the detector bench gave t_lsb of 46.7 ps at tt, 48.7 ps at slow and 47.9 ps at fast, so the bit density was linear over less than the specification's ±50 ps. The DC currents alone gave 50.4 ps at tt.
- Cause: the bench measures about 7 % below the ratio of the DC currents of the feedback source and the gm cell. The first sizing took the DC ratio as t_lsb.
- Fix: five nbias units feed a diode of 21 units, about 11 % more feedback current. The bench then gives 51.7 ps at tt, 53.0 ps at slow and 52.4 ps at fast. A first step to four units and a diode of 17 gave 50.8 ps at tt, too close to the limit for the extracted layout.
