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

Every figure below is from the transistor schematics with estimated wire loads (view: schematic). Runs: "CI" is `signoff run signoff/kedss.toml` in a clean clone of commit 8c4c8bd, which was stopped after its block benches and before its loop runs finished; "loop tt" is `signoff sim signoff/kedss.toml loop --corner tt` on the final commit; "block" is the block's own bench run with `signoff sim` at each corner while it was designed.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, band 0 lowest (vco.fmin_mhz) | at most 720 MHz | 518 | 383 | 708 | CI |
| range_high, band 15 highest (vco.fmax_mhz) | at least 960 MHz | 1418 | 1096 | 1765 | CI |
| band_overlap (vco.overlap_pct) | at least 20% | 72.8 | 65.4 | 77.1 | CI |
| tvc_sign, wrong decisions in 20 mismatch samples (tvc.errors) | 0 | 0 | 0 | 0 | CI |
| the same, smallest decision margin | none | 5.27 mV | 3.90 mV | 6.65 mV | CI |
| search_band, room around 960 MHz in the chosen band (search.band_margin_pct) | at least 1% | 8.8 | 5.3 | 11.1 | CI |
| reference_spur (pump.spur_dbc) | at most −35 dBc | −49.6 | −45.2 | −54.7 | CI (fast: block) |
| lock_frequency_typical (loop.frequency_error_ppm) | at most 40 ppm | 136 (missed) | pending | pending | loop tt |
| lock_phase_typical (loop.window_margin_ns) | at least 0 ns | 2.80 | pending | pending | loop tt |
| held_band_drift, the project's row (drift.margin_mv) | at least 0 mV | −100 | not run | not run | CI |
| lock_time, phase margins, jitter, spread depth, model agreement | | pending | | | model not built |
| power, logic bench, reset test, slack, routing | | pending | | | not built |

| block figure | plan | tt | slow | fast | run |
|---|---|---|---|---|---|
| band step | 5.3 to 5.9% | 5.28 to 5.51% | 5.62 to 6.55% | 4.48 to 4.94% | CI |
| Kvco in the band holding 960 MHz | about 300 MHz/V | 325 | 279 | 348 | CI |
| oscillator power at 960 MHz | 3.5 mW | 2.15 | 1.63 | 2.82 | CI |
| pfd window | 2.8 ns, 2.0 to 4.5 ns | 3.03 ns | 3.77 ns | 2.19 ns | block |
| pfd reset pulse | | 0.31 ns | 0.43 ns | 0.23 ns | block |
| pump current, normal / boosted | 24 / 48 µA | 23.1 / 46.2 | 18.9 / 37.7 | 27.9 / 55.9 | block |
| pump up/dn mismatch, 0.5 to 1.2 V | 5% | 1.19% | 1.25% | 1.62% | block |
| filter preset error after 200 ns | 5 mV | 4.9 mV | 50.3 mV | 0.8 mV | block |
| divider miscounts at 1.3 GHz, p = 0 to 15 and changing | 0 | 0 | 0 | 0 | block |
| bias settling | 0.3 µs | 0.080 µs | 0.093 µs | 0.063 µs | block |
| core MOSFETs, kit cells included | under 600 | 554 | | | loop tt |

No block is drawn yet, so no figure is from an extracted layout. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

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
| `doc/divider.rst`, `doc/pfd.rst`, `doc/pump.rst`, `doc/filter.rst`, `doc/tvc.rst`, `doc/bias.rst` | each block's design and bench figures (the oscillator's note is not written yet) |
| `doc/logic.rst` | sequencer, registers, lock detector and modulator |
| `doc/failures/` | design failures met on the way, each with its cause and fix |
