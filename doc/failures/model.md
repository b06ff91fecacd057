# Model failures

## Linear loop and cycle loop disagreed on the delay

The first linear loop counted the DAC register but not the edge that samples b, while the cycle simulation
had both, so the Bode margin read 11° more than the step responses showed. Both now take the delay from one
parameter, loop_delay_cycles, the number of edges from the bit's decision to the DAC lines.

## PFD reading scaled by the new range

On the first cycle of a gear change the reported UP minus DN time was multiplied by the new range, so the
release looked 330 ns long. The plant now sums the PFD's time apart from the charge, which alone uses the
range of each part of the window.

## RTL driver left in an unknown state

The first bit-exact driver started rst_n low, which gives no falling edge, so the filter never reset and read
x for 193 cycles. The driver now pulses the reset after time zero.

## Sequence ahead of the logic

After the logic landed, the model's sequence ran ahead of it. The filter's preset, gains and offset are
registered at the logic top, and the sequencer reads lock, lost and the integral from before each edge,
while the model took them after the filter's own step. Its band search also left out the counter's
return through two two-flop crossings and the 27 cycles of the serial division, so the model locked about
50 cycles before the logic at tt. The sequencer now reads every input from before the edge, the top's
registers sit between it and the filter, and the band search takes the counter's edges from the fb count
of each cycle. An open-loop run of the whole logic top in Icarus against the model, with the same bits and
fb, now agrees on every output at every edge (tests/test_model_top.py).

## Count of zero

A count of zero gave a preset of −3071 in the model, where the RTL clamps any quotient above 4095 to 5119 on
the slow side. Both raise cal_fail, but the neighbour check compares distances from mid-code, so the model
now clamps as the RTL does.

## Cold start that never settles with noise

With the comparator's noise and the ring's jitter in the plant, the phase error leaves ±30 ps now and then
in tracking at every corner, so "the first cycle after which the error stays within 30 ps" moves with the
length of the run (cycle 1178 at tt, N = 18, in the logic bench). The cold start is now taken from the
noiseless model, from reset to the first edge after which the error stays within 30 ps for at least 200
cycles to the end of the run. The random part around the settled phase is the integrated jitter.

## Step against the transistors

The agreement row compares the settling run of the lock run, which has the extracted detector, the
transistor DAC and bias, the logic through d_cosim and the fitted oscillator, with the model's response to
the same 40 ps step. We compare the phase error at the first 12 reference edges (model/step.py).

- Seen: the first figures, 29.1 % at tt and 37.5 % at slow, came from settling runs at Kp 4.8 and Ki 0.23
  LSB against the model's 4.0 and 0.19.
- Cause: the d_cosim wrapper took the plan's gains (codes 77 and 59) as its default, while the RTL's
  registers reset to 64 and 49 and the model uses those. The wrapper runs the filter alone in the tracking
  gear (range 0, m = 1), so neither the sequencer's gears nor a gain register was involved. The wrapper has
  taken the registers' reset values since e902bda. In the model alone, with its typical parameters, gains
  of 4.8 and 0.23 against 4.0 and 0.19 read 23.5 % on the same step, most of those figures.
- Fix: the loop bench now refuses the comparison when the wrapper's Kp and Ki codes differ from the model's.

With the gains alike, the figure still missed, and three more differences were found.

- The loop bench had no parameters of its own. It now measures them as the model bench does (the DAC's
  operating points, the 16 bands and the detector's transfer line, through bench/model.py), beside the
  settling run, and takes the divider's delay from its presets. At tt this cost 145.5 and 170.3 s of CPU
  in two runs, against about 2700 s for the whole lock run. Two of these runs at most go at once, so the
  settling run keeps a slot of the bench's three.
- The model bench gave the detector's offset the wrong sign. The model adds offset_s to the phase error,
  and the detector reads zero at dt_half, so offset_s is −dt_half. The trim's count agrees with this
  (a count of −60 went with an untrimmed error of +12.2 ps). With the old sign the model settled at
  −3.9 ps and the transistors at +4.3 ps.
- The model started from the presets' frequency error at the preset code, +14.5 kHz at tt. That figure is
  interpolated from the fitted table, and the settling run's lock shows the oscillator at 800 MHz at code
  793.90 where the presets put it at 792.85, 90 kHz slow at the preset code. The model now takes the code
  at 800 MHz from the mean of the filter's integral over the locked cycles of the settling run, as a start
  condition beside the first phase error. The model also runs in the presets' band, not its own choice.

Attempts at tt, on the extracted detector with the schematics of the other blocks and ideal pins. The first
line of the table is the settling run of
`python3 bench/loop.py --corner tt --ideal-pins --runs settling --jobs 1 --logic-power stand-in --name agree-tt`
with SIGNOFF_NETLIST on a netlist of the drawn cells' extraction and the other schematics. The other lines
are the model worked out again from that run's own files, and the last is the bench again with the same
presets (`--presets`), which skips the presets' runs.

| Change | step_error_pct |
|---|---|
| parameters measured in the loop bench, offset sign corrected, presets' band, presets' frequency error (the bench run) | 22.81 % |
| as above with the model bench's old offset sign | 43.52 % |
| the model's own band (also band 5 here) | 22.80 % |
| frequency error from the settling run's lock (−89.6 kHz) | 18.31 % |
| the same in the bench, settling run again | 18.31 % |

The tt run gave held_cycles 78, lock_cycle 32, t_lsb 52.87 ps, offset −3.88 ps and a model gain of
99.41 kHz per LSB against 98.39 kHz for the fitted oscillator. Moving t_lsb from 51.3 to 54 ps does not move
the figure, because the bits do not change. The detector's gain measured in the model bench's shorter runs
is therefore not a cause.

At slow the bench itself ran once with every change
(`python3 bench/loop.py --corner slow --ideal-pins --runs settling --jobs 1 --logic-power stand-in --name agree-slow`),
and the other lines are worked out again from its files.

| Change at slow | step_error_pct |
|---|---|
| every change, frequency error from the lock (−63.1 kHz at code 1250, band 2), the bench run | 8.30 % |
| presets' frequency error (−36.4 kHz) | 12.31 % |
| the model bench's old offset sign | 22.43 % |

At slow the run gave held_cycles 78, lock_cycle 32, t_lsb 53.96 ps, offset −4.40 ps, a model gain of
85.51 kHz per LSB against 86.28 kHz, and 170.0 s of CPU for the model's parameters.

The model and the settling run now give the same bits and codes at each of the first 13 edges. What is
left is in the oscillator's phase. At the code changes in which the DAC's binary cells switch, the settling
run steps by −6.3, +3.9, −1.4 and −3.0 ps more than its code explains: a cell switched on slows the
oscillator and one switched off speeds it up, which looks like the switching charge of the DAC's cells on
itune. The model has no such term, and it ends the window about 7 ps from the settling run at tt. The
fast corner was not run.

With the ring started settled (doc/failures/behav.md) the tt figure rose again: `make lock` on a fresh clone
of b392caa read step_error_pct 29.95 % at tt, and CI on a clean clone of 1f0af92 read 30.67, 16.45 and
18.80 % at tt, slow and fast. The settled ring moved the preset and the fitted oscillator (fit_scale_ppm
4980 at tt), so the settling run's own frequency error, which the model starts from, changed. The row stays
pending at tt. The term that the model lacks, the oscillator's phase step when the DAC's binary cells switch,
is the next change to try.
