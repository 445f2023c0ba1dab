Bias failures
=============

Stacked threshold reference does not fit
----------------------------------------

The first cut was the textbook loop, an nfet follower driving the reference
resistor with a pfet diode in its drain and a pfet copy feeding the sensing
nfet. The pfets here have a threshold near 1.0 V at lengths above 0.35 um,
which leaves no room between the pfet diode and the resistor under 1.71 V.
With 0.15 um pfets the loop did fit, but the copy delivered 4.5 uA against
8.9 uA in the diode because the short pfets' current depends strongly on their
drain voltage. The loop was rebuilt so that every pfet has about 1 V across
it. Run: a DC check of the reference core at tt, slow and fast, schematic.

Slow start from the resistor alone
----------------------------------

The next cut fed the sensing nfet through 220 kohm and nothing else. Its drain
node also carried the gates of the outputs and of the vpre sink (about
1.5 pF), so it charged with a 330 ns time constant and the currents settled
0.24 us after en. Shrinking those gates made the loop, which then had three
slow nodes, oscillate. An nfet diode on that node made it low impedance, the
start resistor now feeds both the diode and the sensing nfet, and a 0.29 pF
MIM capacitor on the reference resistor sets the dominant pole. Runs: bias
bench, tt.

vpre charged by leakage while off
---------------------------------

At the slow corner the operating point with en low had vpre at 1.47 V, charged
by junction leakage of the follower at 125 C, and the 80 uA sink needed
0.36 us to bring it down after en rose. A small nfet now holds vpre at ground
while en is low, and settling at slow is 0.093 us. Run: bias bench, slow.

Class-A sink of vpre
--------------------

The first vpre buffer was an nfet follower over a fixed 80 uA sink. It sourced
strongly but could pull the filter down only at 80 uA, about 65 uA at slow,
so a preset from 1.2 V spent about 150 ns slewing and left 50 mV after 200 ns.
The sink is now the flipped follower M16, M17 and M12, which turns M12 hard on
when vpre rises above its set point. Shown by the filter bench at slow.

Flipped follower's sink sized between two limits
-------------------------------------------------

M12's gate-source voltage at its resting current is the resting level of
``fvf``. At L 2 um and W 2 um that level was 1.56 V at slow, so ``fvf``
could rise only to the supply and M12 sank little more than its resting
current. A preset from 1.2 V then slewed at 2.3 V/us and was still 6 mV
off after 200 ns. At W/L of 4 to 8 the level fell below vpre plus M16's
saturation voltage, M16 went into triode and vpre fell 8 to 37 mV below the
class-A buffer's.
L 1 um and W 3 um puts ``fvf`` at 1.12 to 1.13 V at tt, slow and fast, 117 to
209 mV above vpre. Shown by the filter bench and operating points of the
cell at tt, slow and fast.

vpre_gate kicked by the follower gates
--------------------------------------

With the reference branch at 10 uA into 103 kohm, closing the preset on a
filter at 1.2 V moved ``vpre_gate`` by up to 140 mV through the followers'
gate capacitance, and ``vpre_ref`` swung from 1.04 to 0.83 V at slow before
it recovered. vpre followed its reference and rang with a period of about
60 ns for more than 150 ns. A MIM capacitor of 0.5 to 1 pF on ``vpre_gate``
reduced the ringing, but slowed the start-up so much that after reset the filter was 9
to 122 mV off at 400 ns. Feeding the branch with 40 uA into a quarter of the
resistor lowers the node's impedance four times, and the retarget settles in
48 to 69 ns. Shown by the filter bench at slow.

Operating point needs gmin stepping
-----------------------------------

At fast every DC point of the enabled cell needed gmin stepping: in a sweep of
the ``ibias_pump`` node, plain Newton iteration failed at each of 15 points at
tt and fast even when it started from the previous point with 500 iterations,
and an operating point from zero failed with 5000. The solution it missed is the one that gmin stepping and the
transient reach, so there is one operating point and the failure is in the
iteration. Removing M6 (0.15 um, off, with its drain on ``bias_e``) removed
it, while a 1e11 ohm resistor in its place did not bring it back. Over other
sizes of M6 the failure came and went without a pattern (at 0.15 um: W 0.42
and 2 um fail at fast only, W 1 um at tt and fast; at 0.35 um and 1 um every
width fails at tt), and setting the model's DIBL coefficients to zero cleared
tt but not fast. That points at the kit's short pfet models near cut-off
rather than at the circuit, and it was not traced further. M6 at 0.5 um by
1 um keeps its job and converges: the operating point with gmin and source
stepping turned off, and the ``ibias_pump`` sweep, need no stepping at tt,
slow and fast. Supply sweeps (7 of 19 points at tt) and temperature sweeps (3
to 5 of 34 points) still need it, against 11 and 18 of 19, and 13 to 21 of 34,
for the previous cell. A sweep of the pump's output with the pump enabled and
an ideal 10 uA in place of the bias cell needs gmin stepping at every point at
tt and fast, so the pump bench's sweeps depend on the pump's netlist too. Runs: operating point and DC runs of the cell alone, loaded by
pfet diodes, at tt, slow and fast.
