Loop
====

Design
------

The loop is a third-order charge-pump PLL. The pump drives a series resistor R and capacitor C1 with a small capacitor C2 across them, and the oscillator gain is set per band. With the values below the open-loop gain crosses unity near 1 MHz with the normal pump and near 1.9 MHz with the doubled pump.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - source
   * - pump current
     - 24 µA, 48 µA boosted
     - pump cell
   * - R, C1, C2
     - 20 kΩ, 31 pF, 0.84 pF
     - filter cell
   * - zero, pole
     - 0.26 MHz, 9.7 MHz
     - 1/(2π R C1), 1/(2π R C1 C2 / (C1 + C2))
   * - Kvco at 960 MHz
     - 328 MHz/V (band 10)
     - loop bench, tt, schematic
   * - unity gain, normal pump
     - Icp R Kvco / (2π N) ≈ 1 MHz
     - hand calculation with 300 MHz/V and N = 24

The closed loop has a pair of poles near 3 Mrad/s with a damping factor close to 1, so a phase step decays with a time constant of about 0.33 µs. A start from a frequency error and a phase error of the same sign settles fastest, because the two tails partly cancel. A hand simulation of the sampled loop (the pump charge per reference cycle into R, C1 and C2, and the oscillator phase integrated over the cycle) gives these figures for the loop run's start, averaged over the last 0.5 µs of 2 µs:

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

Loop run
--------

``benches/loop.py`` is the command bench ``loop``. At each corner it first measures what the start needs, on the corner's transistors: vpre from the bias cell loaded by the pump and the tvc, the oscillator (with its buffer and the divider as load) at vpre band by band to find the band the search stops on (the lowest band above 960 MHz at vpre), three points of that band's tuning curve to find the lock voltage and Kvco, and the pfd window from the pfd bench's deck. The core netlist then runs with the logic cosimulated in the loop wrapper (``benches/cosim/kedss_cosim_loop.sv``), which starts in BOOST at the chosen band with N = 24.0.

The start needs care in three places:

- At the operating point every bridge output is 0 V, so the core's side of each logic buffer gets an initial condition at the level the logic drives from its first event (bias and oscillator enabled, band, p = 8). Without it the bias starts from off, which took the first 0.3 µs of the run.
- The pfd's two flip-flops pair whatever edges come first. A divided edge that falls before the first reference edge leaves the pfd one edge out of step, and the loop then sees a 22 ns error instead of 3 ns. The reference source therefore gives one short pulse after the last divided edge before the run's first reference edge. That pulse either clears a pending dn or sets up, and in both cases the first divided edge after the first reference edge leaves the pfd reset.
- The wrapper holds the pump off until the falling edge of the clearing pulse, so the first pump pulse is the one at reference edge 1, with the divided clock 3 ns late at the pfd's inputs (the start takes off the delay of the reference's edge and clkbuf, measured in the timing runs). The logic sets boost at each falling edge from the pfd's outside, and at the first falling edges it reads the state the pfd's flip-flops left at the operating point, so the pulse at edge 1 is doubled.

Two runs of 0.1 µs and 0.2 µs with the pump off and the reference running at its own phase give the divided clock's phase, and the difference of their Newton iteration counts gives the iterations a simulated microsecond. The main run is projected at 3.86 ms an iteration, the cost of the core on the tt main run, and the bench stops if that exceeds 30 CPU minutes. A count makes the decision the same on every machine; the difference of two timed runs read 659 and 956 CPU seconds a microsecond on two runs of the same commit at tt. The pump's switches are gated by its enable, so a disabled pump leaves ``vctrl`` alone and these runs follow the main run exactly up to the clearing pulse. The main run lasts 2 µs from the first reference edge, with trap integration and at most 1/(50 × 960 MHz) a step. The bench prints the frequency error of the divided clock against the reference over the last 0.5 µs (``frequency_error_ppm``), the window less the largest phase error over the same interval (``window_margin_ns``), the phase error at edge 1 (``start_phase_ns``), the number of doubled pulses (``boosted_pulses``, reference edges met with boost and the pump enabled), the MOSFET count of the core, and the CPU seconds per simulated microsecond. It writes the lock transient to ``lock.png`` in its run folder.

Three settings keep the run inside its CPU budget. XSPICE lowers trtol to 1 in any circuit with a bridge, which roughly doubled the number of time points of the whole core; ``set xtrtol=7`` restores the default, and the step stays bounded at 50 a VCO cycle. Device bypass (``.options bypass=1``) skips the evaluation of devices whose terminal voltages have not moved, which cut the load time by a fifth in a 40 ns test. The KLU sparse solver (``.options klu``) took a 60 ns start of the core from 45.6 s to 35.5 s of transient time.

Results
-------

=========================  ================  ================  ==================
figure                     tt                slow              fast
=========================  ================  ================  ==================
``frequency_error_ppm``    30.0 (limit 40)   1.6               17.9
``window_margin_ns``       2.85              3.49              2.06
``start_phase_ns``         3.00              3.00              3.00
``boosted_pulses``         1                 1                 5
band, Kvco (MHz/V)         10, 329           15, 275           4, 340
window (ns)                2.93              3.69              2.11
iterations a µs            208,360           196,110           218,860
projected CPU minutes      27.6              26.0              29.0
main run, CPU s            1672              1642              1689
=========================  ================  ================  ==================

Runs: loop bench at each corner, schematic, in CI on a clean clone of 9aa8b80 (six sign-off jobs at a time), except the last four fast figures, which are from the loop bench at fast on 23461f6: in that CI run the fast main run passed the 30 minutes of wall time that the bench then allowed an ngspice run, and gave no figure. The tt figures of both commits agree to the last digit printed, since the runs are deterministic. The main runs took 421,352 iterations at tt and 451,553 at fast on 23461f6, within 2% of the counts projected.

At tt the phase error fell below 0.1 ns within 0.9 µs and the last 0.5 µs held at −0.08 ns. At fast the window is 2.11 ns, so the 3 ns start is outside it and the pump was doubled for five edges. The window figure is the smaller of the two sides, each taken as the lag between the sources in front of the kit buffers. At the pfd's own inputs the pfd bench gives 3.03 ns for a lead and 3.17 ns for a lag at tt, so the 3 ns lag at edge 1 lies just inside the late side, and the doubled pulse at edge 1 comes from the boost that the logic set at the start, not from that edge. Edges 2 to 5 lay between 3.08 and 3.16 ns and were not boosted. At slow (window 3.69 ns) the start is inside the window on both sides.

The plot ``doc/plots/lock_tt.png`` is the lock transient of the tt run.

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
