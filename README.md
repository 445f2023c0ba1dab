# KEDSS

KEDSS is a spread-spectrum clock generator IP for an SoC, built on SKY130 at 1.8 V. It is a fractional-N charge-pump PLL around a three-stage current-starved ring that multiplies a 40 MHz reference to 720 to 960 MHz. A time-to-voltage converter (TVC) selects one of 16 oscillator bands with the control voltage held at a preset, the pump current is doubled while the phase error lies outside the PFD's detection window, and a MASH 1-1 modulator gives the fraction and a 0.5% triangular down-spread.

```
ref_in ─ clkbuf_4 ─┬─────────────► pfd ─ up/dn ─► pump ─► filter ─ vctrl ─► vco ─► outbuf ─► clk_out
                   │                ▲ outside,   ▲ boost   ▲ preset, vpre   ▲ band[3:0]  │
                   │                │ late       │         │                │            │ clk_div
                   ├──► tvc ◄─ fdiv ┴────────────┴─────────┴──── divider ◄──┼────────────┘
                   │     │ faster, done                          ▲ p[3:0]   │
                   ▼     ▼                                       │          │
        sequencer, registers, lock detector (reference clock)   MASH (divided clock)
                          bias ─► pump, tvc, vpre
```

The analog blocks are xschem schematics in `xschem/`, one leaf cell each, with the reason for each size beside its device, joined with a kit reference buffer and kit buffers at every logic signal in the hand-written core netlist `core/kedss_core.spice`. The logic is synthesisable SystemVerilog in `rtl/`, cosimulated in ngspice through d_cosim on Icarus Verilog.

## Results

Every figure below is from the transistor schematics with estimated wire loads (view: schematic). Runs: "bench" is the bench run alone with `signoff sim signoff/kedss.toml BENCH --corner C` at each corner, on commit d1ce18a; "CI 9aa8b80" is `.ci/run` in a clean clone of commit 9aa8b80 with an empty HOME, for the oscillator bench, which has not changed since; "whole run" is the loop on transistors in every block for 2 µs (`make lock` and `make lock-corners`): at tt the loop bench with `KEDSS_LOOP_RUN=transistor` on commit d1ce18a, at slow the CI run of 9aa8b80, and at fast the loop bench on commit 23461f6. `.ci/run` in a clean clone of d1ce18a with an empty HOME, held to two cores (`taskset -c 0,1`, `JOBS=2`), printed the same figures as the "bench" runs, took 49 minutes and ended SIGNOFF OPEN.

The whole loop on transistors takes about 41 CPU minutes a corner with its preparation, over the 30 minutes a corner that the specification allows it, so CI judges the lock rows on the specification's two stand-in runs: a settling run with the oscillator and divider behavioural, fitted to their transistor runs at the corner, and ten reference cycles on transistors alone from lock (`doc/loop.rst`).

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, band 0 lowest (vco.fmin_mhz) | at most 720 MHz | 511 | 387 | 681 | CI 9aa8b80 |
| range_high, band 15 highest (vco.fmax_mhz) | at least 960 MHz | 1419 | 1098 | 1766 | CI 9aa8b80 |
| band_overlap (vco.overlap_pct) | at least 20% | 72.2 | 67.7 | 72.5 | CI 9aa8b80 |
| tvc_sign, wrong decisions in 20 mismatch samples (tvc.errors) | 0 | 0 | 0 | 0 | bench |
| the same, smallest decision margin | none | 5.12 mV | 3.77 mV | 6.90 mV | bench |
| search_band, room around 960 MHz in the chosen band (search.band_margin_pct) | at least 1% | 8.59 | 4.72 | 9.46 | bench |
| reference_spur (pump.spur_dbc) | at most −35 dBc | −50.0 | −46.3 | −64.8 | bench |
| lock_frequency_typical and lock_frequency (loop.frequency_error_ppm), settling run | at most 40 ppm | 0.7 | 0.3 | 1.3 | bench |
| lock_phase_typical and lock_phase (loop.window_margin_ns), settling run | at least 0 ns | 2.93 | 3.45 | 2.14 | bench |
| ten cycles on transistors from lock: cycles a divided period, phase at edges 1 and 11 | 24, falling | 24, 1.51 → 0.29 ns | 24, 1.48 → 0.75 ns | 24, 1.49 → 0.21 ns | bench |
| whole run: frequency error, window margin, doubled pulses | at most 40 ppm, at least 0 ns | 17.6 ppm, 2.87 ns, 2 | 1.6 ppm, 3.49 ns, 1 (band 15) | 17.9 ppm, 2.06 ns, 5 | whole run |
| held_band_drift, the project's row (drift.margin_mv) | at least 0 mV | −100 (missed) | −100 (missed) | −100 (missed) | bench |
| lock_time, phase margins, jitter, spread depth, model agreement | | pending | | | model not built |
| power, logic bench, reset test, slack, routing | | pending | | | not built |

