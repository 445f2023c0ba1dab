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

The analog blocks are xschem schematics in `xschem/`, one leaf cell each, with the reason for each size beside its device, joined with a kit reference buffer and kit buffers at every logic signal in the hand-written core netlist `core/kedss_core.spice` (608 MOSFETs with the kit cells' own). The logic is synthesisable SystemVerilog in `rtl/`, cosimulated in ngspice through d_cosim on Icarus Verilog. The loop model `kedss/model.py` is a sampled, event-to-event model of the loop and its logic, with its parameters measured at each corner.

## Results

Every figure below is from the transistor schematics with estimated wire loads and the kit cells from their extracted layout (view: schematic); no block is drawn yet, so none is from an extracted layout. "CI" is `.ci/run` in a clean clone of commit 550d56f with an empty HOME on eight cores (eight benches at once), the machine otherwise idle: it took 1243 s of wall time and 7073 s of CPU time (117 minutes) in all, against the 140 CPU minutes budgeted, of which the sign-off's spec check took 994 s of wall time and its two faults 223 s, and ended `SIGNOFF OPEN` with exit 0, every failing row on `signoff/pending`. Its oscillator runs start from the operating point and load the buffer with the divider's clock input, so the figures that rest on the oscillator's curves moved a little from the CI run of 9b76847, and lock_frequency at fast moved from 6.85 to 28.0 ppm. By the file times of their run folders, the loop bench took the most time, about 870 to 1020 s of wall time a corner, then the search bench, about 460 to 590 s. The commits after 550d56f change documents, the pending list, a comment in `kedss/corebench.py`, the compensated trial's schematic `xschem/trial/vco.sch`, which no bench reads, and the vco bench's deck, whose start reading was rearranged without changing its runs (every figure and point identical at tt; slow and fast not rerun). Model figures are the loop model's (`kedss/model.py`) on parameters that its bench measured at the same corner in the same run; jitter figures are estimates from `.noise` and the ring's impulse sensitivity (`doc/jitter.rst`).

The whole loop on transistors took about 41 CPU minutes a corner with its preparation on an earlier machine, over the 30 minutes a corner that the specification allows it, so CI judges the lock rows on the specification's two stand-in runs: a settling run with the oscillator and divider behavioural, fitted to their transistor runs at the corner, and ten reference cycles on transistors alone from lock (`doc/loop.rst`).

| row | limit | tt | slow | fast | run and view |
|---|---|---|---|---|---|
| range_low: band 0's lowest frequency (vco.fmin_mhz) | at most 720 MHz | 511 | 387 | 681 | CI, vco bench |
| range_high: band 15's highest frequency (vco.fmax_mhz) | at least 960 MHz | 1419 | 1098 | 1766 | CI, vco bench |
| band_overlap (vco.overlap_pct) | at least 20% | 72.2 | 67.7 | 72.5 | CI, vco bench |
| tvc_sign: wrong decisions at ±1%, 20 mismatch samples (tvc.errors) | 0 | 0 | 0 | 0 | CI, tvc bench |
| the same: smallest decision margin | | 4.13 mV | 1.28 mV | 5.39 mV | CI, tvc bench |
| search_band: room around 960 MHz in the band the transistor search chooses (search.band_margin_pct) | at least 1% | 8.59 (band 10) | 4.71 (band 15) | 9.45 (band 5) | CI, search bench |
| search_band_lowest (project): bands above the lowest that runs 0.5% above the target | 0 | 0 | 0 | 0 | CI, search bench |
| search_decision_point (project): the converter's decision point in the core (search.decision_pct) | within ±0.5% | −0.17 | −0.19 | +0.22 | CI, search bench |
| lock_time: worst over 776 cold starts and retargets (model.lock_us) | at most 8 µs | 6.88 | 7.75 | 5.63 | CI, model |
| the same at slow: bias, search, acquisition, count | | | 0.40, 3.28, 0.80, 3.28 | | CI, model |
| the same in 1/8 steps with every band's Kvco at ×0.7 / ×1.3 (printed beside the row) | | 6.85 / 6.65 | 8.13 / 7.53 | 5.63 / 5.43 | CI, model |
| cycles the lock flag needs at nominal, ×0.7, ×1.3, against LOCK_CYCLES = 132 | | 67, 124, 75 | 102, 128, 99 | 62, 109, 53 | CI, model |
| phase_margin_normal (model.pm_normal_deg) | at least 50° | 62.2 | 61.0 | 60.1 | CI, model |
| phase_margin_boost (model.pm_boost_deg) | at least 50° | 61.8 | 61.9 | 61.7 | CI, model |
| phase_margin_kvco_spread (project): both margins with every band's Kvco at ×0.7 and ×1.3 (model.pm_spread_deg) | at least 50° | 53.1 | 55.8 | 48.1 (missed, pending) | CI, model |
| boosted_compliance (project): vctrl after every doubled pulse to the pump's doubled compliance (model.boosted_room_mv) | at least 0 mV | 96.1 | 119.7 | 128.8 | CI, model and pump DC run in the same bench |
| lock_flag_settled (project): cases whose lock flag rose before 40 ppm, with the Kvco ×0.7 and ×1.3 cases | 0 | 0 | 0 | 0 | CI, model |
| spread_depth (model.spread_depth_pct) | 0.45 to 0.55% | 0.502 | 0.502 | 0.501 | CI, model |
| jitter_integer, 10 kHz to 20 MHz (model.jitter_integer_ps) | at most 15 ps rms at slow | 10.4 | 13.43 | 8.4 | CI at slow; tt and fast from `make model-cases` on 6d5ce21; estimate |
| the same: the ring's share of the variance, ring L(1 MHz) at 960 MHz | | 96%, −89.5 dBc/Hz | 96.7%, −88.9 dBc/Hz | 97%, −90.6 dBc/Hz | as above; estimate |
| jitter_fractional, stretch (model.jitter_fractional_ps) | at most 50 ps rms | 45.7 | 32.5 | 54.1 (missed) | CI at slow; tt and fast from `make model-cases` on 6d5ce21; estimate |
| reference_spur (pump.spur_dbc) | at most −35 dBc | −71.2 | −67.3 | −76.7 | CI, pump bench |
| pump_static_charge (project): charge at zero phase error (pump.charge_max_fc) | within ±2 fC | 0.31 | 0.74 | −0.60 | CI, pump bench |
| pump_static_offset (project): that charge over the normal pump current (pump.offset_max_ns) | at most 0.1 ns | 0.014 | 0.039 | 0.021 | CI, pump bench |
| preset_error (project): vctrl and C1 from vpre after the preset (filter.preset_error_mv) | at most 5 mV | 0.023 | 0.058 | 0.001 | CI, filter bench |
| power at 960 MHz, fractional, core on transistors plus logic (loop_fractional.power_mw) | at most 22 mW at tt | 4.41 (core 3.83, logic 0.58) | | | CI, loop_fractional bench |
| lock_frequency(_typical): settling run, last 0.5 µs of 2 µs (loop.frequency_error_ppm) | at most 40 ppm | 3.52 | 24.7 | 28.0 | CI, loop bench, settling run |
| lock_phase(_typical): window less the largest phase error (loop.window_margin_ns) | at least 0 ns | 2.86 | 3.49 | 2.03 | CI, loop bench, settling run |
| ten cycles on transistors from lock: cycles a divided period, phase at edges 1 and 11 | 24, falling | 24, 1.50 → −0.12 ns | 24, 1.51 → +0.08 ns | 24, 1.51 → −0.23 ns | CI, loop bench |
| model_agreement: model against the ten cycles (loop.model_error_pct) | at most 20% | 1.3 | 2.2 | 1.7 | CI, loop bench and model |
| the same against the settling run (loop.settling_model_error_pct), started with the pfd held clear | | 3.2 | 2.6 | 3.0 | CI, loop bench and model |
| pfd_start_error (project): first pulse pair after en rises on a falling reference edge, less the phase error (pfd_start.start_error_ns) | within ±0.2 ns | 0.050 | 0.102 | 0.012 | CI, pfd_start bench |
| whole run on transistors, 2 µs: frequency error, window margin, model agreement | | 15.7 ppm, 2.91 ns, 3.8% | | | `make lock` on 4c9f94e |
| logic_failures, logic_cases, logic_reset (logic bench, cocotb and Icarus) | 0, at least 8, 0 | 0, 97, 0 | | | CI, logic bench (no corner) |
| held_band_drift (drift.margin_mv) | at least 0 mV | −100 (missed) | −100 (missed) | −100 (missed) | CI, drift bench; pending, comes with the compensated ring |
| held_band_worst: both lock points, from either end of temperature at either supply to the other end at either supply (drift.worst_margin_mv) | at least 0 mV | −100 (missed) | −100 (missed) | −100 (missed) | CI, drift bench; pending, comes with the compensated ring |
| setup_slack, hold_slack, route_violations | | not built | | | pending: the logic through the OpenROAD flow |

The faults: in CI's run `tests/faults/mash_stale_accumulator.patch` (the MASH's second stage fed the first accumulator's old value) made the logic bench fail 5 of 97 cases, and `tests/faults/filter_zero_resistor_half.patch` (the filter's zero resistor drawn at half its length) raised `jitter_integer` at slow from 13.43 to 18.52 ps; the sign-off found both caught.

