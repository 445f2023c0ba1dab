Loop
====

Design
------

The loop is a third-order charge-pump PLL. The pump drives a series resistor R and capacitor C1 with a small capacitor C2 across them, and the oscillator gain is set per band. With the values below the sampled open-loop gain crosses unity at 1.15 MHz with the normal pump and 2.41 MHz with the doubled pump at tt, with phase margins of 62° and 62° (model bench; the model document gives every corner).

.. list-table::
   :header-rows: 1

   * - item
     - value
     - source
   * - pump current
     - 24 µA, 48 µA boosted
     - pump cell
   * - R, C1, C2
     - 24.8 kΩ, 16.5 pF, 0.86 pF at tt
     - filter cell, fitted to its admittance (model bench)
   * - zero, pole
     - 0.39 MHz, 7.9 MHz
     - 1/(2π R C1), 1/(2π R C1 C2 / (C1 + C2))
   * - Kvco at 960 MHz
     - 326 MHz/V (band 10)
     - model bench, tt, schematic
   * - unity gain, normal pump
     - 1.15 MHz
     - sampled open-loop gain (model bench, tt)

A start from a frequency error and a phase error of the same sign settles fastest, because the two tails partly cancel. With the first filter (20 kΩ, 31 pF), whose closed loop had a pair of poles near 3 Mrad/s with a damping factor close to 1, a hand simulation of the sampled loop (the pump charge per reference cycle into R, C1 and C2, and the oscillator phase integrated over the cycle) gave these figures for the loop run's start, averaged over the last 0.5 µs of 2 µs. The start was kept when the filter changed to its present values (see the failure notes):

.. list-table::
   :header-rows: 1

   * - start: vctrl and C1 offset, phase of the divided clock
     - frequency error
     - largest phase error
   * - −20 mV, 3 ns late
     - −16 ppm
     - 12 ps
   * - +20 mV, 3 ns late
     - −246 ppm
     - 161 ps
   * - −20 mV on vctrl alone, 3 ns late
     - −128 ppm
     - 84 ps

The loop run therefore starts with vctrl and C1 both 20 mV below the lock voltage, which is the state the preset leaves when vpre lies below lock, and with the divided clock 3 ns late, so the first pump pulse lies outside the window and is doubled.

Loop bench
----------

``benches/loop.py`` is the command bench ``loop``. At each corner it first measures what the start needs, on the corner's transistors: vpre from the bias cell loaded by the pump and the tvc, the oscillator (with its buffer, the divider as load and the core's wire loads) at vpre in short stepped runs, band by band, to find the lowest band above 960 MHz at vpre, the band the model's search stops on, three points of that band's tuning curve in one stepped run for the lock voltage and Kvco, and the pfd window. Without the wire loads band 14 at slow read above 960 MHz, while the core ran it 1.5% slow and the search and the model both stop on band 15; at fast band 4 runs within 0.2% of 960 MHz at vpre, and the walk took band 5, as the transistor search did in some runs. The window is bisected over 1.5 to 5.0 ns, which holds the plan's range of 2.0 to 4.5 ns with room, in four halvings (0.22 ns) for each sign of the phase error, each step a 75 ns run of the pfd with its kit buffers, loaded by the pump and filter and read at mid-cycle after the third reference edge, and the smaller side is kept. The ends of the interval are not run; a bisection whose steps all read inside, or all outside, fails, so a window outside 1.5 to 5.0 ns stops the bench. The bias operating point, inner nodes included, is kept from the vpre run, and every core run starts with an ``.ic`` that holds the bias cell there (``CoreBench.bias_start``): without it the core's operating point had the bias cell off, and its start-up took about 100 ns to bring the pump's current back, which put the ten cycles on transistors 30 to 50% away from the model.

The whole loop on transistors costs about 41 CPU minutes a corner with its preparation, of which the 2 µs run takes 27. That is over the 30 minutes a corner that the specification allows, and three corners of it took CI past its time limit. By default the bench therefore makes the specification's two stand-in runs, which take about 15 CPU minutes a corner with the same preparation:

- **Settling run.** The core netlist with the oscillator, its buffer and the divider replaced by a phase integrator. A behavioural current charges 1 nF with the oscillator's frequency offset from 960 MHz, so the node holds the excess phase in oscillator cycles, and a behavioural source gives the divided clock, with edges of about 0.1 ns, where the total phase passes a multiple of 24. Every other block, the kit buffers, the wire-load estimates and the cosimulated logic are the same as in the transistor run. The oscillator's curve is the chosen band's frequency on the oscillator's own bench at the corner (the oscillator with its buffer, the divider's clock input as load and the core's wire loads), at seven control voltages within 0.25 V of the core's lock voltage, in one stepped run, interpolated linearly between them. With the wire loads the curve reads within 0.05% of the core's own ring (959.5 MHz at the voltage where the core ran 960 MHz at tt), so it is taken as measured. The divider's delay is left out, because it only shifts the divided clock's phase, which the start takes out. The run starts 20 mV below the curve's own lock voltage (``settling_vlock_v``) and 3 ns late, and lasts 2 µs with steps of at most 0.1 ns. With the first filter the slow corner had not settled after 2 µs, so the run lasted 3 µs and then 2.5 µs. With the present filter runs of 2 µs read 1.1, 2.9 and 1.7 ppm over their last 0.5 µs at tt, slow and fast, with the phase error under 0.1 ns from 0.8 µs on, while a run of 1.6 µs read 50.8 ppm at tt, where the tail near the loop's zero was still moving (see the failure notes, also for the steps of 0.2 and 0.15 ns). It gives ``frequency_error_ppm`` and ``window_margin_ns`` over its last 0.5 µs, ``start_phase_ns`` and ``boosted_pulses``. Its lock transient goes to ``lock.png``.
- **Ten cycles on transistors.** The whole core starts at the lock voltage with C1 at the same voltage and the divided clock 1.5 ns late at edge 1, and runs ten reference cycles. A run with the pump off first gives the divided clock's phase and the oscillator's frequency, and the lock voltage is corrected by that frequency for the core's own loads. Both runs are bounded at 30 steps an oscillator cycle, as in the search bench: the ring then runs about 0.23% slower than at 50 (947.5 against 949.7 MHz at tt before the correction), which the correction takes out because both runs share the bound, and at tt the counts, the correction and the model's agreement were those of 50 steps (24, 1.66 against 1.68 ns, 2.9 against 3.8%) at 0.77 of the CPU time. The bench prints the oscillator cycles counted in each divided period (``count_min``, ``count_max``), the phase error at edges 1 and 11, how far it moved toward zero (``correction_ns``) and the change of vctrl (``vctrl_step_mv``). It fails unless every count is 24 and the phase error fell. It also prints the Newton iterations of this run a simulated microsecond (``in_lock_iterations_per_us``); the whole transistor run makes its own projection at 50 steps a cycle (below).
- **Model agreement.** The model (``kedss/model.py``) runs from the state at edge 1 of the ten cycles, with vctrl and C1 read there, the phase error at edge 1 and the doubled pump where the logic set it, on parameters measured in the same bench: the band's curve scaled to the frequency the core's ring gave at the ten cycles' step bound (for the settling run, the curve as its oscillator follows it), the pump's currents about the lock voltage, R, C1 and C2, the window and the reset pulse. ``model_error_pct`` is the largest difference of the phase errors at the eleven edges, as a share of the step at edge 1 (the plan's definition), and ``settling_model_error_pct`` is the same over the settling run's 80 edges from its start. ``tests/test_model.py`` shows that a doubled pump current or Kvco moves the figure past 20%.

With ``KEDSS_LOOP_RUN=transistor`` in its environment the bench makes the whole transistor run in their place. ``make lock`` runs it at tt and ``make lock-corners`` at slow and fast.

Start of a run
--------------

The core netlist runs with the logic cosimulated in the loop wrapper (``benches/cosim/kedss_cosim_loop.sv``), which starts in BOOST at the chosen band with N = 24.0. The start needs care in three places, in every run of the bench:

- At the operating point every bridge output is 0 V, so the core's side of each logic buffer gets an initial condition at the level the logic drives from its first event (bias and oscillator enabled, band, p = 8). Without it the bias starts from off, which took the first 0.3 µs of the run.
- The pfd's two flip-flops pair whatever edges come first. A divided edge that falls before the first reference edge leaves the pfd one edge out of step, and the loop then sees a 22 ns error instead of 3 ns. The reference source therefore gives one short pulse after the last divided edge before the run's first reference edge. That pulse either clears a pending dn or sets up, and in both cases the first divided edge after the first reference edge leaves the pfd reset.
- The wrapper holds the pump off until the falling edge of the clearing pulse, so the first pump pulse is the one at reference edge 1, with the divided clock late by the set phase at the pfd's inputs (the start takes off the delay of the reference's edge and clkbuf, measured in the run with the pump off). The logic sets boost at each falling edge from the pfd's outside, and at the first falling edges it reads the state the pfd's flip-flops left at the operating point, so the pulse at edge 1 is doubled.

