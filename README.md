# ligclk

ligclk is an 800 MHz integer-N digital PLL for SKY130, delivered as hard IP that clocks the pipelined ADC of a
mixed-signal receiver. It multiplies a 50 MHz reference by N = 14, 16 or 18 (700, 800 or 900 MHz) into a
200 fF clock load, from 1.8 V ±5 % over −40 to 125 °C.

Its phase detector is a first-order delta-sigma modulator in the phase domain. A tri-state PFD makes a signed
pulse, two transconductor cells turn it into charge on a pair of 250 fF MIM capacitors that are never reset, and
a StrongARM comparator reads the integrator once a reference cycle. The bit returns a fixed charge worth about
52 ps of phase error, so the bit density measures the error linearly over ±50 ps while the loop suppresses the
comparator's offset and dead zone. A PI filter in the logic drives an 11-bit current-steering DAC that tunes a
three-stage current-starved ring with 16 switched-capacitor bands. The ring and the DAC run from a
temperature-compensated reference, so a calibrated band holds over the temperature range.

```
            +------------------------------ detector ------------------------------+
ref_in -> refrx -+-> pfd (cal mux) -> gm_up, gm_dn -> integ (MIM, clamp) -> comp -> retime -+--> b
                 |        ^  up/dn      ^ range          ^        strobe                       |
                 |        |                              +-- fbdac <---------------------------+
                 |        +--- fb <- div789 <- div2 <----+                                     v
                 |                  (n_sel, rst_n)       |          logic (50 MHz): sequencer, band
                 +-> ref_clk (logic clock)               |          search, trim, loop filter, lock,
                                                         |          registers
bias (compensated, RC-filtered DCO and DAC lines)        |            | dac code    | band
                                                         |            v             v
                                       clkdrv <- dco <---+---------- dac --------> dco
                                         |
                                       clk_out (200 fF)
```

## Results

Every bench simulates the detector's six leaf cells from their extracted layout (see Layout) and the other
blocks from their schematics (hand-written SPICE with junction areas and estimated wire loads). In the last
column, "extracted detector" marks a figure that the drawn cells bear on, and "schematic" one of a bench
without them. Model figures come from the phase-domain model with parameters that its bench measures at the
same corner, t_lsb and the offset on the extracted detector. Corners are tt (1.8 V, 27 °C), slow (ss, 1.71 V,
125 °C, high resistors and capacitors) and fast (ff, 1.89 V, −40 °C, low).

The figures below come from CI's `signoff run` on a clean clone of commit 11e37db (2026-12-22, eight cores),
except where the last column names another run. Its report (build/signoff/ligclk/report.json) is the record.
That run ended SIGNOFF OPEN for the main configuration, with lock_tt, lock, lock_by_60 and agreement failing
and listed in signoff/pending, and SIGNOFF PASS for the detector, and CI exited 0.

CI on a clean clone of a86c7c3 (2026-12-23, eight cores), with the lock detector's weighed runs and the
trim's limit of ±192, ended with the same verdicts, the same four rows failing and exit 0. Its range,
overlap, drift budget, t_lsb, static error, held cycles, lock cycle, agreement, TIE, spur, jitter, bias
jitter and cold start read the same as below at each corner. Power read 6.246, 5.577 and 7.195 mW with the
logic's new record, and the logic rows read as run L3 of the flow.

