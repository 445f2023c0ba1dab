Charge pump failures
====================

Charge from the source nodes of switched sources
------------------------------------------------

The first cut switched each current source at its source, because a pfet
switch at the drain was thought to fail with ``out`` near 0.5 V. Between
pulses the source node of each long device drifted by 0.15 to 0.27 V, and
its channel carried that charge into ``out`` over the whole cycle. The ripple
on ``vctrl`` in lock was 42 mV peak to peak, a 40 MHz amplitude of 8.8 mV and
a spur of −29.7 dBc with an assumed 300 MHz/V. The pump now steers the
current at the drains into an idle node. The pfet switch works at low
``out`` because it acts as a cascode, and the ripple fell to 3.9 mV peak to
peak. Shown by a prototype of the lock run at tt.

Switch drops not copied in the mirrors
--------------------------------------

With the enable and output switches in series with the sources, their drops
lowered the up current to 17.6 µA, and in boost mode both halves shared one
switch, so the boosted mismatch was 11.7 %. The reference diode and the
replica now carry copies of the switches at the same current density, and
the boost half has its own switches. The mismatch fell to 1.2 %. Shown by a
prototype of the DC sweep at tt.

Sink output resistance
----------------------

Sinks of L 2 µm changed by 5.5 % between 0.5 and 1.2 V, and the worst
mismatch was 6.1 % at 1.2 V at the slow corner. The sinks are now L 4 µm at
the same current density. Shown by a prototype of the DC sweep at slow.

Leakage of the enable switches
------------------------------

The pfet enable switches of L 0.15 µm leaked 13.5 nA into ``out`` at the
slow corner with ``en`` low and ``up`` closed. At L 0.5 µm the leakage is
below 0.5 nA, most of it junction leakage. Shown by a prototype of the
leakage sweep at slow.

Held dn reaching out with the pump off
--------------------------------------

The first loop run on transistors started with ``vctrl`` falling by 120 mV in
3 ns and recovering over 100 ns, with the pump disabled. At the operating point
the pfd's flip-flops sat between states with ``up`` and ``dn`` near 0.85 V,
and ``dn`` then settled high with no reference edge to reset it. ``en`` only
opened the sources, so the dn switch joined ``out`` to the discharged drains of
both sinks (72 µA at 0.5 ns), and each sink then kept pulling charge from
``out`` into its floating source node. The switch drives are now gated with
``en``, so ``out`` is isolated whatever the pfd holds. Run: loop bench start,
tt, schematic, traced with sense sources on ``vctrl``.

Shared idle node collapsing in a pulse
--------------------------------------

With the pump enabled, the transistor loop at tt took about twice as long as a
sampled model of the same loop to pull in a 2.8 ns phase error. Driven by a
fixed lag, the pfd and pump put 11.6 fC per ns of lag into the filter in
place of 23.1. Both sides steered their idle current into one node held by
two 96 kΩ resistors. During an up pulse the sinks kept drawing from it, so it
fell from 0.90 V to 0.37 V in 2 ns, the sink drains followed, and the dn
switch then took that charge out of ``out`` in the reset pulse. Each side now
has its own idle node and load, and the gain is 22.6 fC per ns. Runs: loop
bench, tt, schematic; pfd, pump and filter with a fixed lag of 1, 2 and 3 ns,
tt.


Ripple run at a longer time step
--------------------------------

To shorten the lock run, its largest time step was raised from 20 ps to 50
and 100 ps. The 40 MHz amplitude of ``vctrl`` at tt moved by −2.1 dB and
+0.9 dB, because the charge of each short pump pulse depends on how the
step meets its edges. At 10 ps it moves by 0.06 dB, so the run keeps 20 ps
and is shortened in time instead. Runs: the bench's lock deck at tt with the
step at 10, 20, 50 and 100 ps.

Ripple window from the second reference edge
--------------------------------------------

A window of four periods from the second edge read 1157 µV at slow in place
of 1399 µV (−1.6 dB). At slow the operating point leaves the pfd's ``up``
set, so ``vctrl`` rises by about 100 mV before the first edge, and the drift
bends for three periods while the charge spreads into C1. The window now
starts on the fifth edge, and the bench fails if either half of it disagrees
with the whole by more than 2 %. Run: the lock deck at slow, 505 ns.

Oscillator count from the fourth rise
-------------------------------------

