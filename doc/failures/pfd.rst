Phase detector failures
=======================

Early window too narrow at the fast corner
------------------------------------------

With the early flag sampled on ``ref``, the flop and driver delay from ``fb``
to ``dn`` added to the RC delay, and it shrinks at the fast corner along with
the RC. The early window read 1.92 ns at fast against the 2.0 ns floor. The
early flag is now sampled on the rise of ``up``, whose path matches that of
``dn``, so the two delays cancel. Shown by the pfd bench at fast.

Window capacitor not empty at the next edge
-------------------------------------------

With a 38 kΩ resistor the late delay's time constant came close to the half
period of ``ref``, so C1 still held 0.18 of the supply at the next rising
edge and the late window fell to 1.6 ns at tt. M49, driven by the inverted
``ref``, now empties C1 while ``ref`` is low. Shown by the pfd bench at tt.

Long threshold pfet coupled the ramp onto its output
----------------------------------------------------

The first skewed inverter on the late RC used a pfet of L 4 µm. Its gate
capacitance coupled the rising RC ramp onto the output, which rose above the
supply and then had to fall further, and the late window read 4.9 ns at the
slow corner. The pfet is now 0.42/1 µm and the nfet 4 µm wide, which keeps
the threshold near the nfet threshold. Shown by the pfd bench at slow.

Setup time of the late sampler at the fast corner
-------------------------------------------------

At the fast corner (cold, ff) the sampler's input stage charged slowly
through its 1 µm pfets, so a ``dn`` edge up to 0.34 ns before the clock was
still read as late, against 0.13 ns at tt. The window narrowed at fast more
than the RC did. The three pfets of the input stage are now 3, 2 and 2 µm
wide. Shown by the pfd bench at fast.

Lead read as a lag of nearly a period
-------------------------------------

At the slow corner the operating point left the up flop set, so in the run
with ``fb`` leading the first ``fb`` edge only cleared it and every later
cycle read as a lag of 23 ns. The bench printed 65 late errors. A single
clearing pulse on ``ref`` (lag run) or ``fb`` (lead run) now puts the flops
in a known state before the first edges. Shown by the pfd bench at slow.

Window depends on the time step
-------------------------------

With a 100 ps maximum step the window read 1.96 ns at the fast corner, and
2.22 ns with 20 ps or 10 ps. The sampler decides on a slow ramp, and the
coarse step misplaced the moment its input stage let go. The bench now runs
with a 20 ps maximum step. Shown by runs of the pfd bench at fast with the
three steps.

Time step too small on a breakpoint
-----------------------------------

With ``fb`` leading by exactly 1.7 ns and a period 50 ps short, the fifth
``fb`` edge fell at 103.1 ns and ngspice stopped with "Timestep too small" on
a DC source, at every corner. The lead is now 1.693 ns and the lag 1.707 ns.
Shown by the pfd bench at tt.
