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

Kit cells simulated without junction areas
------------------------------------------

The kit's standard-cell SPICE has no junction areas or wiring, so the flops,
the reset gate and the input buffers ran fast. With their extracted views
(capacitance only) the path from ``fb`` through the flop to ``dnb`` is slower,
which narrows the late window, and the reset pulse is longer. On the former
sampler the late window at tt fell from 3.17 to 2.97 ns, at fast it read
2.11 ns, and the reset pulse at tt rose from 0.30 to 0.42 ns. Every bench now
simulates the kit cells from their extracted layout. Shown by the pfd bench at
tt on 0588f24 with the kit's SPICE, and at tt and fast on the same detector
with extracted kit cells, run outside CI from the working tree at 782057b and
e30155f.

Flops inside the detector kept the kit's SPICE
----------------------------------------------

With the kit cells configured as extracted, signoff wrote the extracted view
only for kit cells that a deck places itself. The detector's flops and reset
gate came with the detector in the kit's plain SPICE, and a command bench got
no kit cell at all unless its cell list named it. The pfd bench now places an
idle copy of each, so their extracted views come first and ngspice ignores the
later plain copies, and it stops when a kit instance has no wiring capacitor.
A command bench stops in ``kedss/kit.py`` when signoff's netlist lacks a kit
cell or defines it first in plain SPICE. Shown by probe decks at tt that read
a wiring capacitor inside the detector's flop.

Late flag lost in mid-cycle at slow
-----------------------------------

In the late sampler the clock pfet sat at the supply side of the input stage,
above the two data pfets. When ``dn`` arrived just after ``ck`` rose, ``dnb``
opened a data pfet, and the charge on the node between them (``la``) flowed
onto ``l1`` and left it part-way up. M27 then discharged ``l2`` slowly, and a
flag set at 4.8 ns was lost at 13.4 ns, after the logic samples it. At slow
with extracted kit cells this happened in the cycle 25 ps past the window
edge. The clock pfet is now on the ``l1`` side, so once ``ck`` is high nothing
can pull ``l1`` up. Shown by a copy of the pfd bench at slow that prints every
cycle and writes the sampler's nodes.

Slow sampler clock at slow
--------------------------

``ck`` came from the skewed inverter on the RC ramp through one inverter and
rose in about 0.4 ns at slow. While it rose, the clock pfet was still partly
on, so a ``dn`` edge near the clock left ``l1`` between the rails, and the
output stage gave pulses on ``outside`` up to 0.7 ns long that crossed the
5 ns mark. Two more inverters now give ``ck`` an edge under 0.1 ns, and C1
went from 9 to 9.1 µm square to keep the late window at 2.16 ns at fast (the
moved clock pfet had taken it to 2.02 ns). Shown by the copy of the pfd bench
at slow, and by the pfd bench at every corner on 34f35a2.

Flop set by the operating point
-------------------------------

At slow the operating point of the core left the ``up`` flop set. Benches
that run the pump from time zero cleared the detector with one pulse before
the first edges, but in the loop bench's settling run the divided edge at
25 ns reset the set flop, and the clearing pulse at 27.6 ns then set it
again with no divided edge to end it until edge 1 at 49.4 ns. The pump, which
the wrapper enables on the clearing pulse's falling edge, pushed ``up`` for
20.5 ns (see the loop's failure notes). A new ``en`` input now holds both
flops reset through a kit ``a21oi_1`` on the reset path while the pump
enable is low, and the core wires it to the buffered pump enable. Shown by
the loop bench at slow on 805549c and on e2b01e6, and by the pfd_start bench
at tt, slow and fast on e2b01e6.

Pump enable just after a reference edge
---------------------------------------

With ``en`` rising 0.5 ns after a rising reference edge, the released ``ref``
flop missed that edge and the divided edge 1.6 ns later set ``dn``, which
stayed high for 23.3 ns until the next reference edge. The sequencer
registers the pump enable on the falling reference edge, and every bench
raises ``en`` on a falling reference edge to match. Shown by a copy of the
pfd_start bench at slow with ``en`` moved to 30.5 ns, on e2b01e6.