The whole runs at slow and fast predate the oscillator points that are read after the bias has settled, which moved the band at slow from 15 to 14.

| block figure | plan | tt | slow | fast | run |
|---|---|---|---|---|---|
| band step | 5.3 to 5.9% | 5.38 to 5.62% | 5.24 to 6.06% | 4.58 to 5.88% | CI 9aa8b80 |
| band holding 960 MHz at vpre, its Kvco | about 300 MHz/V | 10, 335 | 14, 275 | 4, 344 | bench (loop) |
| oscillator power at 960 MHz | 3.5 mW | 2.07 | 1.63 | 2.79 | block |
| whole loop run, Newton iterations a simulated µs and projected CPU minutes | 30 min a corner | 205,517, 27.1 | 196,164, 25.9 | 219,709, 29.0 | bench (loop, ten cycles) |
| pfd window, lead / lag at the pfd's inputs | 2.8 ns, 2.0 to 4.5 ns | 3.03 / 3.17 ns | 3.77 ns (smaller side) | 2.19 ns (smaller side) | block (slow and fast before the pump's drives were gated) |
| pfd window in front of the kit buffers, smaller side | | 2.93 ns | 3.68 ns | 2.15 ns | bench (loop) |
| pfd reset pulse | | 0.30 ns | 0.43 ns | 0.23 ns | block |
| pump current, normal / boosted | 24 / 48 µA | 23.1 / 46.2 | 18.9 / 37.7 | 27.9 / 55.9 | CI 9aa8b80 (normal), block (boosted) |
| pump up/dn mismatch, 0.5 to 1.2 V | 5% | 1.18% | 1.25% | 1.62% | bench |
| filter preset error after 200 ns | 5 mV | 4.9 mV | 50.3 mV | 0.8 mV | block |
| divider miscounts at 1.3 GHz, p = 0 to 15 and changing | 0 | 0 | 0 | 0 | block |
| bias settling | 0.3 µs | 0.080 µs | 0.093 µs | 0.063 µs | block |
| core MOSFETs, kit cells included | under 600 | 572 | | | bench (loop) |

"block" is the block's own bench, run with `signoff sim` at each corner while the block was designed. The settling run at tt is plotted in `doc/plots/settling_tt.png`, the whole run at tt in `doc/plots/lock_tt.png`, and the oscillator's tuning curves in `doc/plots/vco_tuning.png`. No block is drawn yet, so no figure is from an extracted layout. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Use

The two commands below do all the set-up that the project needs on a machine with the tools listed under Tools (they install the Python packages of `requirements.txt` first).

| command | what it does |
|---|---|
| `make lock` | the main job: builds the netlists and the cosimulated logic, then runs the whole loop on transistors at the typical corner (bench `loop` with `KEDSS_LOOP_RUN=transistor`, about 45 CPU minutes), prints its figures and writes the lock transient to `doc/plots/lock_tt.png` |
| `make check` | the tests: builds everything, runs the project's tests (`pytest`), then `signoff run signoff/kedss.toml` whole, and prints `signoff/pending`. `.ci/run` calls it |

One bench at one corner runs with `signoff sim signoff/kedss.toml BENCH --corner tt` (benches: vco, outbuf, divider, pfd, pump, filter, tvc, bias, search, drift, loop). `make settling` runs the loop bench's stand-in runs at tt, as CI does, and plots the settling run; `make lock-corners` runs the whole loop on transistors at slow and fast.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus d_cosim library, xschem, Icarus Verilog 13, Python 3.11, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` is the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | failing cases found in the plan, with the fix and the test or run that covers each |
| `doc/loop.rst` | loop design, bring-up from behavioural blocks to transistors, and the loop and search runs |
| `doc/vco.rst`, `doc/divider.rst`, `doc/pfd.rst`, `doc/pump.rst`, `doc/filter.rst`, `doc/tvc.rst`, `doc/bias.rst` | each block's design and bench figures |
| `doc/logic.rst` | sequencer, registers, lock detector and modulator |
| `doc/failures/` | design failures met on the way, each with its cause and fix |
