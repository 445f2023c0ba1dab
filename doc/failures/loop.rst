Loop failures
=============

Behavioural oscillator with no DC path
--------------------------------------

The first behavioural loop crashed ngspice in the operating point. The pump stand-in left its ibias pin unconnected, so the node had a current source and nothing else. The stand-in now loads the pin with a resistor to vdd. The same run then gave an operating point of about 10^20 V on the oscillator's phase node, because a current into a capacitor has no DC solution. The phase node now gets an initial condition. Run: behavioural bring-up, tt.

PFD paired with the wrong edge at the start
-------------------------------------------

The divided clock's first edge came at t = 0, before any reference edge, and set dn. The first reference edge then reset it, so every later divided edge paired with the reference edge after it, and the loop saw a 22 ns lead in place of a 3 ns lag. The run now holds the pump off for the first cycle, and the reference source gives one short pulse after the last divided edge before the run's first reference edge, which puts the pfd in step whatever state it starts in. Run: behavioural bring-up, tt.

Transistor divider without an operating point
---------------------------------------------

With the transistor divider driven by the behavioural oscillator, the operating point failed gmin and source stepping and fell back to a transient operating point that did not finish in 8 minutes. The TSPC stages have no DC path while their clock is low. A start from zero (uic) avoided the operating point but let the pump's internal nodes charge vctrl from 0.93 V down to 0.04 V before the pump was enabled, so that run (3,562 ppm at the end) says nothing about the loop. The core loop run holds the ring node low by an initial condition, which gives the divider a defined clock, and its operating point converges. Run: bring-up with filter, pump, pfd and divider on transistors, tt.

Bias and oscillator off at the operating point
----------------------------------------------

The first full transistor run began with vctrl at 0.29 V after 40 ns. The d_cosim bridges give 0 V on every logic output at the operating point, so the bias, the oscillator and the band were off until the logic's first event, and the wrapper's force on the pump enable did not reach the cosimulated output, so the pump ran from the start. The core's side of each logic buffer now gets an initial condition at the level the logic drives, and the loop wrapper gates its pump enable output until the release edge. Run: loop bench, tt, schematic (first attempt, 1,266 ppm after 2 µs).

Lock voltage taken from the oscillator alone
--------------------------------------------

The lock voltage measured on the oscillator with its buffer and divider was 36 mV below the voltage at which the core locked, because the core adds its estimated wire loads to the ring and the buffer. The start was then 56 mV off lock, not 20 mV. The run now measures the divided frequency in a 0.15 µs slice of the core itself with the pump off, corrects the lock voltage with the measured Kvco, and takes the start from that. Run: loop bench, tt, schematic.

CPU time over budget
--------------------

The first timed slice of the core ran at 1,378 CPU seconds a simulated microsecond (53 minutes projected for the run). XSPICE lowers trtol to 1 in any circuit with a bridge, which added about 40% more time points and rejected steps, and every device was evaluated at every iteration. ``set xtrtol=7`` restores the default tolerance (the step stays bounded at 50 a VCO cycle), and ``.options bypass=1`` skips devices whose voltages have not moved. A 40 ns test went from 36.7 s to 23.9 s of transient time, and the operating point from 17 s to 7 s. Run: loop bench slice, tt, schematic.

Pump released one edge late
---------------------------

