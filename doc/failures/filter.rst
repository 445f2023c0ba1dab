Loop filter failures
====================

Preset from 1.2 V at the slow corner
------------------------------------

With the bias cell driving ``vpre``, the preset from 1.2 V leaves ``vctrl``
and C1 50 mV above ``vpre`` after 200 ns at the slow corner, against 5 mV.
The ``vpre`` buffer sinks little current, so the charge of C1 lifts ``vpre``
itself to 0.92 V. A wider switch does not help (400 µm gave 39 mV). The fix
needs a buffer that sinks as well as it sources, so it is not in the filter.
From 0 V the preset is within 0.8 mV. Shown by the filter bench at slow.

Ringing of the vpre buffer at tt
--------------------------------

With a 400 µm C1 switch the preset from 1.2 V was 5.9 mV off at tt, because
the bias cell's buffer rang on the 32 pF load and undershot ``vpre``. At
100 µm the switch's resistance damps it and the error is 4.9 mV. Shown by
the filter bench at tt.

Gate drive of the preset switches
---------------------------------

Modelled as a 1 kΩ source, ``vpre`` settled only to within 7 to 9 mV at the
slow corner even with a 400 µm switch, because 1 kΩ on 35 pF alone takes
most of the 200 ns and the nfet has only about 0.74 V of gate drive at
0.97 V. The bench now uses the bias cell, which sources current more
strongly. Shown by a prototype of the filter bench at slow.
