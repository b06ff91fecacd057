# ligclk datasheet

ligclk is an integer-N digital PLL for SKY130, delivered as hard IP that clocks the pipelined ADC of a
mixed-signal receiver. It multiplies a 50 MHz reference by N = 14, 16 or 18 and drives 700, 800 or 900 MHz
into a 200 fF clock load, from 1.8 V ±5 % over −40 to 125 °C.

The phase detector is a first-order delta-sigma modulator in the phase domain. A tri-state PFD turns the
phase error into a signed pulse, two transconductor cells integrate it on a pair of 250 fF MIM capacitors
that are never reset, and a StrongARM comparator reads the integrator once a reference cycle. Each bit
returns a fixed charge worth t_lsb (about 52 ps) of phase error, so the bit density measures the error
linearly over ±t_lsb and the loop suppresses the comparator's offset and dead zone. The logic runs at 50 MHz.
It holds the start-up sequencer, band search, the detector's offset trim, a PI loop filter with gears, the
lock detector and the registers. The filter drives an 11-bit current-steering DAC that tunes a three-stage
current-starved ring with 16 switched-capacitor bands, and a tapered inverter chain drives the clock load.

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

| Condition | Value |
|---|---|
| Supply, each of the four pairs | 1.8 V ±5 % |
| Temperature | −40 to 125 °C |
| Reference | 50 MHz |
| Output | 700, 800 or 900 MHz (N = 14, 16, 18) |
| Clock load | 200 fF |
| Tracking bandwidth | 1.5 MHz, with the acquisition gear below 3 MHz |
| Loop at the model's typical parameters (`python3 -m model.run`, as `make model` runs it) | 1.54 MHz with 53.8° of phase margin in tracking, 2.26 MHz with 43.5° in acquisition |

The IP is not signed off. Every row below that is not met stands in signoff/pending with its reason.

## Electrical characteristics

Every row of the specification is given at three corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical |
| slow | ss | 1.71 V | 125 °C | high |
| fast | ff | 1.89 V | −40 °C | low |

The source column says what each figure was simulated on.

- A schematic figure comes from hand-written SPICE with junction areas and estimated wire loads, with no
  drawn cell on the bench.
- An extracted figure has the detector's six leaf cells from Magic's extraction of their layout and every
  other block from its schematic. The detector level, with its estimates of the wires between the cells, is a
  schematic.
- A model figure comes from the phase-domain model, with the parameters that `bench/model.py` measures at
  that corner (t_lsb and the offset on the extracted detector, the rest on the schematics).
- An RTL figure comes from the logic in Icarus around the model.

Unless the run column says otherwise, a figure comes from CI's `signoff run signoff/ligclk.toml` on a clean
clone of commit 11e37db (2026-12-22, eight cores), whose report (build/signoff/ligclk/report.json) is the
record. That run ended SIGNOFF OPEN, with every failing row listed in signoff/pending. The row t_lsb_extracted
comes from `signoff run signoff/detector.toml` on the same clone. A stretch row is printed and gates nothing.
CI on a clean clone of a86c7c3 (2026-12-23), with the lock detector's weighed runs and the trim's limit,
ended the same way and read the same rows at each corner, except power and the logic rows, which name it.

