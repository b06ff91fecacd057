# Frequency counter failures

## fb side clocked in tracking

- Seen: the counter's fb side (edge count, snapshot, request synchroniser) took every fb edge after reset,
  while counts are made only during a band search.
- Cause: its reset came from rst_n alone.
- Fix: a reference-domain flop (`fb_run`) follows the search's busy line and drives the fb side's reset
  synchroniser, and the reference side drops its request to 0 with it, so each search starts with both sides
  cleared. The rest of the fb side takes fb through a kit clock gate whose enable is the synchronised reset,
  which keeps the gate's enable in the fb domain.

## Stock flow's synthesis stops at the snapshot's count

- Seen: `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk ... synth` stopped with
  `1_2_yosys.sdc, 43 counter.snapshot[*]*: 9 cells, not 12`.
- Cause: the counts are now 9 bits wide, and the flow's constraints check that the snapshot has 12 cells.
- Fix: flow/constraint.sdc counts 9 snapshot cells. Synthesis then runs through (542 flops and 6 clock
  gates).
