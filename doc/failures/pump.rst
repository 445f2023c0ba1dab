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