The run with the pump off has the reference running at its own phase. The pump's switches are gated by its enable, so a disabled pump leaves ``vctrl`` alone and that run follows the next one exactly up to the clearing pulse.

Whole run on transistors
------------------------

Two runs of 0.1 µs and 0.2 µs with the pump off give the divided clock's phase and the lock voltage with the core's loads, and the difference of their Newton iteration counts gives the iterations a simulated microsecond. The main run is projected at 3.86 ms an iteration, the cost of the core on the tt main run, and the bench stops if that exceeds 30 CPU minutes. A count makes the decision the same on every machine; the difference of two timed runs read 659 and 956 CPU seconds a microsecond on two runs of the same commit at tt. The main run lasts 2 µs from the first reference edge, with trap integration and at most 1/(50 × 960 MHz) a step, and prints the same figures as the settling run, with the MOSFET count of the core and the CPU seconds per simulated microsecond.

Three settings keep the transistor runs affordable. XSPICE lowers trtol to 1 in any circuit with a bridge, which roughly doubled the number of time points of the whole core; ``set xtrtol=7`` restores the default, and the step stays bounded at 50 a VCO cycle. Device bypass (``.options bypass=1``) skips the evaluation of devices whose terminal voltages have not moved, which cut the load time by a fifth in a 40 ns test. The KLU sparse solver (``.options klu``) took a 60 ns start of the core from 45.6 s to 35.5 s of transient time.

Results
-------

The stand-in runs, which CI makes:

=============================  ================  ================  ================
figure                         tt                slow              fast
=============================  ================  ================  ================
band, Kvco (MHz/V)             10, 329           15, 277           5, 355
window (ns)                    2.92              3.58              2.05
settling run
``settling_vlock_v``           0.856             0.761             0.870
``frequency_error_ppm``        12.8 (limit 40)   0.20              0.32
``window_margin_ns``           2.86              3.54              2.03
``start_phase_ns``             2.96              2.12              2.94
``boosted_pulses``             1                 0                 2
``settling_model_error_pct``   2.1               52.3              2.5
settling run, CPU s            225               309               353
ten cycles on transistors
``count_min``, ``count_max``   24, 24            24, 24            24, 24
phase at edges 1 and 11 (ns)   1.50, −0.20       1.50, −0.02       1.51, −0.30
``correction_ns``              1.70              1.51              1.80
``vctrl_step_mv``              6.2               6.0               6.3
core oscillator (MHz)          958.8             959.1             959.2
lock voltage on the core (V)   0.862             0.768             0.873
``model_error_pct``            1.9 (limit 20)    3.8               2.5
ten cycles, CPU s              188               183               299
=============================  ================  ================  ================

Run: CI's sign-off in a clean clone of d6a41ca (two cores, two jobs at a time), schematic with the kit cells extracted. The core oscillator's frequency is the one the ten cycles' run with the pump off gave at the lock voltage of the stepped curve, at 30 steps a cycle. The plot ``doc/plots/settling_tt.png`` is the settling run at tt from that run. In that run the settling run at slow started with a long first pump pulse and reached edge 1 2.1 ns late, not 3 ns, so its model comparison read 52%, while the ten cycles there agreed within 3.8%. At tt the settling run's last 0.5 µs reads 12.8 ppm, where runs with the lock voltage of the three-point curve read 1.1 ppm: the tail near the loop's zero is still moving at 2 µs at tt.

The pfd now holds its flops reset while the pump enable is low, and the settling run has no device bypass (see the failure notes). The loop bench run alone with ``signoff sim`` on commit ab645bd (at slow from the working tree just before that commit, with the same bench and cells), schematic with the kit cells extracted, gave:

