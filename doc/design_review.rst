Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and
the plan and worked concrete cases through it by hand and with short cycle models (cases 1 to 9). A second
reading of the plan brought four more cases (R1 to R4). The first transistor loop was then read as a design
review would read it, with short runs of the DCO bench outside the sign-off corners, and the plan changed
again (cases 10 to 20). The benches and the model found a few more faults while the loop was built (B1 to
B11, B12 and B13 on the low-noise tuning path, and B14 on the trimmed offset). Each row keeps the failing case, its severity, the fix, and the test or run that covers it now. A case
whose run does not exist yet says so, and the open ones stand in signoff/pending. The release candidate's
logic, flow and CI were then read again, and the lean logic answers cases 26 to 33.

Figures marked "design-time" come from runs made while designing, named in the row. CI's ``signoff run``
repeats every bench row at tt, slow and fast, and its report is the record.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ±0.4 V clamp on 50 fF integrators is 20 LSB. After saturation the bits lag the phase by about
       20 cycles, and the acquisition gear becomes a relay oscillator of about 440 ps peak to peak.
     - high
     - 250 fF integration capacitors, so the clamp is 5 LSB. Clamp leakage below 10 nA at 125 °C.
     - ``make recovery`` (detector level at tt, 1 ns of error for 10 cycles, then none): the bits leave
       saturation after 4 cycles (run before the feedback current was raised, not rerun). The model's
       acquisition cases (tests/test_model_sequence.py) start from ±1 ns, ±1 %, and ±1.5 ns with ±3 % at
       typical parameters, settle within 30 ps in 70 to 153 cycles and lock by cycle 194.
   * - 2
     - Cold-start pull-in budgeted as slew time alone. The divider release leaves up to 1.5 ns of phase
       offset, which saturates the detector, and settling takes 47 to 52 µs against 20 µs.
     - high
     - Four detector ranges (t_lsb of 50 ps to 1.6 ns at the same charge per LSB) stepped 32, 8, 2 after
       each release, with the gains scaled to hold the bandwidth.
     - Row ``cold_start`` on bench ``model``: the noiseless model's worst over N = 14, 16 and 18, eight
       release phases and seven residuals of the preset count. Design-time model bench runs gave 15.5, 16.0
       and 12.8 µs at tt, slow and fast. The logic bench's cold starts lock at cycle 674 to 677 at all nine
       corner and N cases.
   * - 3
     - DCO span and band overlap short of the 700 to 900 MHz range at the slow corner's top, with 20 to 30 %
       overlap.
     - high
     - Span 3.0 across 16 bands at mid-code, 20 % fine range, band table sized at all corners.
     - DCO bench rows ``range_low``, ``range_high``, ``band_overlap``. The compensated DCO gives 411 to
       1423 MHz at tt with 49.7 % least overlap, 39.5 % at slow and 58.3 % at fast (design-time
       ``bench/dco.py``).
   * - 4
     - A div2 that miscounts at the DCO's top band at the fast corner makes band search choose a wrong band.
     - medium
     - div2 and div789 count right up to the DCO's top band at each corner.
     - ``bench/divider.py`` counts right at 2000, 1500 and 2400 MHz at tt, slow and fast. The rows
       ``divider_top_tt`` and ``divider_top_fast`` follow the compensated DCO's top band (1440 and 1930 MHz);
       ``divider_top_slow`` keeps its earlier bar of 1250 MHz.
   * - 5
     - A 100-cycle lock run leaves at most 36 held cycles against the row's 64.
     - high
     - 32-cycle lock window, 140-cycle run, a slice timed first, and the two-run form past 30 minutes a
       corner.
     - Bench ``loop`` in the two-run form, rows ``lock_tt``, ``lock`` and ``lock_by_60``. Design-time
       settling runs at tt and slow lock from cycle 32 and hold 108 cycles.
   * - 6
     - Truncating the integral leaves a 78 kHz drift and about twice the planned deterministic jitter.
     - medium
     - First-order error feedback of the truncated fraction into the next code.
     - ``make rtl`` checks the error feedback against the model's filter bit for bit. ``make tie-sweep``
       runs the model over offsets of −8 to +8 ps at K_dco ±20 % and t_lsb 47 to 55 ps: worst TIE 19.8 ps.
   * - 7
     - A gm cell that splits one source between both integrator nodes during the PFD reset overlap joins
       them through triode switches, giving a ±4 to ±7 ps dead zone that the trim cannot see.
     - medium
     - Separate gm_up and gm_dn cells, each touching each integrator node through one switch only.
     - ``make transfer`` (bit density against Δt, −60 to +60 ps in 2 ps steps, tt, 32 cycles a point), run
       before the feedback current was raised 11 %: t_lsb 47.0 ps, largest deviation from the line 1.45 ps
       (doc/results/detector_transfer.md). Not rerun at the present sizing.
   * - 8
     - Bias noise missing from the jitter budget: direct FM of about −80 dBc/Hz at 1 MHz.
     - high
     - RC low-pass below 20 kHz on the DCO and DAC lines, shorted during the bias wait; a bias noise term
       in the model.
     - ``bench/bias.py`` prints the filter corners (9.2 to 15.2 kHz). Bench ``model`` runs ``.noise`` of the
       bias, the DAC and the DCO's mirror and turns each into FM through the ring's measured gain: the bias
       lines give 1.0 to 1.5 ps and the DAC 0.7 to 0.8 ps. The planted fault ``dco_filter_bypass_on`` raises
       the bias term to 40 to 44 ps, and moves the bias bench's DCO line corner to 16 to 72 MHz. The DCO's own mirror gives 33 to 34 ps, so ``jitter_rms`` is open.
   * - 9
     - No way back from an N change or a drift past the fine range, and n_sel entering the div2 domain
       unsynchronised.
     - high
     - A write to n_sel, or a loss of lock with the integral near either end of the DAC, restarts the
       sequencer from band search; n_sel reaches the divider only inside its reset.
     - ``make rtl``: n_sel write in lock (relock at N = 18), drift past the top of the DAC, a step past the
       bottom, reference out of range on both sides, and a monitor on n_sel at every release.
       tests/test_model_top.py runs the logic top against the model's sequencer edge for edge.

