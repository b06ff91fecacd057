# dco failures

## Ring too slow for the top of the range

- Seen: the first sizing (starving devices 1:1 with the diode, inverters 4/2 um) gave band 0 at 755, 826
  and 893 MHz for codes 0, 1024 and 2047 in `python3 bench/dco.py --corner tt`, and band 15 at 247 MHz
  at code 0. The plan puts band 0 near 1.4 GHz at mid-code.
- Cause: about 150 uA of ring current against the node capacitance. The band switches in their off
  state add about a third to each node, because the plates float on the switch junctions. A run of band 0
  with the band capacitors removed gave 1.96 GHz against 1.45 GHz with them.
- Fix: starving devices at twice the diode and inverters of 6/3 um. Band 0 now runs at 1.29 to 1.58 GHz
  over the codes at tt.

## Too little fine range at the top band

- Seen: a sweep of every band at code 0 and full code, with the DAC replaced by a bench current source
  of its full scale (20 uA, 25 % of the base current), starving devices at 7 units and 4/2 um inverters,
  gave a least overlap of 6 % at tt and -24 % at slow, both between bands 0 and 1. This was a design
  sweep outside bench/.
- Cause: at the top band the inverters' own delay is a larger share of the period, so the frequency
  follows the current less. The fine range fell from 17 % at band 15 to 13 % at band 0 at tt, and to 11 %
  at slow, while the first band step is 14 % at tt and 16 % at slow, where the MIM is 11 % high and the
  gate capacitance low.
- Fix: the DAC's full scale raised to 40 % of the base current (500 nA unary cells) and the inverters
  widened. With that change the DCO bench gave 48 % at tt and 34 % at slow. The price is a DAC gain of
  95 kHz per LSB at 800 MHz at tt, against the plan's 78 kHz.

## Thin overlap at sf and 125 C

- Seen: the DCO bench on the kit's sf models at 1.71 V and 125 C (a header written for the run, with
  `--corner slow` for the supply) gave `overlap_pct = 27.3`, between bands 0 and 1. The first band step
  was 16 % against a fine range of 20.5 % at band 0. The other cross corners gave 35 % and more.
- Cause: with every plate floating, a ring node in band 0 carries only about 12 fF, so the first 2 fF unit
  is a large step, and it is largest where the nfet is slow and the pfet fast.
- Fix: one unit capacitor always on at each node, which turns the first step into the old second one.
  The same run now gives 40.7 %, and the least of tt, slow, fast and fs at 125 C is 44.8 % (slow).