=============================  ================  ================  ================
figure                         tt                slow              fast
=============================  ================  ================  ================
``frequency_error_ppm``        3.4 (limit 40)    24.6              6.9
``window_margin_ns``           2.86              3.49              2.03
``start_phase_ns``             2.97              3.00              2.96
``boosted_pulses``             0                 0                 2
``settling_model_error_pct``   3.0 (limit 20)    2.6               3.3
``model_error_pct``            1.6               1.9               2.8
settling run, CPU s            73                69                93
=============================  ================  ================  ================

``model_error_pct`` is that of the ten cycles on transistors. At slow the settling run's phase error reaches its offset of −0.09 ns at about 0.5 µs and then still moves by about 12 ps in the last 0.5 µs, which is the 24.6 ppm.

The whole transistor run, which ``make lock`` and ``make lock-corners`` make:

=========================  ================  ================  ==================
figure                     tt                slow              fast
=========================  ================  ================  ==================
``frequency_error_ppm``    15.7 (limit 40)   1.6               17.9
``window_margin_ns``       2.91              3.49              2.06
``start_phase_ns``         3.00              3.00              3.00
``boosted_pulses``         1                 1                 5
``model_error_pct``        3.82              not run           not run
band, Kvco (MHz/V)         10, 334           15, 275           4, 340
window (ns)                2.91              3.69              2.11
iterations a µs            205,260           196,110           218,860
projected CPU minutes      27.2              26.0              29.0
main run, CPU s            1796              1642              1689
=========================  ================  ================  ==================

Runs: at tt, ``make lock`` on commit 4c9f94e, with the present filter, the bias held at its operating point from the start and the window read after the third edge in six halvings, on a machine shared with four other runs. At slow the loop bench in CI on a clean clone of 9aa8b80 (six sign-off jobs at a time), and at fast the loop bench on 23461f6, because in that CI run the fast main run passed the 30 minutes of wall time that the bench then allowed an ngspice run, and a rerun at fast on a clean clone of 3874fb9 gave the same figures. The slow and fast runs are of the first filter (20 kΩ, 31 pF), predate the oscillator points that are read after the bias has settled, so they ran on the band and lock voltage of the older count (band 15 at slow), and their window was bisected between 0.5 and 8 ns with 20 ps steps; they are not rerun here, because the whole run is not CI's.

At tt the model, started from the run's state at edge 1 (vctrl, C1 and the 3.00 ns phase error, pump doubled), follows the transistors over all 80 edges of the 2 µs within 3.82% of the step at edge 1, and the run's phase error stays under 0.1 ns from 0.80 µs on, 0.74 µs after edge 1. The plot overlays the model's phase errors on the run's. The window figure is the smaller of the two sides, each taken as the lag between the sources in front of the kit buffers, and at tt it is the lead side. The late side is wider, so the 3 ns lag at edge 1 lies inside it, and the doubled pulse at edge 1 comes from the boost that the logic set at the start. In the first filter's run at fast the window was 2.11 ns, so the 3 ns start was outside it and the pump was doubled for five edges. At slow (window 3.69 ns) the start is inside the window on both sides.

The plot ``doc/plots/lock_tt.png`` is the lock transient of the whole transistor run at tt.

Bring-up
--------

The loop was closed first on behavioural blocks in ``benches/loop_bringup.py`` with ``benches/loop_behavioural_blocks.spice`` (an oscillator that integrates its frequency into a phase, an XSPICE frequency divider and flip-flop pfd, a behavioural pump and an ideal filter), and the transistor cells were then swapped in one at a time. Each run starts as the loop run does, at 960 MHz with N = 24, typical corner.

.. list-table::
   :header-rows: 1

   * - blocks on transistors
     - frequency error, last 0.5 µs
     - largest phase error
     - boosted cycles
   * - none
     - 0 ppm
     - 25 ps
     - 1
   * - filter, pump
     - 187 ppm
     - 105 ps
     - 1
   * - filter, pump, pfd
     - 43 ppm
     - 21 ps
     - 0
   * - filter, pump, pfd, divider
     - no result (the start failed, see doc/failures/loop.rst)
     -
     -

The behavioural runs resolve the divided edge only to the time step at its bridge, so their small errors are not a measure of the loop. With the transistor pfd the window is 3.03 ns, so the 3 ns start was inside it and no cycle was boosted. The step with the transistor divider was replaced by the full core run, whose start holds the ring node and so gives the divider a defined clock.
