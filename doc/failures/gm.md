# gm failures

## Range 11 gave 9.3 uA instead of 6.25 uA

- Seen: DC operating point of the cell at tt with r1 r0 = 11, source current 9.3 uA against 6.25 uA; ranges 00, 01 and 10 were right.
- Cause: the segment switches of the source diode were nfets of w=1. In range 11 the local gate pgate sits near 0.8 V, and with the body effect those switches have a threshold of 0.89 V, so the series pair of the 48-unit segment passed only 12.6 uA of its 15 uA and the diode came out short.
- Fix: the switches are w=4 and, in the series pair, w=10. Range 11 now gives 6.27 uA at tt, 6.41 uA at slow and 6.31 uA at fast.
