Loop filter
===========

The filter is the usual second-order network on ``vctrl``: R in series with
C1 to ground, and C2 from ``vctrl`` to ground. Two nfet switches preset it,
one from ``vpre`` to the C1 node and one from ``vpre`` to ``vctrl``. With both
ends of R held at ``vpre``, C1 and C2 follow ``vpre`` together.

Ports
-----

==========  ======  ===========================================================
port        dir     use
==========  ======  ===========================================================
``vctrl``   inout   control voltage, shared with the pump and the oscillator
``vpre``    inout   preset voltage from the bias cell
``preset``  in      closes both switches, from the logic through a kit buffer
``vss``     inout   ground
==========  ======  ===========================================================

Components
----------

=======  ====================================  =========  =========  =========
part     device                                tt         slow       fast
=======  ====================================  =========  =========  =========
R1       ``res_high_po_0p35``, L 19.2 µm       20.1 kΩ    23.4 kΩ    17.2 kΩ
C1       ``cap_mim_m3_1``, 17 × 30 × 30 µm     30.9 pF    34.7 pF    27.3 pF
C2       ``cap_mim_m3_1``, 20.3 × 20.3 µm      0.83 pF    0.93 pF    0.73 pF
=======  ====================================  =========  =========  =========

The switches are M1 (W 100 µm in 10 fingers, from the C1 node to ``vpre``)
and M2 (W 10 µm in 2 fingers, from ``vctrl`` to ``vpre``), both at the
minimum length.

At tt the zero 1 / (2π·R·C1) is at 0.26 MHz and the pole
(C1 + C2) / (2π·R·C1·C2) at 9.7 MHz, with C1/C2 = 37. The kit's R and C move
in the same direction at the corners, so both frequencies move by about
−25 % at slow and +33 % at fast. The pump's current is made on the same
resistor, so Icp·R stays within 5 % of 0.46 V.

Preset switches
---------------

The filter has no supply, so the switches are nfets driven by ``preset`` at
the supply level. With ``vpre`` near 0.9 V they have only about 0.8 V of gate
drive, less the body effect. M1 carries the charge of C1 and is wide. M2 only
has to charge C2 and is small. M1 was 400 µm at first, but at 100 µm its
resistance (about 300 Ω at tt) damps the ringing of the bias cell's ``vpre``
buffer on the 32 pF load, and the typical error fell from 5.9 to 4.9 mV.
Both switches are off when ``preset`` is low, with a gate 0.5 V or more below
either terminal. Their junctions are the only leakage from ``vctrl``.

Bench
-----

``benches/filter.sp`` (bench ``filter``) uses the bias cell itself as the
source of ``vpre``, one bias cell per filter, loaded as in the core (pump
disabled on ``vctrl``, a pfet diode on the tvc current output). The bias is
enabled at 0 and settles while the preset is open. At 500 ns ``preset``
rises through a kit buffer, with ``vctrl`` and the C1 node starting at 0 V in
one filter and at 1.2 V in the other. Both nodes are read 200 ns after the
preset edge and compared with ``vpre`` as it was just before the edge.

=========================  =============================================
figure                     meaning
=========================  =============================================
``preset_from_low_mv``     larger error of ``vctrl`` and C1 from 0 V
``preset_from_high_mv``    the same from 1.2 V
``preset_error_mv``        the larger of the two
=========================  =============================================

Results
~~~~~~~

All figures are from the schematic, bench ``filter`` at each corner.

=========================  ========  ========  ========
figure                     tt        slow      fast
=========================  ========  ========  ========
``vpre_v``                 0.929     0.882     0.967
``preset_from_low_mv``     0.10      0.79      0.17
``preset_from_high_mv``    4.90      50.3      0.76
``preset_error_mv``        4.90      50.3      0.76
=========================  ========  ========  ========

From 1.2 V at the slow corner the preset misses the 5 mV requirement by a
factor of ten. The charge of C1 has to return through the ``vpre`` buffer,
which sources current easily but sinks little, and ``vpre`` itself rises to
0.92 V and stays there for longer than 200 ns. A wider switch does not help
(400 µm gave 39 mV). The fix belongs to the bias cell's buffer, and the case
is listed in the failure notes.

Budget
------

The cell has 2 MOSFETs against its limit of 6.