A second reading of the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A die that warms about 7 K after calibration drives the DAC to its end, lock is lost and the ADC
       clock steps through other bands while it relocks. Every row is measured at a fixed temperature.
     - high
     - Temperature-compensated DCO and DAC lines (case 10), the drift budget of case 11, and relock_req
       instead of a band hop (case 12).
     - Rows ``dco_drift_budget`` on bench ``dco`` and ``ramp_lock_held``, ``ramp_band_hops`` on bench
       ``model``. Design-time model runs hold lock through the ramp at tt and slow and lose it at fast
       (pending).
   * - R2
     - cal_fail raised on a band step of error misses the DAC's reach at both ends.
     - medium
     - cal_fail when the DAC preset from the 128-cycle count falls outside codes 256 to 1792.
     - ``make rtl``: targets at codes 100 and 1950 of the end bands raise cal_fail with no lock; 420 and
       1630 lock without it. The planted fault ``logic_stale_preset_check`` is caught.
   * - R3
     - The PFD enters the divider release with UP already set, so an early first feedback edge reads as a
       cycle late and saturates the loop.
     - high
     - The PFD's hold keeps both flip-flops reset while the divider is held, and the logic keeps cal and hold
       set until the release edge.
     - Row ``pfd_hold_release``. ``make rtl`` checks every release. The model's cold start with UP set at
       the release reads a cycle late and settles 63 cycles later than with hold
       (tests/test_model_sequence.py).
   * - R4
     - The clock driver shares vddd with the logic, whose current pulse at each reference edge moves the
       output edges by about 20 ps, and the lock run cannot show it.
     - high
     - Dividers and clock driver on vddc, DCO and DAC on vddo, logic on vddd; the lock decks draw the
       logic's current pulse from vddd through the package.
     - The decks hold the package and the pulse, but CI's slices run on ideal pins for CPU, so the spur is
       not judged with them yet (``logic_supply_spur``).

