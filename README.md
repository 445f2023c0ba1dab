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

The analog blocks are xschem schematics in `xschem/`, one leaf cell each, joined with a kit reference buffer and kit buffers at every logic signal in the hand-written core netlist `core/kedss_core.spice`. The logic is synthesisable SystemVerilog in `rtl/`, cosimulated in ngspice through d_cosim on Icarus Verilog.

## Results

RESULTS_TABLE

Figures come from the transistor schematics (view "schematic") with estimated wire loads, unless the table says otherwise. No block is drawn yet, so no figure is from an extracted layout. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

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
