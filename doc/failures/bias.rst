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
