Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and
the plan and worked concrete cases through it by hand and with short cycle models. A second reading of the
plan and specification brought four more cases (R1 to R4). The plan carries every fix below. This table
keeps, for each case, the failing case, its severity, the fix, and the test or run that covers it now. A case
whose run does not exist yet says so.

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
     - ``make recovery`` (detector level at tt, 1 ns of error for 10 cycles, then none): the bits leave saturation after 4 cycles. The model's acquisition
       cases are not run yet (no model).
   * - 2
     - Cold-start pull-in budgeted as slew time alone. The divider release leaves up to 1.5 ns of phase
       offset, which saturates the detector, and settling takes 47 to 52 µs against 20 µs.
     - high
     - Four detector ranges (t_lsb of 50 ps to 1.6 ns at the same charge per LSB) stepped 32, 8, 2 after
       each release, with the gains scaled to hold the bandwidth.
     - The four ranges are in the gm cell (``bench/detector.py`` runs range 00 only). Not run yet: the
       model's cold start and the logic bench's sequence.
   * - 3
     - DCO span and band overlap short of the 700 to 900 MHz range at the slow corner's top, with 20 to 30 %
       overlap.
     - high
     - Span 3.0 across 16 bands at mid-code, 20 % fine range, band table sized at all corners.
     - DCO bench rows ``range_low``, ``range_high``, ``band_overlap``, met at tt, slow and fast (least overlap 44.8 % at slow). The bench moved the plan to a span of 2.5 and a 40 % DAC full scale, because the ring follows its current less in the fastest band.
   * - 4
     - A div2 that miscounts at the DCO's top band at the fast corner makes band search choose a wrong band.
     - medium
     - div2 and div789 count right up to the DCO's top band at each corner.
     - ``bench/divider.py`` at tt, slow and fast counts right at 2000, 1500 and 2400 MHz, above the DCO's top band at each corner (rows ``divider_count``, ``divider_release``, ``divider_top_*``).
   * - 5
     - A 100-cycle lock run leaves at most 36 held cycles against the row's 64.
     - high
     - 32-cycle lock window, 140-cycle run (76 to settle, 64 held), a 10-cycle slice timed first, and the
       two-run form past 30 minutes a corner.
     - Bench ``loop`` (rows ``lock_tt`` and ``lock``) in the two-run form: the ten-cycle transistor slice took about 16 minutes of CPU at tt, so the whole run would take over two hours. The settling run at tt asserts lock at cycle 76 and holds 81 cycles; slow and fast, from the preset before its refinement, held 57 and 87.
   * - 6
     - Truncating the integral leaves a 78 kHz drift and about twice the planned deterministic jitter.
     - medium
     - First-order error feedback of the truncated fraction into the next code.
     - ``make rtl`` checks the error feedback against a reference model of the equations. The model's TIE at
       ±20 % loop gain is not run yet.
   * - 7
     - A gm cell that splits one source between both integrator nodes during the PFD reset overlap joins
       them through triode switches, giving a ±4 to ±7 ps dead zone that the trim cannot see.
     - medium
     - Separate gm_up and gm_dn cells, each touching each integrator node through one switch only.
     - ``make transfer`` (bit density against Δt, −60 to +60 ps in 2 ps steps, tt, 32 cycles a point): t_lsb 47.0 ps, largest deviation from the line 1.45 ps, and no step flatter than a quarter of the line's over more than one 2 ps step (doc/results/detector_transfer.md). 32 cycles a point leave about ±1.5 ps of quantisation in each point.
   * - 8
     - Bias noise missing from the jitter budget: direct FM of about −80 dBc/Hz at 1 MHz.
     - high
     - RC low-pass below 20 kHz on the DCO and DAC lines, shorted during the bias wait; a bias noise term
       in the model.
     - ``bench/bias.py`` prints the filter corner (11.8 kHz DCO line, 10.5 kHz DAC line at tt) and the
       relative current noise of the lines. The model's noise by source is not run yet.
   * - 9
     - No way back from an N change or a drift past the fine range, and n_sel entering the div2 domain
       unsynchronised.
     - high
     - A write to n_sel, or a loss of lock with the integral near either end of the DAC, restarts the
       sequencer from band search; n_sel is taken only while the divider is held in reset.
     - div789 takes n1 n0 only while rst_n is low (``bench/divider.py``). The sequencer and its logic-bench
       cases are not built yet.
   * - R1
     - A die that warms about 7 K after calibration drives the DAC to its end, lock is lost and the ADC
       clock steps through other bands while it relocks. Every row is measured at a fixed temperature.
     - high
     - Not built yet. An in-lock band hop or a temperature-compensated ring current, sized for −40 to 125 °C,
       and a temperature ramp in lock in the model runs.
     - Pending (``drift_in_lock``).
   * - R2
     - cal_fail raised on a band step of error misses the DAC's reach at both ends: a reachable target can
       raise it, and an unreachable one can pass silently.
     - medium
     - Not built yet. Raise cal_fail when the DAC preset from the 128-cycle count falls outside the usable
       code range at either end, with both sides of each limit in the logic bench.
     - Pending (``cal_fail_threshold``).
   * - R3
     - The PFD enters the divider release with UP already set, so an early first feedback edge reads as a
       cycle late and saturates the loop.
     - high
     - The PFD has a hold input that keeps both flip-flops reset while the divider is held.
     - ``bench/pfd.py`` hold case: with fb 299 ps early after the release, UP minus DN is −302.5 ps at tt (row ``pfd_hold_release`` at every corner). The lock run releases hold with the divider. The model's cold
       start with the PFD state is not built yet (``release_cold_start``).
   * - R4
     - The clock driver shares vddd with the logic, whose current pulse at each reference edge moves the
       output edges by about 20 ps, and the lock run cannot show it.
     - high
     - The dividers and the clock driver have their own supply pair (vddc, vssc), apart from the logic's
       vddd. The driver's delay sensitivity is 0.6 ps per 10 mV at tt (``bench/clkdrv.py``).
     - The lock run supplies vddc apart from vddd. A current pulse of the logic through the package's
       supply impedance is not in the lock run yet (``logic_supply_spur``).