| Figure | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| DCO lowest frequency (band 15, code 0) | ≤ 700 MHz | 400 | 280 | 594 | schematic, `bench/dco.py` |
| DCO highest frequency (band 0, full code) | ≥ 900 MHz | 1376 | 1077 | 1923 | schematic, `bench/dco.py` |
| Least band overlap | ≥ 25 % | 58.2 | 51.7 | 62.8 | schematic, `bench/dco.py` |
| DCO gain at 800 MHz | (plan 78 to 95 kHz) | 105.9 kHz | 96.6 kHz | 109.2 kHz | schematic, `bench/dco.py` |
| Drift of the 800 MHz band, −40 or 125 °C against 27 °C | (stretch 1.8 %) | 0.87 % | 3.54 % | 5.70 % | schematic, `bench/dco.py` |
| Drift budget F/2 − D − S/2 − 1.8 % | ≥ 0 | +6.58 % | +1.75 % | +3.81 % | schematic, `bench/dco.py` |
| Reach rows, 900 / 700 / 800 MHz at −40 and 125 °C | ≥ 0 | met | met | met | schematic, `bench/dco.py --reach` |
| Ring current for 10 mV between vsso and vssa | ±0.5 % | −0.037 % | −0.040 % | −0.035 % | schematic, `bench/line_return.py` (−3.21, −3.10 and −3.37 % with the lines on vssa) |
| t_lsb, detector sign-off (row t_lsb_extracted) | 50 to 55 ps | 51.39 ps | 53.66 ps | 51.14 ps | extracted detector, `bench/detector.py --no-trim` in `signoff run signoff/detector.toml` |
| t_lsb after the trim run, nominal | 50 to 55 ps | 50.80 ps | 52.36 ps | 52.87 ps | extracted detector, `bench/detector.py` |
| Static phase error after the 32-cycle trim, mean ± 3σ of 10 samples | ±25 ps | −1.97, +9.30 ps | −1.12, +7.75 ps | −3.33, +7.86 ps | extracted detector, `bench/detector.py`; nominal 4.64, 5.30 and 5.31 ps; before the trim −9.14/+30.43, −15.98/+41.88 and −7.79/+23.38 ps |
| Comparator decision for 1 mV | ≤ 1000 ps | 363 ps | 499 ps | 267 ps | extracted comparator and flop, `bench/comp.py` (614 ps at ss, 1.71 V, −40 °C) |
| b settled before the next rising edge | ≥ 8 ns | 8.65 ns | 8.19 ns | 8.98 ns | same run (8.15 ns at ss, 1.71 V, −40 °C) |
| PFD reset pulse | ≥ 100 ps | 247 ps | 317 ps | 199 ps | extracted PFD, `bench/pfd.py` |
| PFD hold release, UP − DN | −350 to −250 ps | −291.8 ps | −289.2 ps | −293.9 ps | same run |
| Lock asserted from cycle (settling run) | ≤ 60 | 64 (not met) | 32 | 64 (not met) | extracted detector with the fitted oscillator, `bench/loop.py` |
| Held cycles in lock (`lock_tt`, `lock`), 110 cycles | ≥ 64 | 46 (not met) | 78 | 46 (not met) | settling run of `bench/loop.py` |
| Count of N in every slice cycle | 16 | 16 | 16 | 16 | slice of `bench/loop.py`, every block on transistors, the detector extracted |
| Correction sign, reference 40 ps early | +1 | +1 | +1 | +1 | second slice of `bench/loop.py` |
| TIE, peak to peak | ≤ 30 ps | 22.8 ps | 15.1 ps | 22.2 ps | slice on ideal pins at 50 steps a DCO cycle, started from the settled ring |
| Reference spur | ≤ −35 dBc | −61.0 dBc | −56.8 dBc | −59.4 dBc | same slice |
| Power at 800 MHz into 200 fF | ≤ 14 mW | 6.25 mW | 5.58 mW | 7.20 mW | analog from the slice, logic 1.28 mW from the routed record (flow/routed.txt, run L3), CI of a86c7c3; the row is judged at tt |
| Model against transistors, 40 ps step | ≤ 20 % | 5.16 % | 42.68 % (not met) | 4.83 % | the settling run against the model with the parameters that the loop bench measures at its corner |
| Integrated jitter, 10 kHz to 25 MHz, estimate from device noise | ≤ 15 ps | 12.04 ps | 13.07 ps | 11.70 ps | model, `bench/model.py` (stretch 12 ps met at fast only) |
| Bias block's share of that jitter | ≤ 3 ps | 1.15 ps | 1.09 ps | 1.36 ps | model, `bench/model.py` |
| Cold start, worst of N = 14, 16, 18 | ≤ 20 µs | 15.08 µs | 15.10 µs | 12.64 µs | model, `bench/model.py` |
| Temperature ramp in lock, −40 to 125 °C and back | lock held | held | held | held (relock_req raised) | model, `bench/model.py` |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL around the model, `bench/rtl/run.py` |
| Lock in a cold start with the detector offset at −218/256 and +218/256 of t_lsb, slow, N = 16 | ≤ 1000 cycles | | 666, 673 | | RTL around the model, `bench/rtl/run.py`, CI of a86c7c3 |
| Bits of band, cal_fail, lock and relock_req not driven by a flop | 0 | 0 | | | logic synthesised by Yosys on the kit's cells, `bench/rtl/run.py` |
| Logic slack at the slow and fast Liberty corners, 5 % derate | ≥ 0 ns | 0.147 ns, 0.105 ns | | | routed logic, run L3 of bench `flow` and CI of a86c7c3 (removal at a reset pin; setup 2.561 and 4.616 ns) |
| Routing DRC, antenna, max slew and max capacitance violations, unconstrained endpoints | 0 | 0 | | | routed logic, bench `flow` |
| Logic power and area at 50 MHz | ≤ 1.5 mW | 1.28 mW, 52 741 µm² | | | routed logic at the tt library with the tracking run's activity, run L3 of bench `flow`, which wrote flow/routed.txt, and CI of a86c7c3 |

