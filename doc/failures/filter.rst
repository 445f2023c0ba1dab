Loop filter failures
====================

Preset from 1.2 V at the slow corner
------------------------------------

With the bias cell driving ``vpre``, the preset from 1.2 V left ``vctrl``
and C1 50 mV above ``vpre`` after 200 ns at the slow corner, against 5 mV.
The ``vpre`` buffer was a class-A follower that sank only its 80 uA bias
current, so the charge of C1 lifted ``vpre`` itself to 0.92 V. A wider switch
did not help (400 µm gave 39 mV). The buffer now sinks through a flipped
follower (see the bias cell's document and failure notes), and the preset
from 1.2 V at slow is within 0.03 mV after 200 ns. Shown by the filter bench
at slow, before on the nfet switches and after on commit 658fe1f.

Transmission gates of 40 µm at ss and −40 C
-------------------------------------------

The first transmission gates were 40 µm (nfet and pfet) for C1 and 4 µm for
``vctrl``. They met the three corners with the new buffer, but at ss, 1.71 V
and −40 C, one of the specification's crossings, the preset from 1.2 V was
86 mV off after 200 ns. ``vpre`` held at 0.89 V, while C1 crawled down
through the switch. There the nfet's gate is 0.82 V above ``vpre`` against a
threshold raised by the body effect, and the pfet's gate is barely a
threshold below ``vpre``, so near ``vpre`` both conduct only weakly. A pfet
n-well tied to ``vpre`` instead of the supply still left 13 mV. Gates five
times wider (200 µm and 20 µm) bring it to 0.06 mV in 121 ns. Shown by the
filter bench at slow with ``--at temp=-40``.

Ringing of the vpre buffer at tt
--------------------------------

With a 400 µm nfet C1 switch the preset from 1.2 V was 5.9 mV off at tt,
because the old class-A buffer rang on the 32 pF load and undershot
``vpre``. At 100 µm the switch's resistance damped it and the error was
4.9 mV. The push-pull buffer no longer needs that damping. Shown by the
filter bench at tt, on the nfet switches.

Gate drive of the preset switches
---------------------------------

Modelled as a 1 kΩ source, ``vpre`` settled only to within 7 to 9 mV at the
slow corner even with a 400 µm switch, because 1 kΩ on 35 pF alone takes
most of the 200 ns and the nfet has only about 0.74 V of gate drive at
0.97 V. The bench uses the bias cell, which sources current more strongly.
Shown by a prototype of the filter bench at slow.
