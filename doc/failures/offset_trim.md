# Offset trim failures

## Trim of 256 cycles

- Seen: the detector bench's 33 runs took 91 of CI's 246 CPU-minutes, most of it the 256-cycle trim (design
  review, finding 29).
- Cause: a plain count needs many cycles to reach a small error.
- Fix: the trim skips six cycles while the integrator leaves its clamp and weighs the next 32 bits with the
  triangle 1 to 16 and 16 to 1 (sum 272). A weight counter and one accumulator build S, and
  o = ((241 S + 64) >> 7) − 256 as in model/trim.py. tests/test_model_logic.py feeds the RTL and the model the
  same random streams and compares o and every done and busy.

## Scaling on b's path

- Seen: OpenSTA on the stock flow's synthesised netlist at ss_100C_1v60 (ideal clocks) gave 0.02 ns of slack
  at trim.offset[9]. The path ran from b (12 ns after the edge) through the accumulator's adder and the
  scaling by 241 into offset.
- Cause: the first version scaled the sum of the last edge, which still depended on b.
- Fix: o is scaled from the registered sum on the edge after the window's last bit, so the trim takes 39
  edges from its start. model/sequencer.py's OffsetTrim follows it.

## Whole-logic stimulus no longer locked

- Seen: tests/test_model_top.py's stimulus never reached TRACK after the change. Its alternating bits did not
  lock.
- Cause: the stimulus fed random bits to the trim. Over the 32-bit window o then spreads by about 51/256 (one
  sigma) against 16/256 over 256 bits, and with |o| above 32 the error sum of alternating bits is outside the
  lock limit.
- Fix: the stimulus feeds alternating bits over the trim's window, so o is 0.