The model's agreement misses at slow, where the transistors' phase error stays between 12 and 19 ps from the
sixth to the twelfth cycle after the step while the model's falls to 0. The model has no term for the
oscillator's phase steps when the DAC's cells switch or for the carries into the unary cells
(doc/failures/model.md). Lock is asserted from cycle 64 at tt and fast, because the first 32-cycle block of
the settling run holds one 1 more than the lock detector allows, so the 110-cycle run holds lock for 46
cycles against 64 there. lock_tt, lock and lock_by_60 stand in signoff/pending with three recorded attempts
(doc/failures/behav.md). The settling run and the slices start with the DAC at the logic's first code in the
operating point, since a step from code 0 leaves its charge on the DAC's filtered unary line for the whole
run.

The jitter rows come from the degenerated tuning path, with the DCO scaled by 2.5 and the DAC's unary line
filtered. With every source counted (the DAC's lines and every resistor), the first tuning path read 38.6,
39.6 and 40.2 ps. The new path's jitter is spread over the pfet diode (5.1 to 5.6 ps), the nfet diode and the
n-side starving devices (3.8 to 4.7 ps each), the DAC's cells (3.8 to 4.6 ps), the pfet copy, the base source
and the modulator's quantisation (doc/failures/dco.md). The kit's res_high_po has no flicker model, so the
degeneration resistors add thermal noise only in these estimates. doc/plots/phase_noise.png shows the noise by
source at slow, the worst corner, from the design-time model bench run of 54f81b2, which read the same 13.07 ps
as CI. signoff/pending lists every row that is not met or not built, with its reason.

The lean logic (see Logic) draws 1.28 mW routed, 0.387 mW of it in the clock tree, against 3.53 mW before, and
0.63 mW synthesised without a clock tree (design-time run L3 of the flow and `make logic-power`). The 32-cycle trim brought the
detector bench's 33 runs from 91 to 34 CPU-minutes.

CI prints its wall and CPU minutes on its last lines (`ci_wall_minutes`, `ci_cpu_minutes`). Every run starts
at once. The lock runs and the flow keep their priority while the other long benches run niced, and the
detector's runs take one core each from a pool of as many slots as the cores the process may use. The run
above took 26 minutes and 166.7 CPU-minutes on eight cores, over the 150 CPU-minutes that the project allows
(`ci_cpu`, pending). Its three lock runs took 82.8 CPU-minutes of ngspice time (the `total_cpu_s` that each
prints), with no device bypass. It was not timed on two cores. CI of a86c7c3 took 75 minutes and 476.9
CPU-minutes on eight cores of a slower machine: its ring runs took 856 to 1061 CPU-seconds a corner and
its detector runs 147 to 214, where CI of 5f3e6bf took about 270 for a ring run and CI of e4c3a96 about 62
for a detector run, and neither deck changed with it. CI of e4c3a96 took
107 minutes and 212.7 CPU-minutes under `taskset -c 0,1`, and its parts were:

| Part | CPU-minutes in CI | Alone, one bench at a time |
|---|---|---|
| lock runs, three corners | 121.5 | 24 at tt alone on eight cores, 41.3 alone on two |
| detector bench, 33 runs | 33.8 | 27.7 |
| flow | 23.2 (53.6 minutes of wall time) | 18.8 (10.75 minutes) |
| DCO, reach, model and block benches | about 25, from the figures they print | 17.4 |
| detector configuration, make test, extraction, faults, logic bench | about 9, the rest of the total | |

At tt the lock run took 41 CPU-minutes in CI against 24 alone on eight cores. Run alone under
`taskset -c 2,3` after CI, with its usual three ngspice runs at once, it took 41.3 CPU-minutes and 28.7
minutes, and 37.4 CPU-minutes with two runs at once (`--jobs 2`). The extra CPU therefore comes from the
two busy cores themselves, not from the other benches beside it, and the lock runs' own work is what must
shrink. The figures of the last column are
design-time runs on a machine with other runs beside them (doc/flow.md, doc/failures/detector.md).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines, which this project
needs and does not contain. `signoff run signoff/ligclk.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits (signoff/ligclk.limits.toml, a locked copy) and
to the project's own rows (signoff/ligclk.toml). Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows not
met yet and of parts of the specification not built yet, each with its reason. `signoff run signoff/detector.toml`
signs off the drawn detector on its own: DRC, LVS, the extraction, its row t_lsb_extracted and its planted
layout fault.

## Commands

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make lock` | The main job: the transistor lock run at the typical corner (presets, settling run, both slices) on the drawn detector's extraction, as the sign-off runs it, printing its figures and rows |
| `make test` | Unit tests of every measurement and of the model, the logic's self-checking bench around the model with its reset test, the d_cosim link check and the stand-in checks |

| Other target | What it does |
|---|---|
| `make bench-dco CORNER=slow` | One bench at one corner through `signoff sim`, nominal unless SAMPLES is set (dco, reach, detector, divider, bias, refrx, clkdrv, pfd, comp, model) |
| `make signoff` | The whole sign-off |
| `make model` | The model's figures at typical parameters |
| `make tie-sweep` | The model's TIE over offsets, loop gains and t_lsb |
| `make logic-power` | Synthesis of the logic and its power from a tracking run on the netlist |
| `make flow` | The logic through the stock OpenROAD flow (flow/run.sh) and its report, which rewrites flow/routed.txt |
| `make crossings` | Each block's shortest bench at the five crossings of the specification's ranges, on the schematics (doc/results/crossings.md) |
| `make crossings-dco` | The DCO bench at ss 1.71 V and ff 1.89 V, both temperature ends, both resistor corners |
| `make transfer`, `make recovery` | The detector's transfer sweep and its recovery from saturation, on the schematics |
| `make plots` | The lock transient and phase noise plots |
| `make layout`, `make extract`, `make signoff-detector` | The detector's leaf cells from layout/*.tcl into build/layout, their merged extraction, and their sign-off |
| `make layout-plot` | doc/plots/layout.png from the built cells, with the klayout module of $PYTHON_EXE |

CI (.ci/run) installs what it uses, runs `make test` and `make extract`, runs `signoff run signoff/ligclk.toml`
whole with every run started at once and `signoff run signoff/detector.toml` whole beside it, prints
signoff/pending and its CPU time. Tools: ngspice 45 with d_cosim, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys with read_slang,
OpenSTA, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with numpy, scipy, python-control, matplotlib and cocotb (requirements.txt), and the
sky130A kit under $PDK_ROOT.

### A new user's run

The two commands were run as a new user would run them, on a fresh clone with an empty HOME, `make test`
first, with nothing set up beforehand:

    git clone <repository> ligclk && cd ligclk
    HOME=$(mktemp -d) make test
    HOME=$(mktemp -d) make lock

| Clone | `make test` | `make lock` |
|---|---|---|
| d8d04f1 | pip install, 479 unit tests OK, logic bench 0 failures and 0 unknown outputs, d_cosim check and stand-in checks passed, exit 0 | built and extracted the six cells, then the tt lock run: held_cycles 78, lock_cycle 32, tie_pp 42.31 ps (row missed), ref_spur -52.79 dBc, power 5.244 mW, agreement not measured; exit 2 |
| b392caa | pip install, 552 unit tests OK, logic bench 0 failures and 0 unknown outputs, d_cosim check and stand-in checks passed, exit 0 | the same build, then the tt lock run: held_cycles 78, lock_cycle 32, tie_pp 14.2 ps, ref_spur -65.72 dBc, power 7.155 mW with the routed logic, step_error_pct 29.95 % (row agreement missed); exit 2 |

Both commands install the Python packages first, and pip warns that it runs as root, which is harmless here.
`make lock` exits non-zero whenever a row misses, because `signoff sim` does, so its status says whether the
tt lock run meets its rows. `signoff sim` writes "met on the schematic" beside every row, even where the six
detector cells are simulated from their extraction; its last line names the cells that stayed schematics.
The two commands together took 55 minutes of wall time on the clone of d8d04f1 and 75 minutes on the clone of
b392caa, each run at nice 19 beside other runs. b392caa has the settled ring start and the routed logic power
but not yet the pass-gate cal muxes.

## The lock run

The lock run (`bench/loop.py`, bench `loop`) is in the two-run form of the specification, because the whole
transistor run would take hours a corner.

- Presets, measured at the corner: band and code from short DCO runs, the oscillator's current-to-frequency
  table in that band, the divider's delay, and the detector's offset and integrator voltages from a trim done
  as the logic does it. Three 100 ns DCO runs then settle the ring: one from the operating point, one with
  the off band plates of n2 levelled onto their settled twins, and one at the code moved onto 800 MHz, whose
  frequency over whole fb cycles rescales the fitted table and whose end state starts the slices.
- The settling run has every block on transistors except the DCO and dividers, which are the behavioural
  oscillator fitted at that corner. The logic joins through d_cosim behind kit inverters. The reference, 40 ps
  early, arrives through 50 Ω and a 1 pF pad. The DAC's lines start at the preset code in the operating
  point, since a step from code 0 would leave a charge on the filtered unary line for the whole run. It runs
  110 reference cycles and gives `held_cycles` (a cycle counts only with lock asserted in it and the phase
  within 30 ps) and `lock_cycle`.
- Two slices with every block on transistors start from the settling run's end: the detector's nodes from the
  settling run, the ring's from the DCO run, the filter's integral, residue, last bit, code and lock history
  deposited into the logic. The first gives the count of N in every cycle, TIE against the ideal period,
  the spur and the power. The second, with the reference 40 ps earlier, gives the sign of the correction.

The decks can feed every supply pair through the package (1 nH and 0.5 Ω a pin) into the on-chip decoupling
below, with the logic's current pulse drawn from vddd. A slice on the package at 200 steps a DCO cycle costs
over an hour of CPU, so CI runs both slices on ideal pins at 50 steps (`--ideal-pins --slice-steps 50`).

| Pair | Blocks | On-chip decoupling (cap_mim_m3_1) |
|---|---|---|
| vdda, vssa | bias, reference receiver, detector | 101 pF |
| vddo, vsso | DCO and DAC | 101 pF |
| vddc, vssc | dividers and clock driver | 101 pF |
| vddd, vssd | logic | 202 pF |

The ring's operating point starts the off band plates of n2 near 0 V while their twins on n1 and n3 sit at
0.76 V, and the off switches' junctions pump them up for microseconds, so a ring run from its operating point
crept by hundreds of ppm and the slices drifted out of lock (TIE of 42 and 100 ps at tt and slow). With the
plates levelled the ring's last quarter moves by -4.5, -9.3 and 8.4 ppm at tt, slow and fast, and TIE reads
24.5, 12.3 and 26.9 ps in CI's run above (doc/failures/behav.md).

## Layout

The detector's six leaf cells are drawn by one Magic Tcl script each in layout/ (`make layout`), which places
the kit's device generators at coordinates and wires them. The detector level (analog/detector.spice) is still
a schematic that instantiates them, with the estimates of the wires between the cells and of the clamp's
isolated p-well. `make extract` takes Magic's capacitance-only extraction of each cell and merges the unit
transistors of every parallel group into one device (layout/merge.py), because the units extracted one by
one made the detector bench three times slower. Every bench of both configurations simulates these netlists.

`signoff run signoff/detector.toml` runs DRC in the kit's KLayout deck and Magic's full rules, LVS against
each schematic, the match of the merged netlists against the schematics, the planted layout fault and the
detector bench on the extracted cells at tt, slow and fast with the bias and receiver from their
schematics. CI runs it whole beside the main sign-off. The notes in doc/layout/ say how each cell was drawn,
and doc/plots/layout.png shows the cells (`make layout-plot`).

| Cell | Size (µm) | Area (µm²) | Extracted wiring (fF) | Drawn as |
|---|---|---|---|---|
| pfd | 27.6 × 32.8 | 906 | 170 | ref and fb paths as mirror-image rows, cal muxes as pass gates into shared buffers |
| gm (two in the detector) | 57.5 × 47.8 | 2746 | 450 | mirrors in point-symmetric rows with dummies, steering pfets in a ptail well |
| integ | 43.2 × 23.5 | 1016 | 94 | capacitors as mirror images, clamp nfets in isolated p-wells over deep n-well |
| fbdac | 70.4 × 11.2 | 790 | 153 | common-centroid rows with dummies |
| comp | 24.7 × 15.0 | 369 | 59 | the whole cell a mirror image, input pair ABBA with dummies, latch and side nodes twisted |
| retime | 33.1 × 11.4 | 375 | 68 | one row pair, flat |

The leaf cells take 8 950 µm² with gm counted twice; the detector's own floorplan is not drawn yet. Areas and
wiring come from CI's `signoff run signoff/detector.toml` on a clean clone of e4c3a96, which ended SIGNOFF
PASS: every cell passed DRC and LVS, the merged netlists matched their schematics, t_lsb_extracted read
51.39, 53.66 and 51.14 ps at tt, slow and fast, and LVS caught the planted fault (a missing via stack on the
transconductor's steering pfets' source). The wiring is the sum of the capacitors in each merged netlist.

## Logic

The logic (rtl/, one module a file, sky130_fd_sc_hd at 50 MHz) holds the sequencer, the frequency counter in
the fb domain behind a two-flop handshake, band search, offset trim, the PI loop filter with its gears, the
lock detector, the DAC decode and the registers. From reset it waits 64 cycles for the bias, searches the band
with the DAC at mid-code while it trims the detector's offset, presets the DAC from a 128-cycle count,
releases the divider on a reference edge with the PFD held, and pulls in through the gears 32, 8 and 2 before
tracking. cal_fail is raised when the preset falls outside codes 256 to 1792, and relock_req when the integral
comes within 1/8 of either end of the DAC.

- The trim ignores six cycles and weighs the next 32 bits with a triangle window (weights 1 to 16 and 16 to 1,
  sum 272), so it takes 39 edges from its start instead of 257. It holds o within ±192, 3/4 of t_lsb.
  model/trim.py holds its arithmetic for the model and the detector bench.
- Six kit clock gates (rtl/clock_gate.sv) hold the registers, band search, the counter, the trim and the
  filter's control and product registers, with the sequencer's run of equal bits, while they have no work. The counter's fb side is held in reset
  outside a search. The logic has 557 flops.
- Band search divides in 13 steps, the counts are 9 bits, and lock is judged at the end of each block of 32
  bits, while a run of equal bits worth 32 LSB drops it on any edge. A run is weighed by the trimmed error
  of its bit (1 ∓ o/256 LSB), so the idle pattern of a large offset, with its long runs of the majority bit,
  still locks.
- band, cal_fail, lock and relock_req come straight from flops, which the row logic_registered_outputs checks
  on the synthesised netlist (bench/rtl/netlist.py).
- A write to n_sel, a restart or a manual start during the bias wait is held and acted on when the wait ends,
  and the wait is never cut short.

model/sequencer.py follows the RTL edge for edge, and tests/test_model_logic.py compares the two on random
streams.

| Addr | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | control | r/w | 0x00 | [0] manual start from registers 3 to 7, [1] straight to tracking with manual, [2] restart from band search |
| 1 | n_sel | r/w | 0x01 | [1:0] 00 N = 14, 01 N = 16, 10 N = 18; a write restarts from band search |
| 2 | status | r | | [0] lock, [1] cal_fail, [2] relock_req, [3] tracking gear, [7:4] state |
| 3 | band | r/w | 8 | band for a manual start; reads the live band |
| 4, 5 | code_low, code_high | r/w | 0x00, 0x04 | DAC preset for a manual start; reads the live code |
| 6, 7 | offset_low, offset_high | r/w | 0, 0 | offset o for a manual start, 1/256 units; reads o in use |
| 8, 9 | kp_track, ki_track | r/w | 64, 49 | 4.0 and 0.19 LSB (4.4 and 0.8 fixed point) |
| 10, 11 | kp_acquire, ki_acquire | r/w | 94, 105 | 5.9 and 0.41 LSB |
| 12 | slope | r/w | 66 | DAC codes per count of the 128-cycle window |
| 13, 14 | count_low, count_high | r | 0 | last 128-cycle count |

The logic is placed and routed by the kit's stock OpenROAD flow for sky130hd (`make flow`, doc/flow.md), with
ref_clk at 20 ns, fb as a clock of its own at 7 ns, and only the frequency counter's handshake excused
between them, each path held to a bound of its own. The sign-off bench `flow` runs it and times the routed
design at the slow and fast Liberty corners with a 5 % derate, one corner at a time, and counts routing DRC,
antenna, max slew and max capacitance violations and unconstrained endpoints. Cell padding, a clock tree of
clkbuf_4, less routing capacity offered on met1 and met2 (flow/fastroute.tcl) and antenna repair after global
routing (flow/post_grt.tcl) took the flow to 10.31 minutes and 17.93 CPU-minutes on two cores in design-time
run L2. The routed power and area are recorded in flow/routed.txt for the loop bench's power row, and each flow
run is held to that record.

## Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; detector.spice and ligclk.spice are the levels that instantiate them |
| layout/ | one Magic Tcl script for each drawn cell of the detector, and the merge of the extracted units (merge.py) |
| rtl/ | sequencer, freq_count, band_search, offset_trim, registers, reset_sync, loop_filter, lock_detect, dac_decode, the kit's clock gate (clock_gate) and the top ligclk_logic |
| flow/ | the logic's stock OpenROAD flow: settings, constraints, the global routing layers (fastroute.tcl), the antenna repair after global routing (post_grt.tcl), the post-tree repair, the report and the routed record |
| model/ | the phase-domain model: parameters, the analog plant, the filter and sequencer bit for bit with the RTL, the trim's arithmetic (trim.py), noise and figures |
| bench/ | block benches, the lock run (loop.py), the model bench (model.py), crossings, measurements (measure.py), behav/ stand-ins, cosim/ d_cosim link, rtl/ logic bench, power and the check of the synthesised netlist's outputs (netlist.py) |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests; cases/ holds the project's test inputs and faults/ the planted faults |
| doc/ | datasheet, design review table, the flow's notes (flow.md), design failure notes in failures/ (one a block, offset_trim.md, band_search.md, freq_count.md and lock_detect.md among them), swap notes, layout notes, crossing results, plots |