| Row | Figure | Limit | tt | slow | fast | Result | Source | Run |
|---|---|---|---|---|---|---|---|---|
| range_low | Lowest DCO frequency, band 15 at code 0 | ≤ 700 MHz | 400 | 280 | 594 | met | schematic | `bench/dco.py` |
| range_high | Highest DCO frequency, band 0 at full code | ≥ 900 MHz | 1376 | 1077 | 1923 | met | schematic | `bench/dco.py` |
| band_overlap | Least overlap of adjacent bands, share of a band's fine range | ≥ 25 % | 58.2 | 51.7 | 62.8 | met | schematic | `bench/dco.py` |
| static_error | Static phase error after the 32-cycle trim, mean ± 3σ of 10 mismatch samples | ±25 ps | −1.97, +9.30 | −1.12, +7.75 | −3.33, +7.86 | met | extracted | `bench/detector.py` (nominal 4.64, 5.30, 5.31 ps) |
| static_error_untrimmed | Static phase error before trim, mean ± 3σ of 10 samples | printed only | −9.14, +30.43 | −15.98, +41.88 | −7.79, +23.38 | printed | extracted | `bench/detector.py` |
| t_lsb_extracted | Phase error that one bit of feedback charge balances | 50 to 55 ps | 51.39 | 53.66 | 51.14 | met | extracted | `bench/detector.py --no-trim` in `signoff run signoff/detector.toml` |
| lock_tt | Held cycles of the settling run (lock asserted, \|error\| ≤ 30 ps), 110 cycles | ≥ 64 | **46** | tt only | tt only | **not met** | extracted, with the oscillator and dividers behavioural and fitted at the corner | settling run of `bench/loop.py` |
| lock | Held cycles of the settling run | ≥ 64 | **46** | 78 | **46** | **not met** at tt and fast | as lock_tt | settling run of `bench/loop.py` |
| tie_pp | Deterministic jitter, TIE peak to peak in tracking at 800 MHz | ≤ 30 ps | 22.8 | 15.1 | 22.2 | met | extracted, every block on transistors | slices of `bench/loop.py --ideal-pins --slice-steps 50` |
| ref_spur | Reference spur at 50 MHz offset | ≤ −35 dBc | −61.0 | −56.8 | −59.4 | met | extracted, every block on transistors | same slices |
| ref_spur_stretch | Reference spur, stretch | ≤ −42 dBc | −61.0 | −56.8 | −59.4 | met (stretch) | extracted | same slices |
| power | Power at 800 MHz into 200 fF, logic included | ≤ 14 mW at tt | 6.25 mW | (5.58 mW) | (7.20 mW) | met | extracted for the analog blocks, the logic from its routed record (below) | first slice of `bench/loop.py` and flow/routed.txt, CI of a86c7c3 |
| agreement | Model against transistors, response to a 40 ps phase step | ≤ 20 % | 5.16 % | **42.68 %** | 4.83 % | **not met** at slow | model and extracted detector | settling run of `bench/loop.py` against the model with the parameters it measures at the corner |
| jitter_rms | Integrated rms jitter, 10 kHz to 25 MHz at 800 MHz, estimate from device noise | ≤ 15 ps | 12.04 | 13.07 | 11.70 | met | model | `bench/model.py` |
| jitter_rms_stretch | Integrated rms jitter, stretch | ≤ 12 ps | 12.04 | 13.07 | 11.70 | not met at tt and slow (stretch) | model | `bench/model.py` |
| cold_start | Cold start from reset to a phase error within 30 ps, worst of N = 14, 16, 18 | ≤ 20 µs | 15.08 µs | 15.10 µs | 12.64 µs | met | model | `bench/model.py` |
| logic_bench | Failures of the self-checking logic bench, calibration failure, bias-wait and read-back cases included | 0 | 0 | no corner | no corner | met | RTL | `bench/rtl/run.py --figures` |
| logic_reset | Output bits unknown after reset in Icarus | 0 | 0 | no corner | no corner | met | RTL | the same run |
| logic_registered_outputs | Bits of band, cal_fail, lock and relock_req not driven directly by a flop | 0 | 0 | no corner | no corner | met | synthesised logic (Yosys, kit cells) | the same run |
| slack_slow | Worst setup or hold slack, slow Liberty corner, 5 % derate | ≥ 0 ns | 0.147 ns (removal; setup 2.561 ns) | | | met | routed logic | run L3 of bench `flow` (`bash flow/run.sh`) and CI of a86c7c3 |
| slack_fast | Worst setup or hold slack, fast Liberty corner, 5 % derate | ≥ 0 ns | 0.105 ns (removal; setup 4.616 ns) | | | met | routed logic | run L3 of bench `flow` (`bash flow/run.sh`) and CI of a86c7c3 |
| route_violations | Routing DRC, antenna, max slew and max capacitance violations and unconstrained endpoints of the logic | 0 | 0 of each kind | | | met | routed logic | bench `flow` (`bash flow/run.sh`) |
| logic_power | Logic power at 50 MHz, routed, with wires and clock tree | ≤ 1.5 mW at tt | 1.2819 mW (clock tree 0.387, sequential 0.401, combinational 0.494) | | | met | routed logic on the tt library with the tracking run's activity | run L3 of bench `flow`, which wrote flow/routed.txt (row logic_power_record), and CI of a86c7c3 |

