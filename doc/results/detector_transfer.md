# Detector transfer

Bit density against dt at the detector pins, from -60 to 60 ps in 2 ps steps
(61 points), written by bench/detector_transfer.py at the tt corner. Each point ran 32
reference cycles and left out the first 4, starting from the integrator state of the point before
it. The density is the corrected one (the bit count plus the integrator's change in LSB steps), and
detector_transfer.csv also has the raw count.

| Figure | Value |
|---|---|
| t_lsb of the fitted line | 47.02 ps |
| dt at density one half | 1.64 ps |
| largest deviation from the line, inside the range | -1.45 ps |
| widest dead zone | 2.0 ps |

Points with |2 density - 1| above 0.8 are outside the range and are left out of the line. A dead zone is a
run of steps inside the range over each of which the density moves by less than 25% of the line's step.
