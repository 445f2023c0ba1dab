Power
=====

The specification limits the power to 22 mW at the typical corner, at 960 MHz in fractional mode, on transistors in a whole-loop run. The figure ``power_mw`` of the bench ``loop_fractional`` (``benches/loop_fractional.py``) is the sum of two parts, each printed on its own:

- ``core_power_mw``, the supply power of the core netlist on transistors, every analog block and kit cell included, in a fractional lock run with the logic cosimulated.
- ``logic_power_mw``, the power of ``kedss_logic`` from OpenSTA on its synthesised netlist at tt.

The bench runs at tt alone (``signoff sim signoff/kedss.toml loop_fractional --corner tt``).

Fractional run
--------------

The deck is the loop bench's: the core netlist ``core/kedss_core.spice``, the reference from a 100 Ω source with 0.3 ns edges into the kit clock buffer, 200 fF on ``clk_out``, and the logic cosimulated through ``benches/cosim/kedss_logic_cosim.spice`` in the wrapper ``benches/cosim/kedss_cosim_fractional.sv``. The wrapper starts the logic as the loop wrapper does, with the target word taken from the command line. The band, the lock voltage and Kvco come from the loop bench's own measurements on the oscillator at the corner.

The target is N = 23.9375 (957.5 MHz). A fraction nearer 1, such as 0.99, leaves the MASH at 24 for runs of ten and more divided periods after its accumulators are cleared, so an eight-period window could see no fractional ratio at all. With 15/16 the ratio moves between 23 and 25 every few periods.

The run starts in lock in the same way as the loop bench's ten cycles on transistors. A run of 87.5 ns with the pump off and the modulator held at round(N.frac) = 24 gives the phase of the divided clock and the frequency of the core's own oscillator, and the lock voltage is corrected for it with Kvco. In the main run the first reference edge falls on a divided edge, so the phase error starts at zero. The wrapper lets go of the pump and of the modulator's hold together, at the falling edge of the clearing pulse just before that edge. The MASH therefore starts from cleared accumulators at the first closed-loop edge, and the divided edges then move around the reference by its quantisation phase, within about one oscillator period.

Power is taken over eight whole reference periods (0.2 µs), starting two periods after the first closed-loop edge. Each period's power is the supply voltage times the charge drawn from the one ``vdd`` source over that period, divided by the period. The current is integrated as linear between the simulator's time points. The bench fails unless the oscillator cycles counted in the divided periods of the window differ (the modulator is running), every reference edge of the window has a divided edge within 2.0 ns (the plan's smallest window), and the block currents below add up to the total within 0.1%.

The bench writes a copy of the core netlist in which every instance takes ``vdd`` through a zero-volt source of its own group, one group for each leaf cell and one for each kit cell type. The circuit is unchanged, and the same copy is used for the run with the pump off and for the main run.

Logic
-----

Yosys reads the RTL listed in the Makefile's ``LOGIC_RTL`` with ``read_slang``, synthesises ``kedss_logic`` flattened, and maps it to ``sky130_fd_sc_hd`` from the tt Liberty (``tt_025C_1v80``), with the lpflow and probe cells left out as in the kit's stock flow. The activity comes from a gate-level run of that netlist in Icarus (``benches/logic_activity.sv``) with the kit's functional Verilog models and unit delays. Both clocks run at 40 MHz, the target word is written through the register bus once the synchronised resets have let go and is read back, the first search frame fires and ``outside`` stays low, so the sequencer reaches LOCK on its own. The run fails unless ``p`` takes more than one value in LOCK. The dump covers the 1000 divided periods after the lock flag rises.

The gate-level run uses N = 23.99, not the analog run's 23.9375, because 15/16 leaves the low 16 bits of both accumulators constant. The same RTL gave 0.515 mW at 23.9375, 0.578 mW at 23.99, 0.596 mW at 18.3 and 0.490 mW at 24.0 (the logic's part of the bench run alone, at each word). OpenSTA (``benches/logic_power.tcl``) reads the dump with ``read_vcd``, with the reference and divided clocks both at 25 ns, and ``report_power`` gives the total. The bench fails if synthesis fails, a cell other than the kit's is left, the gate-level run does not reach LOCK, any pin is left without an activity, or the report's total is missing or does not add up. ``logic_toggles_per_cycle`` is the mean number of transitions per net bit and per clock cycle in the dump.

Results
-------

Run: ``signoff sim signoff/kedss.toml loop_fractional --corner tt`` on a copy of 64713d8 with both runs bounded at 30 steps a cycle, the bench as CI runs it (see Step bound), view: schematic.

=====================================  ===============  =============
part                                   plan at 960 MHz  measured (mW)
=====================================  ===============  =============
vco                                    3.5              2.086
outbuf (with 200 fF on ``clk_out``)    2                0.883
divider                                2.5              0.120
pfd                                    0.4 with pump    0.030
pump                                                    0.185
filter                                                  0.000
tvc (idle, in reset)                   0.3              0.185
bias                                   0.4              0.278
kit interface buffers (buf_1)          0.3              0.034
reference buffer (clkbuf_4)                             0.027
core, ``core_power_mw``                                 3.829
logic, ``logic_power_mw``              about 0.5        0.577
total, ``power_mw``                    about 10         4.406 (limit 22)
=====================================  ===============  =============