The oscillator runs were started from zero to avoid the operating point of
the ring, which needs gmin stepping, and timed over eight cycles from the
fourth rising edge. The frequencies came out 0.5 to 1.5 % low and Kvco 1.7 to
3.1 % low at the three corners, because the bias nodes start from zero and
the ring takes about ten cycles to reach its frequency. Counting from the
twelfth edge reads within 0.015 % of the settled frequency and Kvco within
0.2 %. Runs: the oscillator deck at tt, slow and fast, 60 ns from zero,
period by period.

Idle drains away from the control voltage
-----------------------------------------

In lock the pump put +11.8 fC a cycle into the filter at 0.5 V and −13.8 fC at
1.2 V, a static phase offset of +0.51 and −0.60 ns. The idle nodes were held
by a diode and a follower near 0.87 and 0.90 V, so the sink drains rested
about 0.83 V and jumped to ``out`` whenever the dn switch closed, and the
pfet drains did the same above 0.9 V, where the pfet switch leaves its
cascode region. The boost half added the same charge while not boosted,
because its switches still toggled onto drains that its cut sources left
floating. Every steering switch now ends on one idle node that a buffer
holds at ``out``, and the boost half's output switches are gated by
``boost``. Runs: the pump with ``out`` held at 0.5, 0.95 and 1.2 V at zero
phase error, tt, schematic, before and after.

One buffer cannot follow the whole control range
------------------------------------------------

An nfet of W/L 10 at 2 µA needs 0.57 V of gate drive at tt and 0.61 V at the
fast corner, and a short pfet about 0.7 to 0.85 V, so at 1.71 V neither pair
alone can follow ``out`` from 0.5 to 1.2 V. The idle buffer is therefore two
five-transistor amplifiers in parallel, a pfet pair for the bottom of the
range and an nfet pair for the top, and the replica amplifier, which only
has to work where the sink's switch is not yet a cascode, is a pfet pair
whose output falls back to the diode's own current above about 1 V. Run:
gate drive of single devices at 2 µA, tt, slow and fast, schematic.

Idle node starved by the operating point
----------------------------------------

At slow the operating point leaves the pfd's ``up`` set, so the up sources
sent their idle current to ``out`` while the sinks kept drawing from the
idle node, and it settled near 0.35 V. Its buffer recovers at the tail
current, about 5 mV/ns into its capacitor, so the node was still 140 mV off
two cycles later and the first cycles read several femtocoulombs off. The
charge run now starts with ``en`` low, which keeps every idle switch closed,
and enables the pump after the first edge has put the pfd in step. Run: the
charge run at slow, schematic.

Boost half switching its idle path before its output
----------------------------------------------------

With the boost half's idle switches on the normal half's drives, they opened
one gate before the boost output switches closed, so the boost drains
floated and then gave their charge to ``out``. In boost the charge at zero
phase error was +2.5 fC at tt and 0.5 V, 2.4 fC of it from the boost half.
Each boost idle switch now has an inverter of its own output switch's drive,
so it opens after that switch closes, as in the normal half, and it stays
closed while not boosted. The boost NAND and
NOR were then sized for pulses as long as the normal half's. Runs: the charge
run with ``boost`` high at 0.5, 0.95 and 1.2 V at tt, slow and fast,
schematic.

Charge read with the simulator's measure
----------------------------------------

The current through the source that holds ``out`` rings from step to step
under the trapezoidal rule for some nanoseconds after a pulse. ngspice's
``meas ... integ`` over a cycle read −0.02 fC at the fast corner and 0.5 V,
while the integral of the same vector (``integ()``, or the trapezoids of the
written steps) read −0.40 fC, and the next cycle gave the same. The bench
integrates the written steps itself. Run: the charge run at fast, three
periods at 20 ps steps.

Ripple taken at zero phase error
--------------------------------

The ripple run drove ``ref`` and ``fb`` in step and took the drift out of
``vctrl`` as a straight line, so a net charge each cycle came back as a
sawtooth: about 2.3 fC at 0.95 V made most of the 790 µV read at tt. In lock the
loop moves ``fb`` until that charge is gone, and it returns as a short pulse
at the reference edge. The bench now takes the current's 40 MHz component with
that pulse taken out. Runs: the old ripple run and the charge run at tt,
schematic.

Leakage below the simulator's gmin
----------------------------------

With the pump off, the leakage into ``out`` read 1.7 pA at tt and 2.0 pA at
the fast corner, and both were the default gmin of 1 pS across each junction
of the four switches. The leakage sweeps now run with gmin at 1 fS, and read
0.06 pA at tt and 0.19 pA at fast, while slow keeps its 39 pA of junction
leakage. Run: the bench's leakage sweeps at the three corners.
