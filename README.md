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

RESULTS_TABLE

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

LOCK_RUN

## Repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; detector.spice and ligclk.spice are the levels that instantiate them |
| rtl/ | loop_filter, lock_detect, dac_decode |
| bench/ | block benches and the lock run (loop.py), measurements (measure.py), behav/ stand-ins, cosim/ d_cosim link, rtl/ logic bench |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests of the measurements |
| doc/ | design review table, design failure notes, swap notes, plots |