The filter's ``vdd`` feeds the inverter of its preset switches and the bodies of their pfets, and carries only leakage (the bench prints −0.04 µW, within the sum's rounding). At 960 MHz the parts that scale with frequency would draw about 0.3% more than at 957.5 MHz.

=================================  =========
figure                             value
=================================  =========
band, Kvco                         10, 334 MHz/V
lock voltage (oscillator bench)    0.852 V
oscillator over the window         957.89 MHz (+410 ppm)
ratios counted in the window       23 to 25
largest phase error in the window  0.71 ns
logic toggles per bit and cycle    0.063
=================================  =========

The first half of the window gave 3.837 mW and the second half 3.821 mW (0.40% apart), and single periods ranged from 3.806 to 3.840 mW.

Averaging window
----------------

In the run of commit 9f7c9e4 (band 9, before the bias was held at its operating point from the start), the first half of the window gave 3.777 mW and the second half 3.790 mW (0.33% apart), and single periods ranged from 3.754 to 3.802 mW. The table below is read from that run's traces.

======  ==========  ===========  ========  ========  ===========  ==============
period  core (mW)   vco (mW)     divider   pump      tvc          ratio counted
======  ==========  ===========  ========  ========  ===========  ==============
1       3.754       2.175        0.125     0.081     0.129        24
2       3.772       2.177        0.125     0.094     0.131        24
3       3.787       2.178        0.125     0.105     0.133        24
4       3.797       2.179        0.122     0.113     0.135        23
5       3.779       2.171        0.112     0.117     0.137        25
6       3.802       2.178        0.121     0.121     0.138        23
7       3.777       2.172        0.112     0.122     0.139        25
8       3.801       2.179        0.116     0.123     0.140        23
======  ==========  ===========  ========  ========  ===========  ==============

The modulator moves the divider's power by about 10% and the oscillator's by 0.4% from one period to the next, which the eight periods average well. The difference between the halves comes mostly from the pump and the tvc, which are still starting. The pump is off until the release, so its mirrors start from zero at that edge. The bias cell restarts as well. At the operating point the bridges give 0 V, so the kit buffer in front of the bias cell's enable pulls ``ben`` from its initial condition down to 0.05 V within 0.1 ns, before the logic's first output reaches it, and ``ben`` is back above 1.6 V by 0.5 ns (a 30 ns run of the deck of bec40e4 with ``ben`` traced, and the bias current of 9f7c9e4 dips in the same way). The bias current then reaches its level only 50 to 85 ns after the start, before the window. From the per-period values the pump and the tvc would add about 0.02 mW once settled (an estimate), which leaves the total near 4.4 mW against the limit of 22 mW. A window that starts after they settle would cost about 0.8 CPU seconds for each extra nanosecond.

Step bound
----------

Both transient runs are bounded at 30 steps an oscillator cycle, the bound of the loop bench's ten cycles on transistors, where they were bounded at 50 before. The ring runs about 0.3% slower at that bound, and the run with the pump off corrects the lock voltage for it as before. At tt the core's power moved from 3.824 to 3.829 mW and ``power_mw`` from 4.401 to 4.406 mW (+0.1%), and the bench's CPU time fell from 521 to 363 s (run with the pump off 88 s, main run 213 s). Runs: the bench in CI's sign-off of a clean clone of 8995ccd at 50 steps, and ``signoff sim signoff/kedss.toml loop_fractional --corner tt`` on a copy of 64713d8 with the bound at 30, view: schematic. Band 10 at tt in both, Kvco 334 MHz/V, lock voltage 0.852 V.

CPU
---

The core costs about 204,400 Newton iterations per simulated microsecond in this run. Before the main run the bench projects its cost from the iterations of the run with the pump off at 3.86 ms an iteration (248 s), and stops if that exceeds 6 minutes.

=========================================  ======
step                                       CPU s
=========================================  ======
logic: Yosys, Icarus, OpenSTA              6.5
band and lock voltage (oscillator points)  64.4
run with the pump off (87.5 ns)            78.4
main run (313 ns)                          247.1
bench                                      400.2
=========================================  ======

The CPU time of the same iterations varies with the load of the machine. Two runs of commit bec40e4 (band 10, before the bias cell's push-pull buffer) took 417 s and, with other simulations at a load average of about 5 on 8 cores, 485 s.

Not run
-------

Only the typical corner is run, as the specification sets for this row. Every figure is from the schematic with estimated wire loads, since no block is drawn yet. The logic's figure has no clock tree and no wires (the netlist is not placed), its output ports carry no load, so the charge into the inputs of the core's kit buffers (about 2 fF each) is left out, and the spread is off in both parts.