The first loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The ring's current rises with temperature (580, 744, 927 MHz at −40, 27, 125 °C, tt, band 7, code
       1024), and the sign-off corners hide it. Band 0 reaches 782 MHz at ss, 1.71 V, −40 °C, and band 15
       gives 864 MHz at ff, 1.71 V, 125 °C.
     - high
     - DCO and DAC lines from a threshold reference (gate voltage over res_high_po) with a small share of the
       beta multiplier's current; band unit capacitors of 2.3 fF.
     - Bench ``reach``, rows ``dco_reach_900``, ``dco_reach_700``, ``dco_reach_800`` at −40 and 125 °C at
       every corner. Design-time least margins 12.0 % (900 MHz, slow, −40 °C), 5.3 % (700 MHz, fast), 2.7 %
       (800 MHz, slow). The swapped resistor corners meet every reach figure (``make crossings-dco``).
   * - 11
     - After calibration the fine range absorbs only 27 to 40 K of drift.
     - high
     - D + S/2 + 1.8 % ≤ F/2 at every corner through the compensated ring; relock_req flags a recalibration.
     - Row ``dco_drift_budget``: +3.5, +0.2 and +1.5 % at tt, slow and fast (design-time). Missed at ff,
       1.89 V with high resistors (−4.1 and −5.5 %, doc/results/crossings.md). The model's ramp loses lock at
       fast (``ramp_lock_held``, pending).
   * - 12
     - An in-lock band hop needs the band step to within 1 LSB, which the counts cannot give.
     - high
     - No silent hop. relock_req rises with the integral within 1/8 of either end and stays until the next
       sequence.
     - ``make rtl``: slow drift to each end raises relock_req at codes 1792 and 250 with lock held. Row
       ``ramp_band_hops`` on bench ``model``.
   * - 13
     - cal_fail at 256 and 1792 with a ±66-code preset count: a reachable target can fail and an unreachable
       one can pass.
     - high
     - Sizing window 400 to 1650 with fail thresholds 256 and 1792, and a neighbour count when the preset
       falls outside the window.
     - ``make rtl`` cases on both sides of each threshold (see R2); planted fault
       ``logic_stale_preset_check``.
   * - 14
     - held_cycles read the lock flag only at the run's end (lock at cycle 76 of 140 read as 81 held).
     - high
     - A held cycle has lock asserted in that very cycle; a closer preset from a settled ring.
     - tests/test_measure.py (a flag rising late at cycle 76 gives 64). Row ``lock_by_60``.
   * - 15
     - TIE against a fitted line and a spur that accepts frequency error; the slice started before the
       ring settled.
     - high
     - TIE and spur against the ideal period over every cycle from lock on; slices started from the
       settling run's state and a 200 ns DCO run.
     - tests/test_measure.py (a clean clock 0.5 % off reads a large TIE and fails the spur). The slices
       drifted out of lock because the DCO run that sets their preset ran at reltol 1e-3 and trtol 7, the
       slices at 1e-4 and 1; with both runs alike, a design-time tt run drifted 31 ps in ten cycles (TIE
       33.7 ps, spur −55.8 dBc). CI on a clean clone of 2a61534 meets ``ref_spur`` (−59.0, −43.0 and
       −57.6 dBc) and misses ``tie_pp`` at tt and slow (37.2 and 96.4 ps; 25.8 ps at fast), pending.
   * - 16
     - The count of N and the sign of the correction were judged by no row.
     - medium
     - Rows at every corner.
     - Rows ``slice_count_low``, ``slice_count_high``, ``correction_sign`` (design-time tt: 16 in every
       cycle, sign +1).
   * - 17
     - The ring shared vdda, and ideal supplies hid the supply steps of every reference edge.
     - high
     - DCO and DAC on vddo/vsso; every pair through 1 nH and 0.5 Ω into MIM decoupling (101 pF on vdda, vddo
       and vddc, 202 pF on vddd).
     - The DCO run and the slices take the package by default. A slice on the package at 200 steps a cycle
       costs over an hour of CPU, so CI runs them on ideal pins and the row stays pending.
   * - 18
     - The DCO bench read a ring that was still settling (about 11 LSB).
     - medium
     - The 800 MHz band is read again at the end of a 60 ns run, and the bench prints the offset and the tail.
     - ``settle_offset_lsb`` 6.9, 10.1, 1.6 and ``settle_tail_lsb`` 2.5, 6.2, 0.3 at tt, slow and fast
       (design-time). The ring creeps by about 0.5 MHz a decade of time and has no settled state within
       800 ns (doc/failures/dco.md).
   * - 19
     - The detector bench's trim was not the logic's: 112 cycles plus an analog correction, with fb
       synchronous to the reference.
     - medium
     - The bench trims as the logic does: cal set, fb 0.5 % slower than the reference through the divider's
       output stage, the sum of 2b − 1 over 256 cycles.
     - Rows ``static_error`` and ``static_error_untrimmed`` (10 samples at every corner). A free-running fb
       moves the trim through the cal mux (``pfd_cal_mux``, pending).
   * - 20
     - Over the last 64 cycles of the settling runs the phase spans 14 to 33 ps peak to peak in a 17-cycle
       pattern while the code steps by ±5 LSB.
     - high
     - The cause was a second register between the bit and the DAC, with gains sized for 78 kHz per LSB at a
       measured 94: 38° of phase margin in tracking. The filter's code now leaves at the sampling edge and the
       gains are 4.0 and 0.19 LSB in tracking.
     - ``make tie-sweep``: worst model TIE 31.1 ps before, 19.8 ps after, at K_dco ±20 % and t_lsb 47 to
       55 ps. Phase margin 53.8° at 1.54 MHz in tracking and 43.5° at 2.26 MHz in acquisition.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - t_lsb was 46.7, 48.7 and 47.9 ps at tt, slow and fast, so the bit density was linear over less than
       ±50 ps.
     - medium
     - Feedback current raised 11 % (five nbias units into a diode of 21 in fbdac).
     - Row ``detector_t_lsb`` (50 to 55 ps): 51.7, 53.0 and 52.4 ps (design-time).
   * - B2
     - The loop filter missed timing by 20 ns at ss_100C_1v60, with b arriving 12 ns after the edge.
     - high
     - Registered products, rounding before the range shift, and a gate-level select on b.
     - A Yosys and OpenSTA run of the filter with dac_decode gives +0.1 ns. The whole logic, unsized, is
       still −3.4 ns at that corner; the flow is not built yet (``slack_slow``).
   * - B3
     - A range change in the middle of a run of equal bits kicked the code by m·Kp.
     - medium
     - Gear changes wait for a bit change, at most 16 cycles.
     - ``make rtl``; the model's sequencer follows the same rule (tests/test_model_sequence.py).
   * - B4
     - At tt, N = 18, a relay limit cycle of ±110 ps in acquisition delayed lock to cycle 1252 in one seed of 14.
     - medium
     - A run of 16 equal bits in acquisition returns to the m = 2 gear, and restarts from band search with
       the integral at an end of the DAC.
     - ``make rtl`` and tests/test_model_top.py.
   * - B5
     - The DAC was not monotonic at ff, 1.89 V, 125 °C with low resistors (a step of −0.375 LSB).
     - medium
     - The binary cells' diode went from 35 to 36 units.
     - Row ``dac_monotonic`` at every corner; the crossings give a least step of 0.19 LSB.
   * - B6
     - The DCO's tuning mirror dominates the integrated jitter through its flicker: 33 to 34 ps of the
       36 to 37 ps that the model bench estimates.
     - high
     - Larger mirror devices. Three sizings were tried (doc/failures/dco.md); the best gave 21.9 ps at tt
       but missed band overlap and the drift budget, so the mirror keeps its sizes. A longer DCO diode in
       the bias block and a re-tuned compensation come next.
     - Row ``jitter_rms`` (pending).
   * - B7
     - The DCO and DAC line filters return to vssa while the ring's mirror sits on vsso.
     - medium
     - Reference the lines to vsso; not done yet.
     - ``bias_line_return`` (pending).
   * - B8
     - With cal set and fb running free, fb's switching at the unselected cal-mux input moves the trim by
       about 5 ps in one tt mismatch sample.
     - medium
     - Not mended yet.
     - ``pfd_cal_mux`` (pending).
   * - B9
     - CI on a clean clone ran past its 120 minutes: the lock run took about 126 CPU-minutes a corner and
       90 minutes of wall time, and the detector bench about 10 CPU-minutes in each of 33 runs.
     - high
     - ngspice sets trtol to 1 in any deck with an XSPICE device, so the lock decks set it back to 7. The
       settling run bypasses still devices and takes a 400 ps step against the run at 200 ps, over 110
       cycles. The benches use the KLU solver and shorter windows where their figures allow.
     - The failure notes of the lock run, detector, DCO, model bench, divider and PFD give each change with
       its figures before and after. CI on a clean clone of 2a61534 took 105 minutes and 654 CPU-minutes,
       over the project's 60 and 200 (``ci_cpu``, pending).
   * - B10
     - At the crossings the detector's t_lsb spans 50.35 to 56.04 ps (ss at 1.71 V and -40 °C against ss
       with low resistors and capacitors), wider than the 50 to 55 ps window, and reads 55.21 and 56.04 ps
       at ff_hot_low and ss_low_rc.
     - medium
     - The feedback charge must track the transconductor's current over the resistor and capacitor corners;
       not done yet.
     - ``make crossings`` (doc/results/crossings.md); ``corner_crossings`` (pending).
   * - B11
     - CI of a70d8d6 ran past its 120 minutes again. signoff starts runs in the order of the locked rows, so
       the lock runs' chains (about 50 minutes each) waited 36 minutes behind the detector's 33 runs and then
       shared the cores with them.
     - high
     - Every run starts at once. The lock runs keep their cores, the block benches run at nice 5 and the
       detector's runs at nice 15, one a core from a pool of slots. The detector's trim run takes device
       bypass, which moved 3 of the 33 counts by one step (doc/failures/detector.md).
     - CI on a clean clone of 13a1ee6: SIGNOFF OPEN in 84 minutes and 587 CPU-minutes, still over the
       project's 60 and 200 (``ci_cpu``, pending).