| block figure | plan | tt | slow | fast | run |
|---|---|---|---|---|---|
| band step at vpre | 5.3 to 5.9% | 5.38 to 5.63% | 5.24 to 6.06% | 4.58 to 5.88% | CI, vco bench |
| oscillator power at 960 MHz | 3.5 mW | 2.07 | 1.63 | 2.79 | CI, vco bench |
| band 13 at vpre | at least 970 MHz at ss, −40 °C | 1184 MHz | 919 MHz | 1484 MHz | CI, vco bench |
| drift of the 960 MHz band at vpre, −40 to 125 °C with the supply falling / rising | within the rooms | −15.6 / −2.8% | −18.5 / −2.1% | −13.3 / −2.2% | CI, vco bench |
| drift that the rooms beside the lock points allow | | 2.1% | 0.2% | 2.3% | CI, vco bench |
| supply pushing, share of Kvco at vpre | | 371 MHz/V, 1.09 | 460 MHz/V, 1.64 | 270 MHz/V, 0.74 | CI, vco bench |
| Kvco at 0.5 V over Kvco at vpre | at least 0.6 | 0.43 | 0.54 | 0.34 | CI, vco bench |
| largest change of the 960 MHz band at vpre over the four ends of temperature and supply | within the rooms | 18.5% | 22.6% | 15.3% | CI, vco bench |
| 960 MHz band 0.3 µs after en, against a start from the operating point | within 0.1% | +0.004% | +0.017% | +0.002% | CI, vco bench |
| band of the loop run at vpre, Kvco there | about 300 MHz/V | 10, 332 | 15, 278 | 5, 353 | CI, loop bench |
| pump current, normal / doubled | 24 / 48 µA | 23.3 / 46.5 | 18.9 / 37.9 | 28.1 / 56.3 | CI, model bench |
| pump up/dn mismatch, 0.5 to 1.2 V | 5% | 0.80% | 0.60% | 0.98% | CI, pump bench |
| R, C1, C2 fitted to the filter's admittance | | 24.8 kΩ, 16.5 pF, 0.86 pF | 29.0 kΩ, 18.5 pF, 0.96 pF | 21.3 kΩ, 14.6 pF, 0.75 pF | CI, model bench |
| loop unity gain, normal / doubled pump | about 1 MHz | 1.15 / 2.41 MHz | 0.76 / 1.99 MHz | 1.28 / 2.77 MHz | CI, model |
| pfd window, late / early, in front of the kit buffers | 2.8 ns, 2.0 to 4.5 ns | 3.14 / 2.92 ns | 4.02 / 3.58 ns | 2.27 / 2.05 ns | CI, model bench |
| pfd reset pulse | | 0.49 ns | 0.70 ns | 0.36 ns | CI, model bench |
| TVC decision point (tvc testbench) | within 1% | −0.13% | −0.14% | +0.11% | CI, model bench |
| bias settling | 0.3 µs | 0.110 µs | 0.123 µs | 0.095 µs | CI, model bench |
| divider_count (project): miscounts at 1.3 GHz, p = 0 to 15 and changing (divider.count_errors) | 0 | 0 | 0 | 0 | CI, divider bench |
| divider_headroom (project): highest clock counted right with p changing every cycle over the ring's top (divider.headroom_pct) | at least 10% | 84.9 (2624 over 1419 MHz) | 107.7 (2280 over 1098 MHz) | 71.1 (3020 over 1766 MHz) | CI, divider bench |
| core MOSFETs, kit cells included | under 600 | 608 (pending) | | | CI, loop bench |