Notes on the rows:

- static_error holds since the cal muxes became pass gates into shared buffers, so that calibration and
  operation time the same devices. With the NAND muxes the trim took out the mismatch between the muxes' two
  legs, which calibration sees and operation does not, and the error read −31.0 and +28.0 ps at slow.
- tie_pp is read from ten-cycle slices that start from a settled ring. The slices run on ideal pins at 50
  steps a DCO cycle for CPU time.
- agreement misses at slow, where the transistors' phase error stays between 12 and 19 ps from the sixth to
  the twelfth cycle after the step while the model's falls to 0. The model has no term for the oscillator's
  phase steps when the DAC's cells switch.
- lock is asserted from cycle 64 at tt and fast, because the first 32-cycle block of the settling run holds
  19 ones against the lock detector's 18, so the 110-cycle settling run holds lock for 46 cycles there.
  The settling run and the slices start with the DAC at the logic's first code.
- jitter_rms is an estimate from `.noise` at the ring's cycle bias points and the other blocks' operating
  points, because ngspice has no periodic noise analysis and its devices are silent in transient. The
  figures are those of the degenerated tuning path with the DCO scaled by 2.5. The first tuning path read
  38.6, 39.6 and 40.2 ps with the DAC's lines and every resistor counted. The kit's res_high_po has no
  flicker model, so its resistors add only thermal noise to this estimate.
- power is judged at tt alone, and the slow and fast figures are printed. It was measured on ideal pins, with
  the logic's routed 1.28 mW from flow/routed.txt (run L3). With the earlier logic's 3.53 mW it read
  7.17 mW.

The project's own rows that a user needs, from the same runs:

| Figure | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| DCO gain at 800 MHz | (plan 78 to 95 kHz) | 105.9 kHz | 96.6 kHz | 109.2 kHz | schematic | `bench/dco.py` |
| Drift of the 800 MHz band, −40 or 125 °C against 27 °C | (stretch 1.8 %) | 0.87 % | 3.54 % | 5.70 % | schematic | `bench/dco.py` |
| Drift budget F/2 − D − S/2 − 1.8 % | ≥ 0 | +6.58 % | +1.75 % | +3.81 % | schematic | `bench/dco.py` |
| Reach of 900, 700 and 800 MHz at −40 and 125 °C | ≥ 0 | met | met | met | schematic | `bench/dco.py --reach` (least 5.00 % for 900 MHz at slow and −40 °C) |
| t_lsb after the trim run | 50 to 55 ps | 50.80 ps | 52.36 ps | 52.87 ps | extracted | `bench/detector.py`, nominal |
| Comparator decision for 1 mV | ≤ 1000 ps | 363 ps | 499 ps | 267 ps | extracted | `bench/comp.py` (614 ps at ss, 1.71 V, −40 °C) |
| b settled before the next rising reference edge | ≥ 8 ns | 8.65 ns | 8.19 ns | 8.98 ns | extracted | `bench/comp.py` (8.15 ns at ss, 1.71 V, −40 °C) |
| PFD reset pulse | ≥ 100 ps | 247 ps | 317 ps | 199 ps | extracted | `bench/pfd.py` |
| Ring current for 10 mV between vsso and vssa, code 1024 | ±0.5 % | −0.037 % | −0.040 % | −0.035 % | schematic | `bench/line_return.py` |
| Bias block's share of the integrated jitter | ≤ 3 ps | 1.15 ps | 1.09 ps | 1.36 ps | model | `bench/model.py` |
| Crossover of the acquisition gear, with the measured gains | ≤ 3 MHz | 2.40 MHz | 2.24 MHz | 2.34 MHz | model | `bench/model.py` |
| Lock asserted from cycle, settling run | ≤ 60 | **64** | 32 | **64** | extracted, oscillator fitted | `bench/loop.py`; not met at tt and fast (signoff/pending) |
| Count of N in every slice cycle | 16 | 16 | 16 | 16 | extracted, every block on transistors | `bench/loop.py` |
| Correction sign, reference 40 ps early | +1 | +1 | +1 | +1 | extracted, every block on transistors | `bench/loop.py` |
| Temperature ramp in lock, −40 to 125 °C and back | lock held | held | held | held, relock_req raised | model | `bench/model.py` |
| Lock in a cold start at N = 16, detector offset −218/256 and +218/256 of t_lsb at slow, cycle from reset (rows lock_offset_slow_low and lock_offset_slow_high) | ≤ 1000 | | 666, 673 | | RTL around the model | `bench/rtl/run.py`, CI of a86c7c3 |
| Logic power at 50 MHz, synthesised netlist on the tt library, no wires or clock tree | (budget 1.5 mW) | 0.6293 mW | | | RTL netlist | design-time `make logic-power` (`bench/rtl/power.py`), 2026-12-23 |

Outside the three corners, `make crossings` ran each block's shortest bench at five crossings of the ranges
on the schematics (doc/results/crossings.md, runs of 2026-12-22 07:19 to 07:26 UTC, before the lock runs'
start was mended, which touches no block bench). There the DCO's drift budget is missed at ff, 1.89 V,
−40 °C with high resistors and capacitors (−4.24 %), the DAC's least step reads −0.0008 LSB at ff, 1.89 V,
125 °C, and the detector's schematic reads t_lsb 45.9 ps at ss, 1.71 V, −40 °C and 46.46 ps at ff, 1.89 V, −40 °C
with high resistors and capacitors, against 50 to 55 ps. All of these stand in signoff/pending (corner_crossings).

## Pins and supplies

The hard IP has the analog top (analog/ligclk.spice, subcircuit ligclk) and the logic (rtl/ligclk_logic.sv).
Its pins are:

| Pin | Direction | Supply | Function |
|---|---|---|---|
| ref_in (ref_pad on the subcircuit) | input | vdda | 50 MHz reference into the receiver |
| clk_out | output | vddc | 700, 800 or 900 MHz clock into the 200 fF ADC clock load |
| rst_n | input | vddd | asynchronous reset of the logic, released on the second ref_clk edge |
| reg_addr[3:0] | input | vddd | register address |
| reg_wdata[7:0] | input | vddd | write data |
| reg_we | input | vddd | write enable, taken at the rising ref_clk edge |
| reg_rdata[7:0] | output | vddd | read data of reg_addr, combinational |
| lock | output | vddd | lock flag |
| cal_fail | output | vddd | band search could not reach the target |
| relock_req | output | vddd | the integral came within 1/8 of either end of the DAC in tracking |
| vdda, vssa | supply | | bias, reference receiver and detector |
| vddo, vsso | supply | | DCO and DAC |
| vddc, vssc | supply | | dividers and clock driver |
| vddd, vssd | supply | | logic |

The register port lives in the ref_clk domain, which the receiver makes from ref_in inside the IP. The host
must therefore drive it from the same reference, with setup and hold met against the receiver's delay. The
flow times the port against ref_clk at the logic, with the host's inputs arriving 0.5 to 4 ns after the edge
and the outputs held to 4 ns before the next. The receiver's delay from ref_in is outside that timing.

Inside the IP the analog top and the logic meet on these nets:

| Net on the subcircuit | Logic port | Direction | Function |
|---|---|---|---|
| ref_clk | ref_clk | analog to logic | logic clock, the receiver's output |
| fb | fb | analog to logic | divider output, the frequency counter's clock |
| b | b | analog to logic | detector bit after the retiming flop |
| t0 to t62, d0 to d4 | t[62:0], d[4:0] | logic to analog | DAC lines, 63 unary cells from the six MSBs and five binary, registered together |
| band3 to band0 | band[3:0] | logic to analog | DCO band, band 0 the fastest |
| r1, r0 | range_sel[1:0] | logic to analog | detector range, m = 1, 2, 8, 32 for 00 to 11 |
| cal | cal | logic to analog | both PFD inputs on the reference |
| hold | pfd_hold | logic to analog | PFD flip-flops held in reset |
| fast | fast | logic to analog | shorts the low-pass of the DCO and DAC bias lines and of the DAC's unary line during the bias wait |
| n1, n0 | n_sel[1:0] | logic to analog | modulus, 00 N = 14, 01 N = 16, 10 N = 18 (11 is taken as 10) |
| div_rst_n | div_rst_n | logic to analog | synchronous reset of the divider |

## Register map

Every register is eight bits wide, in the ref_clk domain, read from rtl/registers.sv. Addresses 15 and any bit
not listed read as 0, and writes to read-only registers are ignored.

| Addr | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | control | [0] manual | 0 | r/w | writing 1 starts at the preset with the band, code and offset of registers 3 to 7, without band search or trim, and they stay in use until the next restart |
| 0 | control | [1] track_only | 0 | r/w | with a manual start, goes straight to tracking without the gears |
| 0 | control | [2] restart | 0 | w, reads 0 | writing 1 with bit 0 at 0 restarts from band search |
| 1 | n_sel | [1:0] | 01 | r/w | 00 N = 14, 01 N = 16, 10 N = 18, and every write restarts from band search |
| 2 | status | [0] lock, [1] cal_fail, [2] relock_req, [3] tracking, [7:4] state | 0x00 | r | flags and the sequencer's state code (table below) |
| 3 | band | [3:0] | 8 | r/w | writes the band for a manual start, reads the band in use |
| 4 | code_low | [7:0] | 0x00 | r/w | writes DAC code [7:0] for a manual start, reads the live code |
| 5 | code_high | [2:0] | 0x04 | r/w | DAC code [10:8], reset code 1024 |
| 6 | offset_low | [7:0] | 0x00 | r/w | writes the offset o [7:0] for a manual start, reads the o in use, signed, in 1/256 |
| 7 | offset_high | [1:0] | 0x00 | r/w | o [9:8], read back sign-extended into [7:2] |
| 8 | kp_track | [7:0] | 64 | r/w | proportional gain in tracking, 4.4 unsigned, 4.0 LSB |
| 9 | ki_track | [7:0] | 49 | r/w | integral gain in tracking, 0.8 unsigned, 0.19 LSB |
| 10 | kp_acquire | [7:0] | 94 | r/w | proportional gain in acquisition, 5.9 LSB |
| 11 | ki_acquire | [7:0] | 105 | r/w | integral gain in acquisition, 0.41 LSB |
| 12 | slope | [7:0] | 66 | r/w | DAC codes per count of the 128-cycle window, for the preset |
| 13 | count_low | [7:0] | 0x00 | r | last 128-cycle count [7:0] |
| 14 | count_high | [0] | 0x00 | r | last 128-cycle count [8] |

After reset the read-back registers show band 8 and code 1024 (0x00 and 0x04). A write to n_sel, a restart or
a manual start that comes during the bias wait is held, and the logic acts on it when the wait ends, 64 cycles
after reset. The wait is never cut short. Registers 3 to 7 and the gains take a write at once in any state.