The drawn detector
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On the extracted leaf cells t_lsb reads 56.85, 56.88 and 57.27 ps at tt, slow and fast against 50.65,
       54.07 and 52.94 ps on the schematic. The drawn wiring is heavier than the estimates: the
       transconductor's ptail and ntail carry 43 and 25 fF against 2 fF, its gate lines 109 and 81 fF against
       5 fF, and the comparator's latch nodes 8.3 and 7.7 fF against 1 fF.
     - high
     - The feedback source's local diode grew from 21 to 23 units, and its feed units are 1.5 % wider than
       the bias unit, so the feedback charge fell by about 7 %. The in-cell wire estimates left the
       schematics, because every bench now simulates the extraction.
     - Row ``t_lsb_extracted`` of signoff/detector.toml, in CI. Design-time
       ``signoff sim signoff/detector.toml detector --corner tt,slow,fast``: 51.84, 52.94 and 52.68 ps; CI on a clean clone of d1c07c2: 51.61, 52.21 and 52.61 ps.
   * - L2
     - Magic extracts every unit of a mirror as a transistor of its own, so the detector holds 653
       transistors against 180 on the schematic, and the detector bench without its trim took 373 CPU-s
       at tt against about 110.
     - high
     - layout/merge.py merges each group of parallel units into one device with m and mult equal to its
       count (mult keeps the kit's mismatch scaling) and drops the shorted dummies. signoff matches the
       merged netlist against the schematic (``extracted`` in signoff/detector.toml), and ligclk.toml
       simulates the same files.
     - tests/test_layout_merge.py. The same bench at tt took 129 CPU-s on the merged netlist, with t_lsb
       51.59 against 51.78 ps.
   * - L3
     - The comparator's noise run biases the input pair's own subcircuit (comp_pair), which the flat
       extraction no longer holds, so the comparator and model benches stopped with an unknown subcircuit.
     - medium
     - The noise run takes comp_pair from the schematic. The drawn pair has the same devices, and the
       capacitance-only extraction adds no noise source. The integration window still comes from the
       extracted comparator's transient.
     - tests/test_comp.py (InputPair); the comparator and model benches in CI.
   * - L4
     - signoff includes each drawn cell's netlist by an .include line, and the lock run reads the
       netlist's subcircuits to find the detector's inner nets for its slices, so the benches no longer
       found the leaf cells.
     - medium
     - bench/spice.py writes the cells whole into each run folder, with the included files in place.
     - tests/test_spice_netlist.py; every bench in CI.
   * - L5
     - On the first comparator layout the extraction decided +1 mV and -1 mV the same way, an offset of
       -1.83 mV at tt. The side and latch nodes coupled unequally to the tail, the clock and each other
       (5 to 13 mV of offset for each fF of difference).
     - medium
     - The comparator is drawn as its own mirror image, with the latch and side nodes twisted so that each
       net of a pair has the other's neighbours. The offset is +0.09 mV at tt on the extraction.
     - doc/layout/comp.md (offset deck and figures); rows ``comp_decision`` and ``comp_decision_cold``.
   * - L6
     - On the extraction the comparator decided 1 mV in 787 ps at tt and 1103 ps at slow (limit 1000 ps),
       against 345 ps on the schematic. The input pair, with little overdrive at vdd/2, could not pull the
       side and latch nodes (7 and 9 fF of wiring) down quickly, least of all at -40 °C.
     - high
     - The input pair and tail are 8 µm low-Vt nfets, and the latch nfets are low-Vt at 2 µm, with a
       stronger clock inverter. ``signoff sim signoff/ligclk.toml comp``: 363, 499 and 267 ps at tt, slow
       and fast, and 614 ps at ss, 1.71 V, -40 °C.
     - Rows ``comp_decision`` and ``comp_decision_cold`` in CI. The mismatch of the low-Vt pair is not
       run on the comparator alone; the detector's trim takes it out, and the static error rows hold it.
   * - L7
     - The retiming flop's extracted clock lines (ck 11.9 fF, ckb 10.9 fF) slowed b to 2.92 ns after the
       strobing edge at slow (margin 7.08 ns against 8), and at ss, 1.71 V, -40 °C the strobe came before
       the slower comparator's decision, so b did not move.
     - high
     - A shorter strobe delay (one long-channel inverter with a narrow pfet, then a short one) and wider
       clock inverters, transmission gates and set-reset gates. Margins of 8.65, 8.19 and 8.98 ns at tt,
       slow and fast and 8.15 ns at ss, -40 °C; the master still takes a decision up to about 785 ps at
       ss, -40 °C, 170 ps after the comparator's.
     - Rows ``retime_margin`` and ``retime_margin_cold`` in CI; doc/layout/retime.md.
   * - L8
     - On the extracted detector the static error after the trim, mean ± 3σ of ten samples, reads -31.0 and
       +28.0 ps at slow against ±25 ps (CI on a clean clone of d1c07c2). In some samples the trim makes the
       error larger: slow sample 10 has 2.1 ps before the trim, counts -108 and is left at -21.5 ps.
     - high
     - Not mended yet. The likely cause is that each cal mux passes ref through its other NAND leg in
       calibration, so the mismatch between the legs enters the trim; not yet isolated by a run.
     - Row ``static_error`` (pending), and ``pfd_cal_mux`` (pending).

The release candidate
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cal muxes' NAND legs (L8): slow sample 10 counted -108 with the legs as drawn and 0 with the
       legs swapped in its extracted netlist, each device keeping its mismatch, so the 24 ps between the
       legs entered the trim. Holding fb still in calibration left the count at -108.
     - high
     - Each mux is a pass gate from each input into two shared buffer inverters, so calibration and
       operation time the same devices except the fb mux's two pass gates, each driven from an inverter
       chain of one size. The PFD's gain near zero rose with the pass gates, so the feedback source's feed
       units are 4 % shorter to hold t_lsb in its window.
     - Rows ``static_error``, ``detector_t_lsb`` and ``t_lsb_extracted``; doc/failures/detector.md and
       doc/failures/pfd.md.
   * - C2
     - The DCO and DAC line filters returned to vssa while the ring's mirror sits on vsso: 10 mV between the
       pairs moved the ring's tuning current by 8.8 % at tt.
     - high
     - The line diodes, the filter capacitors and the bypass switches return to vsso, the switches and
       diodes in a p-well on it. The step now moves the current by 0.026 %.
     - Row ``line_return`` (bench/line_return.py): -0.026, -0.028 and -0.025 % at tt, slow and fast in
       CI on a clean clone of 1f0af92; doc/failures/bias.md.
   * - C3
     - The model and the transistors disagreed on the 40 ps step by 29 % and 37 % at tt and slow: the
       transistor runs had taken the plan's gains (Kp 4.8) where the registers reset to 4.0, the model
       bench gave the detector's offset the wrong sign, and the model started from the presets' frequency
       estimate rather than the settling run's.
     - medium
     - The loop bench measures the model's parameters of its corner in the same run, checks that both
       take the same gain codes, and starts the model from the frequency error that the settling run shows
       in lock. Design-time runs of the settling part: 18.3 % at tt and 8.3 % at slow.
     - Row ``agreement`` (pending): CI on a clean clone of 1f0af92, with the ring started settled (C4),
       read 30.67, 16.45 and 18.80 % at tt, slow and fast; doc/failures/model.md.
   * - C4
     - The slices' TIE of 42 and 100 ps at tt and slow came from the ring, not the loop: the ring's
       operating point starts the off band plates of n2 near 0 V where their twins sit at 0.76 V, and the
       off switches' junctions pump them up for microseconds, so the ring crept by hundreds of ppm.
     - high
     - The lock run's ring runs three times: from the operating point, with n2's plates levelled onto
       their twins, and at the code moved onto 800 MHz, whose end state starts the slices. A design-time
       first slice at slow read 7.1 ps.
     - Row ``tie_pp``: CI on a clean clone of 1f0af92 read 24.52, 12.30 and 26.85 ps at tt, slow and
       fast; doc/failures/behav.md.
   * - C5
     - The register block read the loop filter's next-edge code, which settles late in the cycle, so
       reg_rdata missed setup by 2.84 ns at slow in the flow.
     - medium
     - The registers read the code held on the DAC lines.
     - Rows ``slack_slow`` and ``slack_fast``: 0.323 and 0.147 ns in CI on a clean clone of 1f0af92;
       doc/failures/flow.md.
   * - C6
     - The planted bypass of the DCO line's filter could catch nothing while ``jitter_rms`` failed
       without it.
     - low
     - A project row holds the bias block's share of the jitter to 3 ps, which leaves 14.7 ps of the 15 ps
       to the other sources; under the fault it reads about 41 ps. The fault is aimed at the bias bench's
       row ``bias_filter_dco``, because the model bench that ``jitter_bias`` needs took about 5 CPU-minutes
       over the three corners. The bias bench sweeps the filter to 10 GHz, so that it finds the corner
       wherever the line has one, since signoff counts a bench that stops as no catch.
     - Rows ``jitter_bias`` and ``bias_filter_dco``, and the fault ``dco_filter_bypass_on``
       (tests/faults/circuit_bias_filter_bypass.patch). On a faulted copy, design-time
       ``signoff sim signoff/ligclk.toml bias`` read the DCO line's corner at 31 633, 16 497 and 71 614 kHz
       at tt, slow and fast against 11.8 kHz at tt unfaulted, in about 4 CPU-s against about 300 for the
       model bench over three corners.

The lean logic
--------------

Edges in these rows are counted from the logic bench's first edge after rst_n rises, so the 62nd or 63rd
edge of the review's case is edge 65 here, and the bias wait ends on edge 66. Figures marked "design-time"
name the command that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The logic had 596 flops and no clock gate, and every flop took each reference edge, so the routed
       logic drew 3.53 mW against 1.5 mW. Band search divided over 27 bits where 13 suffice, the counts
       were 12 bits where 9 suffice, and lock_detect slid a 32-bit window.
     - medium
     - Six kit clock gates (sky130_fd_sc_hd__dlclkp_1 in rtl/clock_gate.sv) hold the groups that are idle
       in tracking: the register contents except on a write, band search and the counter's reference side
       outside a search, the trim outside trimming, the filter's control registers in tracking without a
       write, and the filter's product registers except on the edge after kp, ki or the offset changes.
       The counter's fb side is held in reset outside a search, and its clock passes a gate enabled by its
       own synchronised reset. The sequencer's timer counts only in the states that read it. Band search
       divides in 13 steps, counts are 9 bits, and lock_detect judges lock on block counts of ones and
       runs. This leaves 542 flops, and ``make logic-power`` reads 0.5915 mW and 37 949 µm² against
       1.6085 mW and 41 267 µm² (design-time, synthesised netlist with no clock tree).
     - Row ``logic_power`` (flow.logic_power_mw of bench ``flow``, at most 1.5 mW at tt) and
       ``logic_power_record``. Design-time run L2 of the flow (``bash flow/run.sh --record``): 1.2285 mW
       (clock tree 0.357, sequential 0.390, combinational 0.481 mW) and 51 904.8 µm² of cells, the record
       in flow/routed.txt (doc/flow.md), read again as 1.2285 mW in CI on a clean clone of e4c3a96.
       tests/test_model_logic.py compares lock_detect with the model on
       random streams. doc/failures/ligclk_logic.md, band_search.md, freq_count.md and lock_detect.md.
   * - 27
     - A write to n_sel on edge 65 was lost with the register already reading the new N, and a manual
       start during the bias wait cut the wait short. Against the earlier RTL the new cases gave 9
       failures: the write on edge 65 ended at 903.8 MHz without lock, and manual starts on edges 58 to 64
       left the bias wait early.
     - high
     - A write or manual start that comes during the bias wait is held and acted on when the wait ends.
       The wait always ends on edge 66.
     - Row ``logic_bench``: a write to n_sel and a manual start on every edge from 58 to 66, each checking
       that the wait is not left before edge 66 and that the divider counts the written N from its first
       release on. The fault ``logic_held_write_dropped`` (tests/faults/logic_held_write_dropped.patch)
       fails the bench with 1 failure, "n_sel on edge 64: divider at n_sel [1, 2] from its first release".
   * - 28
     - cal_fail was decoded from the state code, and the step from ACQUIRE (0111) to TRACK (1000) can pass
       through FAIL (1001). band was a mux of the registers' band and the search's, and lock was a gate
       after the detector's flag. All three drive pins or the DCO.
     - medium
     - band, cal_fail, lock and relock_req come straight from flops. band_search owns the band register
       and loads the registers' band on a manual start, and lock_detect clears its flag on the edge that
       drops its enable.
     - Row ``logic_registered_outputs`` (rtl.unregistered_outputs, 0 bits): bench/rtl/netlist.py reads the
       logic synthesised by Yosys onto the kit's cells and counts the output bits not driven by a flop's
       Q. It read 6 bits on the earlier RTL (band 4, cal_fail 1, lock 1) and 0 now. tests/test_rtl_netlist.py
       with the cases in tests/cases/rtl/.
   * - 29
     - The detector bench's 33 runs took 91 of CI's 246 CPU-minutes, most of it the 256-cycle trim. A
       32-cycle plain count errs by up to 2 t_lsb/32 (3.4 ps), and a triangle-weighted window by 0.65 to
       1.8 ps.
     - medium
     - The trim skips six settling cycles and weighs the next 32 bits with a triangle window (weights 1 to
       16 and 16 to 1, sum 272) by a weight counter and one accumulator in rtl/offset_trim.sv, with
       o = ((241 S + 64) >> 7) - 256 in 1/256 units scaled on the edge after the window. The trim takes 39
       edges from its start instead of 257. model/trim.py holds the arithmetic for the model and the
       detector bench.
     - Row ``static_error`` at every corner with ten samples. Design-time ``signoff sim
       signoff/ligclk.toml detector --corner C --samples 10 -j 3`` at tt, slow and fast: -0.33/+9.56,
       +0.85/+9.35 and -1.42/+8.42 ps, in 27.7 CPU-minutes for the 33 runs. Against a 256-cycle count of
       the same bits at tt the window differs by at most 0.83 ps, 0.40 ps rms (doc/failures/offset_trim.md).
       tests/test_model_logic.py compares the RTL's trim with the model's on random streams. The
       settling run now starts from another integrator state, and tie_pp at tt read 34.28 ps (pending).
       CI on a clean clone of e4c3a96 read the same static error figures, with 33.8 CPU-minutes for the 33
       runs on two cores.
   * - 30
     - The pending list gave CI as 97 minutes and 675 CPU-minutes, measured beside other runs, where a
       clean run took 35 minutes and 246 CPU-minutes. Either is too much for a two-core machine within
       CI's 120 minutes.
     - medium
     - The 32-cycle trim (29) and the lean logic's flow (31) cut the two largest parts. The detector's
       slots count the cores of the process's affinity (bench/spice.py), so taskset gives two slots, and
       the long benches' time-outs allow for two cores (model, dco and divider 80 minutes, reach and comp
       60). Design-time parts, one bench at a time: the lock run 26 CPU-minutes at tt, the detector bench
       27.7, the block benches 17.4 over three corners, the flow 18.8 and ``make test`` 1.3.
     - The whole CI run (.ci/run) under ``taskset -c 0,1`` on a clean clone of e4c3a96: 107 minutes and
       212.7 CPU-minutes on two cores, exit 0. The lock runs took 121.5 CPU-minutes there (41 at tt against
       24 alone on eight cores). The tt lock run alone under ``taskset -c 2,3`` took 41.3 CPU-minutes, and
       37.4 with two ngspice runs at once, so two busy cores run it slower in CPU time. ``ci_cpu`` stays in
       signoff/pending with those figures (README, Results).
   * - 31
     - Detailed routing took most of the flow's time, with 4135 violations after its first pass on about
       6000 small cells at 43 % utilisation.
     - medium
     - Cell padding of 2 and 1 sites in global and detailed placement, a density addon of 0.2, a clock
       tree of clkbuf_4, met1 and met2 offered 60 % and 40 % of their capacity in global routing and the
       layers above 20 % less (flow/fastroute.tcl), antenna repair after global routing with a 30 % margin
       (flow/post_grt.tcl), and the smaller logic. The stock repair after detailed routing stays, since
       without it two antenna nets were left.
     - flow.runtime_min and flow.cpu_min, printed by bench ``flow``. Design-time run L2
       (``bash flow/run.sh --record``): 10.31 minutes and 17.93 CPU-minutes, 1,785 violations after the
       first iteration; the same settings in ``signoff sim`` took 10.75 minutes and 18.8 CPU-minutes. The
       earlier logic with the earlier settings took 16.6 minutes and 30.7 CPU-minutes on the same machine
       (doc/flow.md). In CI on two cores, shared with every other run, the flow took 53.6 minutes and
       23.2 CPU-minutes.
   * - 32
     - flow.violations counted routing DRC and antennas only, not max slew, max capacitance or
       unconstrained endpoints.
     - low
     - flow/report.py adds the max slew and max capacitance violations and the unconstrained endpoints
       from OpenSTA at both Liberty corners to the routing DRC and antenna counts.
     - Row ``route_violations`` (flow.violations of bench ``flow``), with each kind printed. tests/test_flow.py
       (ViolationsTest, LimitsTest). Run L2 and CI on a clean clone of e4c3a96: 0 of each kind.
   * - 33
     - The planted logic fault only showed that the calibration-failure cases watch cal_fail. Register
       read-back past STATUS[2:0] and the bias wait were untested.
     - medium
     - The bench reads back registers 0, 1 and 3 to 14 after writes, after a manual start and after a
       search, adds the bias-wait cases of 27, and has a second planted fault. STATUS[7:3] (tracking and
       the state code) is still not checked by the bench.
     - Row ``logic_bench``: 0 failures and 0 unknown outputs in 356 461 checks (design-time
       ``bench/rtl/run.py --figures``), and 0 and 0 in CI on a clean clone of e4c3a96, where both faults
       were caught. The faults ``logic_stale_preset_check`` (7 failures) and
       ``logic_held_write_dropped`` (1 failure).

