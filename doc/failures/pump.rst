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