| State code | State |
|---|---|
| 0 | bias wait |
| 1 | divider reset, after a restart |
| 2 | band search and offset trim |
| 3 | DAC preset |
| 4 | gear m = 32 |
| 5 | gear m = 8 |
| 6 | gear m = 2 |
| 7 | acquire |
| 8 | track |
| 9 | calibration failed, waits for a restart |

## Start-up and gear timing

After rst_n is released, the logic waits 64 cycles with fast set, so that the bias lines settle past their
filter. It then releases the divider and runs band search with the DAC at mid-code, while the offset trim
reads the bit with cal set and the PFD's hold released. The trim ignores six cycles while the integrator
leaves its clamp and weighs the next 32 bits with a triangle window (weights 1 to 16 and 16 to 1), and it
scales the sum into o on the following edge, 39 edges from its start. o is held within ±192 (3/4 of t_lsb),
so the modulator idles at least a quarter of its range from saturation, and the rest of a larger offset
stays as static phase error. Band search is a binary search over
four windows of 32, 32, 64 and 64 cycles, a 128-cycle count on the chosen band with a neighbour check, and a
DAC preset from that count. During the 8-cycle preset the divider is held with cal and pfd_hold set. All
three release on one reference edge, and the loop pulls in through the gears m = 32, 8 and 2 for at least 60,
60 and 40 cycles. Each gear change waits for a change of the bit, for at most 16 more cycles, because a change
within a run of equal bits would kick the code by m·Kp. The loop then acquires at m = 1 with the acquisition
gains and goes to tracking when lock is detected. Every line to the analog blocks is registered, so it
follows the state by one edge (20 ns).

![Cold start at tt](plots/startup.png)

The diagram is made by `python3 doc/plots/startup.py` (also `make plots`), which runs the model's cold start
(`sequencer.run`, the run that `bench/model.py` repeats for its cold-start figure) at the model's typical
parameters for tt, N = 16, release phase 0 and no DCO offset, noiseless, seed 1. It is one case at the
model's typical set, not CI's worst case over N, release phase and DCO offset at the parameters measured at tt
(15.5 µs in CI on the earlier logic, 14.96 µs in the design-time model bench run on the lean logic). The
script printed these state times on the lean logic, counted from the release of rst_n:

| State | From | To | Cycles |
|---|---|---|---|
| reset synchroniser | 0 | 0.04 µs | 2 |
| bias wait | 0.04 µs | 1.30 µs | 63 |
| band search | 1.30 µs | 9.16 µs | 393 |
| offset trim, inside band search (pfd_hold low) | 1.32 µs | 2.12 µs | 40 |
| DAC preset | 9.16 µs | 9.32 µs | 8 |
| gear m = 32 | 9.32 µs | 10.52 µs | 60 |
| gear m = 8 | 10.52 µs | 11.72 µs | 60 |
| gear m = 2 | 11.72 µs | 12.52 µs | 40 |
| acquire | 12.52 µs | 13.22 µs | 35 |
| track | 13.22 µs | | |

The phase error stays within 30 ps from 11.82 µs, and lock is asserted from 13.20 µs, against 11.96 and
13.48 µs on the earlier logic with the 256-cycle trim and band search's 27-step division. The trim's row counts
the edges from its start to the one that loads o. At the same typical parameters `python3 -m model.run`
(`make model`) gives a worst cold start of 12.52 µs over N, release phase and DCO offset on the lean logic,
with lock at 13.26 µs, against 12.82 and 13.54 µs on the earlier logic.