The first clean-clone loop run at tt ended 136 ppm off after 2 µs, with no doubled pulse at all. The wrapper released the pump at the first falling reference edge after edge 1, so edge 1 gave no pulse, and the logic had already dropped boost on the clearing pulse. The divided clock also arrived 2.62 ns late at edge 1, not 3 ns, because the disabled pump had been pulling ``vctrl`` down until the clearing pulse reset the held ``dn`` (see the pump's failure notes). The pump is now released on the clearing pulse's falling edge, its switches are gated by its enable, and the bench prints the phase at edge 1 and the number of doubled pulses. Run: loop bench, tt, schematic, clean clone of 46c33f3.

Timing slices without a reference
---------------------------------

The slices that time the run had no reference clock, so the reference buffer, the pfd, the tvc's input stages and the logic were idle in them. The projection read 554 CPU seconds a simulated microsecond and the main run took 795. The slices now run with the reference at its own phase. Run: loop bench, tt, schematic, clean clone of 46c33f3.

Window search ending on a tiny time step
----------------------------------------

After the pump's idle node was split, the window search at tt stopped with "timestep too small" at 100.3 ns, the last point of its run, for a lead of 4.25 ns, and at slow the same lead failed at 100 ns. Both stops lay a whole number of 20 ps steps after the last reference edge (99.8 ns), and the last step came out as 2.5e-23 s, which ngspice rejects. The runs now stop at 100.01 ns, half a step off that grid, and use the KLU solver like the loop. The outside level is still read at 99.5 ns. Runs: loop bench, tt and slow, schematic.

Timed projection stopping the typical run
-----------------------------------------

In a clean-clone CI run the tt loop stopped on its projection of 33 CPU minutes, where the same commit had projected 23 and run in 27. The projection was the difference of the CPU times of two short runs, and a 10% scatter in each made the difference scatter by 30 to 45%. The iteration counts of the same runs were equal in both and projected the main run within 2%. The bench now projects from the iteration count at a fixed cost an iteration. Runs: loop bench, tt, schematic, and CI in a clean clone of 23461f6.

Main run stopped by a wall-clock time-out
-----------------------------------------

In the clean-clone CI run of 9aa8b80 the fast main run, projected at 29 CPU minutes, was stopped by the 30 minutes of wall time that the bench's ngspice runner allowed, with six sign-off jobs sharing the machine. The CPU budget is the count-based projection above, so the main run now has 75 minutes of wall time and the bench 100. Run: CI in a clean clone of 9aa8b80, loop bench at fast.


CI past its time limit
----------------------

The first CI run on the project's own 2-core machine was stopped at its two-hour limit while the sign-off was still running. In the clean-clone run of 9aa8b80 here the sign-off had used 297 CPU minutes, of which the loop bench took 124 (41 a corner, 27 of them in the 2 µs main run), so two cores needed about two and a half hours. The whole transistor run takes more than the 30 minutes a corner that the specification allows it, so the loop bench now makes the specification's two stand-in runs in CI: a settling run with the oscillator and divider behavioural, fitted at the corner, and ten reference cycles on transistors from lock. The whole transistor run is ``make lock`` and ``make lock-corners``. The pfd window runs also went from 20 ps to 60 ps steps, which gave the same decisions at tt for leads and lags about the edges. Runs: CI on the project's machine (stopped), CI in a clean clone of 9aa8b80 here.

Oscillator frequency read before the bias settled
-------------------------------------------------

The oscillator points that give the band, the lock voltage and Kvco start from zero (uic), and the bias nodes of the ring take about ten cycles to settle, so a count from the fourth rise read 0.77% low over 16 cycles (band 9 at 0.95 V, tt) and Kvco 2 to 3% low. The lock voltage taken from them was therefore about 12 mV high at tt, which the slice of the core with the pump off corrected. The count now starts at rise 12, within 0.002% of the settled frequency. Runs: pump bench oscillator points, tt, schematic.

XSPICE oscillator in the settling run
-------------------------------------

The first settling runs used the XSPICE controlled oscillator (``d_osc``) and frequency divider (``d_fdiv``). At lock their divided clock wandered by about 30 ps, with steps of that size at times when nothing else changed, which is 48 ppm over the last 0.5 µs at tt, and the figure moved with the step bound (88 ppm at 0.1 ns, 0.5 ppm at 50 ps). The oscillator is now a phase integrator on a capacitor, which trap integration keeps to its truncation error. It held the phase at lock within 0.3 ps over the last 0.5 µs at 0.1 ns steps. Runs: settling run at tt with each oscillator, schematic.

Slow corner still settling after 2 µs
-------------------------------------

With the oscillator points read after the bias had settled, the band at slow moved from 15 to 14, with the lock voltage at 0.958 V, and the settling run there ended 115 ppm off over the last 0.5 µs of 2 µs. The phase error was still falling from 280 ps to 226 ps in that interval. Runs with other step settings gave 62 to 96 ppm, so the tail is the loop's and not the integration's: with 19 µA of pump current and 277 MHz/V at slow the loop gain is about two thirds of that at tt. The lock time that the specification sets is 8 µs, and the settling run is meant to run until the loop has settled, so it now lasts 3 µs. The whole transistor run keeps 2 µs to stay inside its CPU budget. Runs: loop bench at slow, schematic.

Lock time at slow past 8 µs
---------------------------

The first model runs at the three corners (R 20 kΩ, C1 31 pF) gave a worst lock of 8.15 µs at slow, a cold start to 23.5 with the tvc's decision point 1% late, and that with the lock flag rising before the output settled. The search there runs sixteen frames, because band 14 at vpre (949 MHz) reads slower than 24 × 40 MHz and band 15 is taken (3.5 µs with the bias), the doubled pump acquires in 1.2 µs, and settling to 40 ppm took 3.1 µs after the last cycle outside the window. The settling is set by the slow tail of the closed loop near the zero, whose time constant R·C1 was 0.82 µs at slow, because 40 ppm is a drift of 1 ps a reference period in the phase error. A flag that waits for it (142 cycles at slow, D3) would have made the lock 8.7 µs. C1 is now 9 cells (16.4 pF at tt) and R 25 kΩ, which puts the zero at 0.39 MHz with R·C1 at 0.41 µs, raises the unity gain at tt from 0.95 to 1.16 MHz, and leaves the phase margin above 60° at every corner in the model. Runs: model sweeps of nine targets with ±1% offsets on the parameters the model bench measured at each corner, the filter scaled in the model before the schematic changed.

Settling run at 0.2 ns steps
----------------------------

With the step bound of the settling run raised from 0.1 to 0.2 ns to save CPU time, the divided clock's phase at lock moved in steps of 10 to 20 ps from one reference period to the next at tt and slow, and at slow the last 0.5 µs read 41.5 ppm with the extracted kit cells, against 0.006 ppm at 0.1 ns. The behavioural oscillator's phase is only as good as the step that integrates it, so the bound is back at 0.1 ns. Runs: loop bench at tt and slow, schematic with extracted kit cells.

CI past 65 minutes with the model and the faults
------------------------------------------------

A sign-off of 8995ccd in a clean clone held to two cores took 4790 s (79.8 minutes; 149 CPU minutes), of which the spec check took 4420 s and the two faults 364 s, the filter fault's model bench at slow running alone at the end. The loop bench took about 17 CPU minutes a corner, the search 8 to 14, the model bench 6.5, and the search at slow and fast ran four frames because the band it starts below was judged on the oscillator's bench without the core's wire loads. Fixes, each checked against the figures it could move: the vco and tvc decks on the KLU solver (same figures, 153 against 224 s and 235 against 264 s at tt); the search starting two bands below the lowest band that runs clear of the decision tolerance with the core's wire loads (three frames at slow, two at fast); the ten cycles and their placing run at 30 steps a cycle (at 25 the model's agreement fell from 3.0% to 10.3% at tt, and the search at 25 saved little, so both stay at 30); the settling run at 2 µs (at 1.6 µs it read 50.8 ppm at tt, so it stays at 2 µs); the window bisected without its end runs, over 1.5 to 5.0 ns in four halvings (over the plan's 2.0 to 4.5 ns the fast corner's early side, 2.15 ns, lay below the lowest step read and the bench failed); the drift bench's band walk stopping at the 21st rise of 600 MHz; the jitter estimate at slow alone in CI; and the power run of ``loop_fractional`` at 30 steps a cycle (4.406 against 4.401 mW at tt, 370 against 521 CPU s). Splitting the model bench's curve points into two stepped runs, each with its own step, saved 4 of 149 CPU seconds at slow and moved the margins by up to 0.25°, and was not kept. Runs: the sign-off of 8995ccd, and the benches named in the loop, tvc and model documents.

Settling run at 0.15 ns steps, and fine steps near the edges alone
-----------------------------------------------------------------

At 0.15 ns the settling run's phase at lock still moved by about 5 ps from one reference period to the next at tt, and its last 0.5 µs read 30 ppm against 0.2 ppm at 0.1 ns. A run with a 0.5 ns bound and breakpoints every 0.1 ns from 2 ns before to 4 ns after each reference edge, set by a silent PWL source, cost more CPU than the plain 0.1 ns bound, because the step is cut after every breakpoint, and was stopped. Runs: copies of the settling deck of the loop bench at tt on 8995ccd, outside signoff.

Long first pump pulse in the settling run at slow
-------------------------------------------------

The settling run at slow began with a pump pulse that took vctrl from 0.741 to 1.016 V before edge 1, which then came 2.12 ns late in place of 3 ns, and its model comparison read 52.3%. The operating point left the pfd's up flop set. The divided edge at 25.1 ns ended that pulse while the pump was still off, the clearing pulse at 27.6 ns set the flop again, and the pump, released on the clearing pulse's falling edge at 28.8 ns, pushed up until the divided edge of edge 1 at 49.4 ns. The pfd now holds its flops reset while the pump enable is low (see the phase detector's failure notes), so it starts empty when the pump is released. The run at slow now reaches edge 1 3.00 ns late and its model comparison reads 2.3%. Runs: loop bench at slow on 805549c and e2b01e6, schematic.

Settling run at slow moved by device bypass
-------------------------------------------

With the proper start the settling run at slow read 122.7 ppm over its last 0.5 µs, where the long first pulse had given 0.20 ppm. The phase error sat near its offset of −0.09 ns from 0.5 µs on, and from about 1.7 µs vctrl fell by 1.4 mV over eight cycles and the ``dn`` pulse shortened by 40 ps, so the phase moved to −0.03 ns. A copy of the run with ``.options bypass=0`` and the same traces read 24.6 ppm, with the phase moving by 12 ps over the last 0.5 µs, at the same CPU time (74 against 72 s). The steps therefore came from device bypass, which skips devices whose voltages have barely moved. The settling run now has no bypass, and the runs on transistors keep it. Runs: loop bench at slow on e2b01e6, copies of its settling deck with more traces, with and without bypass, outside signoff, and the loop bench at slow on ab645bd.