The settling run at tt from CI is plotted in `doc/plots/settling_tt.png`, the whole transistor run at tt with the model's phase errors over it in `doc/plots/lock_tt.png` (`make lock` on 4c9f94e), the phase noise by source at slow in `doc/plots/phase_noise_slow.png` (`make model-cases` on 6d5ce21, estimate), and the oscillator's tuning curves in `doc/plots/vco_tuning.png`. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Use

The two commands below do all the set-up that the project needs on a machine with the tools listed under Tools (they install the Python packages of `requirements.txt` first).

| command | what it does |
|---|---|
| `make lock` | the main job: builds the netlists and the cosimulated logic, then runs the whole loop on transistors at the typical corner (bench `loop` with `KEDSS_LOOP_RUN=transistor`, about 45 CPU minutes), prints its figures with the model's agreement over the whole run, and writes the lock transient with the model overlaid to `doc/plots/lock_tt.png` |
| `make check` | the tests: builds everything, runs the project's tests (`pytest`), then `signoff run signoff/kedss.toml` whole with as many benches at once as `nproc` gives, and prints `signoff/pending`. `.ci/run` calls it and prints its wall time, its total CPU time and the cores it ran on |

One bench at one corner runs with `signoff sim signoff/kedss.toml BENCH --corner tt` (benches: vco, outbuf, divider, pfd, pfd_start, pump, filter, tvc, bias, search, drift, loop, model, loop_fractional, logic). `make settling` runs the loop bench's stand-in runs at tt, as CI does, and plots the settling run; `make lock-corners` runs the whole loop on transistors at slow and fast; `make model-cases` runs the model bench at every corner with the jitter estimate everywhere, writes the logic bench's corner tables to `tests/cases/` and the phase noise plot; `make crossings` runs each block's shortest bench at four corners beyond sign-off's three.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus d_cosim library, xschem, Icarus Verilog 13, Yosys with `read_slang`, OpenSTA, Python 3.11, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` is the project's sign-off. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | failing cases found in the plan and in the first loop, with the fix and the test or run that covers each |
| `doc/model.rst` | the loop model as a reference manual: equations, parameters with their source, results per corner |
| `doc/loop.rst` | loop design, the loop bench's runs, model agreement, and bring-up from behavioural blocks to transistors |
| `doc/jitter.rst` | the jitter estimate from the ring's impulse sensitivity and the blocks' noise, with each source's share |
| `doc/power.rst` | the power of the core on transistors and of the synthesised logic |
| `doc/logic.rst` | sequencer, registers, lock detector, modulator and triangle, their benches and mutations |
| `doc/vco.rst`, `doc/divider.rst`, `doc/pfd.rst`, `doc/pump.rst`, `doc/filter.rst`, `doc/tvc.rst`, `doc/bias.rst` | each block's design, bench figures and crossing corners |
| `doc/failures/` | design failures met on the way, each with its cause and fix |