Lock is judged in blocks of 32 bits. It is asserted at the end of a block whose density of the bit, less the
trimmed offset, is within ±1/8 and which holds no run of equal bits worth 12 LSB. Each bit of a run is weighed
by its trimmed error, 1 − o/256 LSB for a 1 and 1 + o/256 LSB for a 0, so a run of 12 equal bits at o = 0
weighs 12 LSB, while the long runs of the majority bit in the idle pattern of a large offset weigh little. A
run worth 32 LSB in tracking drops lock on the edge it is reached, and returns to acquisition. In
acquisition, a run worth 16 LSB returns to the m = 2 gear. Either of these with the integral within 1/16
of an end of the DAC restarts the sequence from band search, through four cycles of divider reset and without
the bias wait. A write to n_sel, or to the restart bit, does the same. relock_req rises in tracking when the
integral comes within 1/8 of either end of the DAC, so that the host can schedule a recalibration, and it
clears at the next restart. The band never changes in lock. With a reference outside the range, band search
sets cal_fail when the preset falls outside codes 256 to 1792, and the sequencer waits in state 9 for a
restart.

## Logic

The logic has 557 flops and six of the kit's clock gates (sky130_fd_sc_hd__dlclkp_1). The groups behind the
gates are clocked only while they have work, so in tracking most of the clock goes to the loop filter, the DAC
decode, the lock detector and the sequencer:

| Group | Clocked |
|---|---|
| register contents | on a write |
| band search and the frequency counter's reference side | while a search runs |
| offset trim | while it trims |
| loop filter's control registers, the sequencer's run of equal bits | outside tracking, or on a write |
| loop filter's product registers | on the edge after kp, ki or the offset changes |
| frequency counter's fb side | while a search runs, through a gate enabled by its own synchronised reset |

The counter's fb side is held in reset outside a search, and the sequencer's timer counts only in the states
that read it. band, cal_fail, lock and relock_req come straight from flops, and so do the lines to the analog
blocks.

| Figure | Value | Run |
|---|---|---|
| Flops, clock gates | 557, 6 | Yosys statistics, design-time |
| Power at 50 MHz, synthesised, no wires or clock tree | 0.6293 mW, 39 627 µm² | design-time `make logic-power`, 2026-12-23 |
| Power at 50 MHz, routed | 1.2819 mW (clock tree 0.387, sequential 0.401, combinational 0.494) | run L3 of the flow |
| Cell area, routed | 52 740.6 µm² in a core of 124 120 µm² | run L3 of the flow |
| Worst slack, slow and fast Liberty corners | 0.147 ns and 0.105 ns (removal), setup 2.561 and 4.616 ns | run L3 of the flow |
| Flow time on two cores | 23.12 min, 41.45 CPU-min, beside a lock run | run L3 of the flow |

## Integration note

### Clock load

clk_out drives 200 fF from vddc. Every bench and lock deck loads it with 200 fF as one lumped capacitor, so
the wire to the ADC belongs within that figure, and its resistance has not been simulated. The project's rows
hold the 10 to 90 % edges to 100 ps at 800 and 900 MHz. `bench/clkdrv.py` gave 70 ps at tt and 88 ps at slow
in design-time runs (doc/failures/clkdrv.md), with a duty-cycle distortion of −0.7, −1.0 and −3.2 ps at tt,
slow and fast, and 57 to 88 ps at the five crossings (`make crossings`, schematic). A longer route to the ADC
needs its own buffer on vddc or a new run of the clock driver's bench.

### Supplies and decoupling

Each block group has its own supply pair and pins, because the ring moves by about 0.44 % for 10 mV of
supply and the logic draws its current in a pulse after every reference edge (about 14 pC a cycle at the
routed 1.28 mW).
The decoupling is part of the IP (analog/ligclk.spice), in MIM squares of 30 µm and 1.8 pF:

| Pair | Blocks | On-chip decoupling (cap_mim_m3_1) |
|---|---|---|
| vdda, vssa | bias, reference receiver, detector | 101 pF |
| vddo, vsso | DCO and DAC | 101 pF |
| vddc, vssc | dividers and clock driver | 101 pF |
| vddd, vssd | logic | 202 pF |