The low-noise tuning path
-------------------------

Design-time figures name the command that gave them, run on the merged netlists unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - model/noise.py wrote the DAC's truncation term under the name "dac", over the FM group that the model
       bench measures from the DAC's lines, so the estimate left out 10 to 16 ps. The bench also read no
       resistor's noise, since ngspice names it ``onoise_`` rather than ``onoise.``, which in places left
       out a third of a block's density.
     - high
     - The model's own terms are ``quantisation`` and ``dac_truncation``, and a measured source under
       either name or a name given twice stops the bench. Every device's noise is read, and the devices
       of a block must add up to ngspice's total within 0.1 %.
     - tests/test_model_noise.py (EverySource, SavedParameters) and tests/test_model_bench.py (FmNoise,
       DeviceNoise); doc/failures/model_bench.md. With these fixes on the first tuning path the model bench
       read 38.56, 39.60 and 40.24 ps at tt, slow and fast (design-time ``signoff sim
       signoff/ligclk.toml model --corner tt,slow,fast -j 1`` at c75eb67), where the review estimated
       38.4, 39.5 and 40.0 ps.
   * - 22
     - The jitter was flicker of the tuning path: the nfet diode, the base source, the n-side starving
       devices and the DAC's unfiltered reference chain.
     - high
     - res_high_po under the base source and the bias block's DCO diode (0.31 V), the nfet diode (0.25 V)
       and the n-side starving devices (0.12 V at tt, 0.15 V at ss and -40 °C); the DCO scaled by 2.5 in
       current and width, the ring's inverters by 3; the DAC's unary line low-passed near 11 kHz; and
       the line mixes set again for the degenerated mirror's drift. The kit's res_high_po has no flicker
       model, so the resistors add thermal noise only in these estimates.
     - Rows ``jitter_rms`` and ``jitter_bias``, with the jitter of every device group printed by the model
       bench (tests/test_model_bench.py, Groups and JitterFigures). Design-time ``signoff sim
       signoff/ligclk.toml model``: 12.04, 13.07 and 11.70 ps at tt, slow and fast, and the same in CI on a
       clean clone of 1ae78a3. doc/failures/dco.md, sections Degenerated and scaled tuning path and Jitter of
       the new tuning path.
   * - 36
     - The committed phase-noise plot showed typical parameters and 10.5 ps while the model bench measured
       38 to 40 ps.
     - medium
     - The model bench writes the parameters it measured to params.json in its run folder, and
       ``make phase-noise-plot`` draws the plot from the worst corner's record, kept beside the plot with
       the run that made it.
     - tests/test_phase_noise_plot.py (the worst run picked in both orders, the run named, the committed
       record loaded); doc/plots/phase_noise_params.json. The committed plot is drawn from the design-time
       model bench run of 54f81b2 at slow, 13.07 ps, the worst of that commit's runs at tt, slow and fast
       (12.04 and 11.70 ps at tt and fast), by ``make phase-noise-plot`` with the three run folders.
   * - 40
     - A degenerated DCO diode puts its line near 1.2 V, where the nfet bypass is off at ss, 1.71 V and
       -40 °C, and the line would settle in 13 µs against the 1.28 µs bias wait.
     - high
     - Every filter bypass is a transmission gate whose pfet half sits in a well on its diode node, in the
       bias block and on the DAC's unary line. The DCO line runs at twice the DAC line's current, since its
       filter capacitor must slew to 1.2 V within the wait.
     - Row ``bias_wait_cold`` (bench/bias.py, at slow with -40 °C) and ``bias_settle``. On a scratch copy
       at that crossing with the diode degenerated, the old nfet bypass left the line 67.7 % short at the
       end of the wait (design-time bias bench). The merged netlists read 0.148 % (design-time ``signoff sim
       signoff/ligclk.toml bias --corner slow``) and the same in CI on a clean clone of 1ae78a3, with
       bias_settle at 365 to 676 ns. doc/failures/bias.md.
   * - 41
     - 0.3 V under the ring's starving nfets would leave the inverter nfets about 0.24 V of overdrive at
       ss, 1.71 V and -40 °C, and the ring would stop being starved where band 0 must reach 900 MHz.
     - high
     - At most 0.15 V under the starving devices, 0.25 to 0.31 V under the diode and the base source.
     - Rows ``dco_reach_900`` at -40 and 125 °C, ``dco_sn_headroom``, ``dco_sp_headroom`` and
       ``dco_rise_fall`` (reach bench at slow with -40 °C; tests/test_dco.py). Design-time ``signoff sim
       signoff/ligclk.toml reach --corner slow``: reach 5.00 %, sn peak 472 mV, sp dip 294 mV, rise against
       fall +1.2 %, and the same in CI on a clean clone of 1ae78a3.
   * - B12
     - On the scaled DCO every settling run locked about 475 kHz below its preset (4.6 LSB at tt), so lock
       came late at every corner. The logic's bridges hold the DAC at code 0 in the operating point, and
       the step to the preset code lifted the filtered unary line by 0.27 mV, which its 15 µs time
       constant kept through the run.
     - high
     - The settling run and the slices start with every DAC line and its driver's input at the logic's
       first code in the operating point. Device bypass is off in every lock deck, since in a deck with a
       binary cell toggling it pumped the same line by 0.1 mV a microsecond.
     - tests/test_loop.py (DacStart, DeckOptions). Design-time ``signoff sim signoff/ligclk.toml loop
       --corner tt,slow,fast`` at 68a3a28: lock codes 1041.0, 1308.1 and 1114.3 against presets 1040, 1308
       and 1113, and the same in CI on clean clones of 1ae78a3 and 11e37db; doc/failures/behav.md, section Settling
       run started 4.6 LSB from its own lock.
   * - B13
     - With the start mended, lock is asserted from cycle 64 at tt and fast, because the first 32-cycle
       block holds 19 ones against the lock detector's 18, and the 110-cycle run leaves 46 held cycles.
     - medium
     - Not mended. Three attempts (the DAC's start state, device bypass off, the fitted oscillator's gain
       at 0.93 and 0.86) left 19 ones. A 140-cycle run held 76 cycles at tt, but the run's length is the
       rows' window and stays 110 cycles. ``lock_tt``, ``lock`` and ``lock_by_60`` stand in
       signoff/pending.
     - Rows ``lock_tt``, ``lock`` and ``lock_by_60``. CI on a clean clone of 11e37db: 46, 78 and 46 held
       cycles, lock from cycles 64, 32 and 64; doc/failures/behav.md, section Lock asserted at cycle 64 at
       tt and fast.
   * - B14
     - A slow-corner sample trimmed to o = −218 idles in runs of 12 zeros, which the lock detector refused.
     - high
     - Runs weighed by their bit's trimmed error, o held within ±192.
     - Rows ``lock_offset_slow_low``, ``lock_offset_slow_high``; doc/failures/lock_detect.md.
