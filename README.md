# ligclk

ligclk is an 800 MHz integer-N digital PLL for SKY130, delivered as hard IP that clocks the pipelined ADC of a
mixed-signal receiver. It multiplies a 50 MHz reference by N = 14, 16 or 18 (700, 800 or 900 MHz) into a
200 fF clock load, from 1.8 V ±5 % over −40 to 125 °C.

Its phase detector is a first-order delta-sigma modulator in the phase domain. A tri-state PFD makes a signed
pulse, two transconductor cells turn it into charge on a pair of 250 fF MIM capacitors that are never reset, and
a StrongARM comparator reads the integrator once a reference cycle. The bit returns a fixed charge worth 50 ps
of phase error, so the bit density measures the error linearly over ±50 ps while the loop suppresses the
comparator's offset and dead zone. A PI filter in the logic drives an 11-bit current-steering DAC that tunes a
three-stage current-starved ring with 16 switched-capacitor bands.

```
            +------------------------------ detector ------------------------------+
ref_in -> refrx -+-> pfd (cal mux) -> gm_up, gm_dn -> integ (MIM, clamp) -> comp -> retime -+--> b
                 |        ^  up/dn      ^ range          ^        strobe                       |
                 |        |                              +-- fbdac <---------------------------+
                 |        +--- fb <- div789 <- div2 <----+                                     v
                 |                  (n_sel, rst_n)       |          logic (50 MHz): loop_filter,
                 +-> ref_clk (logic clock)               |          lock_detect, dac_decode
                                                         |            | dac code    | band
bias (RC-filtered DCO and DAC lines) -> currents         |            v             v
                                       clkdrv <- dco <---+---------- dac --------> dco
                                         |
                                       clk_out (200 fF)
```

## Results

Every figure comes from the schematic (hand-written SPICE with junction areas and estimated wire loads); nothing
is drawn or extracted yet. Corners are tt (1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C) and fast (ff, 1.89 V,
−40 °C), with the kit's resistor and capacitor corners.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (band 15, code 0) | ≤ 700 MHz | 438 | 361 | 556 | `bench/dco.py` |
| DCO highest frequency (band 0, full code) | ≥ 900 MHz | 1395 | 1249 | 1628 | `bench/dco.py` |
| Least band overlap | ≥ 25 % | 55.8 | 44.8 | 63.4 | `bench/dco.py` |
| DCO gain at 800 MHz | (plan 78 kHz) | 94.3 kHz | 83.3 kHz | 103.5 kHz | `bench/dco.py` |
| Static phase error after trim, 3σ of 10 mismatch samples | ±25 ps | 9.6 ps (mean 0.6, σ 3.2) | 12.1 ps | 7.0 ps | `bench/detector.py` under `signoff sim --samples 10` |
| t_lsb | (plan 50 ps) | 46.7 ps | 48.7 ps | 47.9 ps | `bench/detector.py`, nominal |
| Held cycles in lock (`lock_tt`, `lock`) | ≥ 64 | 81 | 57 | 87 | settling run of `bench/loop.py` before the DAC preset was refined; CI runs the refined one |
| Count of the transistor dividers in the slice | 16 | 16 every cycle | | | slice run of `bench/loop.py` |
| Correction in the slice (fb late) | code rises | +6 LSB | | | slice run |
| TIE, peak to peak | ≤ 30 ps | 56 ps (not met) | | | slice run, last 8 cycles, drifting (see below) |
| Reference spur | ≤ −35 dBc | −55.6 dBc | | | slice run, last 8 cycles |
| Power of the analog blocks into 200 fF | ≤ 14 mW with logic | 3.48 mW (vdda 2.38, vddc 1.10) | | | slice run; the logic's power is not simulated yet |
| Integrated jitter, cold start, model agreement | | not built | | | the phase-domain model is not built yet |

The tt, slow and fast lock figures above come from runs made while designing (`bench/loop.py --name lock_try3`).
CI's `signoff run` repeats every one of them, and its report (build/signoff/ligclk/report.json) is the record.
signoff/pending lists what is not met or not built, with the reason.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines, which this project
needs and does not contain. `signoff run signoff/ligclk.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits (signoff/ligclk.limits.toml, a locked copy) and
to the project's own block rows (signoff/ligclk.toml). Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows not
met yet and of parts of the specification not built yet, each with its reason.

## Commands

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make lock` | The main job: the transistor lock run at the typical corner (presets, settling run, transistor slice), printing its figures |
| `make test` | Unit tests of every measurement, the logic's self-checking Icarus bench, the d_cosim link check and the stand-in checks |

Other targets run one block bench at one corner (`make bench-dco CORNER=slow`), the whole sign-off
(`make signoff`), the detector transfer sweep (`make transfer`), the detector's recovery from saturation
(`make recovery`) and the lock transient plot (`make plots`). CI (.ci/run) installs what it uses, runs
`make test`, runs `signoff run signoff/ligclk.toml` whole and prints signoff/pending.

Tools: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Python 3.11 with numpy and
matplotlib (requirements.txt), and the sky130A kit under $PDK_ROOT.

## The lock run

The lock run (`bench/loop.py`, bench `loop`) measures its presets at the corner that it is given: the band
and DAC code from short DCO runs (the band nearest 800 MHz at mid-code, the code interpolated and refined
once), the oscillator's current-to-frequency table in that band, the divider's delay, and the detector's
offset and integrator voltages from a 128-cycle trim run. It then runs two decks side by side, in the
two-run form of the specification, because the whole transistor run would take far longer than 30 minutes:

- The settling run has every block on transistors except the DCO and the dividers, which are the behavioural
  oscillator fitted to the DCO and divider benches at that corner (bench/behav/osc.spice). The logic joins
  through d_cosim, with a kit inverter after each bridge. The reference arrives through 50 Ω and a 1 pF pad,
  the divider, PFD and logic are released together, and the reference is 40 ps early. It runs 140 reference
  cycles and gives held_cycles and the lock transient.
- The slice has every block on transistors, the clock driver into 200 fF included, and runs ten reference
  cycles from the same presets at 200 steps a DCO cycle. It gives the divider's count, the sign of the
  correction, TIE, spur and the analog power.

At tt the slice took about 16 minutes of CPU for ten cycles. The whole 140-cycle run at 50 and 200 steps a
cycle would take about 8.3 times as long, over two hours, so the two-run form stands. The settling run took
1615 s of CPU at tt, the presets 421 s, and ngspice peaked below 1 GB. The tt settling run locks from cycle 76
and holds the phase error within ±7 ps to the end (doc/plots/lock_transient.png, made by
`doc/plots/lock_transient.py` from that run).

The slice does not start in lock in the sense that matters for TIE. Its DCO runs only 24 ns before the
reference starts, and in that time the ring is about 0.5 % slow (its floating band plates and starving mirror
are still settling), so the phase drifts by 100 ps a cycle at first and 40 ps a cycle at the end while the
code rises. The count and the sign are right, but the TIE figure is dominated by that drift and the row stays
pending until the slice starts from a settled DCO.

## Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; detector.spice and ligclk.spice are the levels that instantiate them |
| rtl/ | loop_filter, lock_detect, dac_decode |
| bench/ | block benches and the lock run (loop.py), measurements (measure.py), behav/ stand-ins, cosim/ d_cosim link, rtl/ logic bench |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests of the measurements |
| doc/ | design review table, design failure notes, swap notes, plots |