The lock decks can feed each pin, supply and ground alike, through the package model of bench/drivers.spice,
a bond wire of 1 nH in series with 0.5 Ω from an ideal board supply, and draw the logic's current from vddd as
a trapezoid after each reference edge (0.3 ns delay, 0.5 ns rise, 1 ns flat, 1.5 ns fall, with the charge of
the logic's power). CI's slices run on ideal pins for CPU time, so no figure above includes the package, and
the spur with the logic's pulse is listed in signoff/pending (logic_supply_spur). The four pairs share the
p-substrate on the die, which the decks do not model.

The line diodes, filter capacitors and bypass switches of the DCO and DAC bias lines return to vsso, as the
ring's mirror does, so 10 mV between vsso and vssa moves the ring current by about 0.026 % (`bench/line_return.py`).

### Reference input

The benches drive ref_in from a 50 Ω source with 200 ps edges through a 1 pF pad. The receiver's rows hold the
duty cycle of ref_clk within 45 to 55 % and its edges to 100 ps. At the crossings it gave 50.0 to 50.2 % and 54
to 81 ps (schematic).

### Placement and routing

The detector's six leaf cells are drawn, each inside its own p+ guard ring tied to its ground, and the
integrator's clamp nfets sit in two isolated p-wells over deep n-well. The detector's own floorplan, the
other blocks and the top level are not drawn yet. The top level must stay within the wire estimates that the
schematics were simulated with (analog/ligclk.spice), or the benches must be run again on its extraction:

| Net | Estimate | Path |
|---|---|---|
| ref_clk | 20 fF | receiver to detector and logic |
| fb | 25 fF | divider to detector, across the macro |
| dco_out | 10 fF | ring buffer to divider and clock driver |
| itune | 30 fF | DAC array to the ring's mirror |
| b | 10 fF | detector to logic |

The following are recommendations, which the project has not checked by a layout or a substrate run:

- Place the ring and its DAC in their own vddo/vsso region, with a p+ guard ring to vsso around the pair, and
  keep logic, clock routing and the clock driver out of the region and off the metal above it. itune sets the
  ring current directly and should be the shortest and best shielded net of the IP.
- Keep the same clearance around the detector, whose integrator capacitors are never reset. The integrator's
  layout note keeps the PFD outputs and b off fifth metal over its capacitors, because a wire there couples
  to a top plate, and no top-level wire should cross them there either. The detector's guard rings should
  stay unbroken when the cells are placed together.
- Place the logic beside the dividers and clock driver (vddd next to vddc), on the side away from the ring and
  the detector, as near to the receiver and detector as the 20 fF of ref_clk and the 10 fF of b allow.
- Run ref_in from its pad to the receiver short and shielded by vssa. Route clk_out on upper metal with vssc
  shields, and never alongside ref_clk, fb or b or over the detector.

## Area

Only the detector's leaf cells are drawn, so only their areas come from layout. They are taken from CI's
`signoff run signoff/detector.toml` on a clean clone of e4c3a96, in which every cell passed DRC and LVS.

| Block | Size | Area | State |
|---|---|---|---|
| pfd | 27.6 × 32.8 µm | 906 µm² | drawn |
| gm (two in the detector) | 57.5 × 47.8 µm | 2746 µm² each | drawn |
| integ | 43.2 × 23.5 µm | 1016 µm² | drawn |
| fbdac | 70.4 × 11.2 µm | 790 µm² | drawn |
| comp | 24.7 × 15.0 µm | 369 µm² | drawn |
| retime | 33.1 × 11.4 µm | 375 µm² | drawn |
| detector leaf cells, gm twice | | 8 950 µm² | drawn, floorplan not drawn |
| bias, refrx, dco, dac, div2, div789, clkdrv | | not drawn | schematic |
| decoupling, 280 MIM squares of 30 µm | | 252 000 µm² of capacitor, not a drawn area | schematic |
| logic, synthesised cells on the tt library | | 39 627 µm² | Yosys netlist, design-time `make logic-power` |
| logic, routed | | 52 740.6 µm² of cells in a core of 124 120 µm² (die 131 279 µm², 42 % utilisation) | run L3 of the flow (`bash flow/run.sh --record`), design-time |
