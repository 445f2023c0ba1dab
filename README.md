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

The analog blocks are xschem schematics in `xschem/`, one leaf cell each (written by the generators in `tools/schematics/`, which `make schematics` reruns), joined with a kit reference buffer and kit buffers at every logic signal in the hand-written core netlist `core/kedss_core.spice`. The logic is synthesisable SystemVerilog in `rtl/`, cosimulated in ngspice through d_cosim on Icarus Verilog.

## Results

Every figure below is from the transistor schematics with estimated wire loads (view: schematic). Runs: "CI" is `.ci/run` in a clean clone of commit 9aa8b80 with an empty HOME, run here with six sign-off jobs at a time (`JOBS=6`; the default is 2); "loop fast" is `signoff sim signoff/kedss.toml loop --corner fast` on commit 23461f6, because in that CI run the fast main run passed the 30 minutes of wall time the bench then allowed (now 75, with the CPU budget held by an iteration count); "block" is the block's own bench run with `signoff sim` at each corner while it was designed. The CI run ended SIGNOFF OPEN in 64 minutes.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, band 0 lowest (vco.fmin_mhz) | at most 720 MHz | 511 | 387 | 681 | CI |
| range_high, band 15 highest (vco.fmax_mhz) | at least 960 MHz | 1419 | 1098 | 1766 | CI |
| band_overlap (vco.overlap_pct) | at least 20% | 72.2 | 67.7 | 72.5 | CI |
| tvc_sign, wrong decisions in 20 mismatch samples (tvc.errors) | 0 | 0 | 0 | 0 | CI |
| the same, smallest decision margin | none | 5.27 mV | 3.90 mV | 6.65 mV | CI |
| search_band, room around 960 MHz in the chosen band (search.band_margin_pct) | at least 1% | 9.2 | 5.5 | 10.2 | CI |
| reference_spur (pump.spur_dbc) | at most −35 dBc | −50.1 | −46.4 | −65.0 | CI |
| lock_frequency_typical and lock_frequency (loop.frequency_error_ppm) | at most 40 ppm | 30.0 | 1.6 | 17.9 (loop fast) | CI |
| lock_phase_typical and lock_phase (loop.window_margin_ns) | at least 0 ns | 2.85 | 3.49 | 2.06 (loop fast) | CI |
| phase error at edge 1, doubled pulses (loop.start_phase_ns, loop.boosted_pulses) | | 3.00 ns, 1 | 3.00 ns, 1 | 3.00 ns, 5 (loop fast) | CI |
| held_band_drift, the project's row (drift.margin_mv) | at least 0 mV | −100 (missed) | −100 (missed) | −100 (missed) | CI |
| lock_time, phase margins, jitter, spread depth, model agreement | | pending | | | model not built |
| power, logic bench, reset test, slack, routing | | pending | | | not built |

| block figure | plan | tt | slow | fast | run |
|---|---|---|---|---|---|
| band step | 5.3 to 5.9% | 5.38 to 5.62% | 5.24 to 6.06% | 4.58 to 5.88% | CI |
| Kvco in the band holding 960 MHz | about 300 MHz/V | 329 (band 10) | 275 (band 15) | 340 (band 4) | CI (loop bench) |
| oscillator power at 960 MHz | 3.5 mW | 2.07 | 1.63 | 2.79 | block |
| loop CPU, iterations a simulated µs and projected CPU minutes | 30 min a corner | 208,360, 27.6 | 196,110, 26.0 | 218,860, 29.0 | CI |
| pfd window, lead / lag at the pfd's inputs | 2.8 ns, 2.0 to 4.5 ns | 3.03 / 3.17 ns | 3.77 ns (smaller side) | 2.19 ns (smaller side) | block (slow and fast before the pump's drives were gated) |
| pfd reset pulse | | 0.30 ns | 0.43 ns | 0.23 ns | block |
| pump current, normal / boosted | 24 / 48 µA | 23.1 / 46.2 | 18.9 / 37.7 | 27.9 / 55.9 | CI (normal), block (boosted) |
| pump up/dn mismatch, 0.5 to 1.2 V | 5% | 1.18% | 1.25% | 1.62% | CI |
| filter preset error after 200 ns | 5 mV | 4.9 mV | 50.3 mV | 0.8 mV | block |
| divider miscounts at 1.3 GHz, p = 0 to 15 and changing | 0 | 0 | 0 | 0 | block |
| bias settling | 0.3 µs | 0.080 µs | 0.093 µs | 0.063 µs | block |
| core MOSFETs, kit cells included | under 600 | 572 | | | CI |

The lock transient at tt is in `doc/plots/lock_tt.png` and the oscillator's tuning curves in `doc/plots/vco_tuning.png`. No block is drawn yet, so no figure is from an extracted layout. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Use

The two commands below do all the set-up that the project needs on a machine with the tools listed under Tools (they install the Python packages of `requirements.txt` first).

| command | what it does |
|---|---|
| `make lock` | the main job: builds the netlists and the cosimulated logic, then runs the loop on transistors at the typical corner (bench `loop`), prints its figures and writes the lock transient to `doc/plots/lock_tt.png` |
| `make check` | the tests: builds everything, runs the project's tests (`pytest`), then `signoff run signoff/kedss.toml` whole, and prints `signoff/pending`. `.ci/run` calls it |

One bench at one corner runs with `signoff sim signoff/kedss.toml BENCH --corner tt` (benches: vco, outbuf, divider, pfd, pump, filter, tvc, bias, search, loop).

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
