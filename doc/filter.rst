Loop filter
===========

The filter is the usual second-order network on ``vctrl``: R in series with
C1 to ground, and C2 from ``vctrl`` to ground. Two transmission gates preset
it, one from ``vpre`` to the C1 node and one from ``vpre`` to ``vctrl``. With
both ends of R held at ``vpre``, C1 and C2 follow ``vpre`` together.

Ports
-----

==========  ======  ===========================================================
port        dir     use
==========  ======  ===========================================================
``vctrl``   inout   control voltage, shared with the pump and the oscillator
``vpre``    inout   preset voltage from the bias cell
``preset``  in      high closes both switches, from the logic through a kit buffer
``vdd``     inout   supply of the switches' inverter and n-well
``vss``     inout   ground
==========  ======  ===========================================================

Components
----------

The devices are those of the schematic, ``xschem/filter.sch``. The values are
R, C1 and C2 as the model bench fits them to the filter cell's own admittance
at ``vctrl`` from 1 kHz to 10 GHz, with the preset open and ``vctrl`` at
0.9 V, in CI's run on a clean clone of 550d56f (schematic, the figures that
the README gives). The fit takes in all that the cell itself puts on
``vctrl``, its switches included; the pump, the bias cell and the
oscillator's input are not in it.

=======  ====================================  =========  =========  =========
part     device                                tt         slow       fast
=======  ====================================  =========  =========  =========
R1       ``res_high_po_0p35``, L 24 µm         24.8 kΩ    29.0 kΩ    21.3 kΩ
C1       ``cap_mim_m3_1``, 9 × 30 × 30 µm      16.5 pF    18.5 pF    14.6 pF
C2       ``cap_mim_m3_1``, 20.3 × 20.3 µm      0.86 pF    0.96 pF    0.75 pF
=======  ====================================  =========  =========  =========

From these values, at tt the zero 1 / (2π·R·C1) is at 0.39 MHz
(R·C1 = 0.41 µs) and the pole (C1 + C2) / (2π·R·C1·C2) at 7.9 MHz, with
C1/C2 = 19. The kit's R and C move in the same direction at the corners, so
the zero is at 0.30 MHz at slow and 0.51 MHz at fast, and the pole at 6.0 and
10.5 MHz, both 23 to 24 % lower at slow and 32 to 33 % higher at fast, and
C1/C2 stays between 19.2 and 19.5.
The pump's current is made on the same kind of resistor, so with the pump's
normal current from the same run (23.3, 18.9 and 28.1 µA) Icp·R is 0.58,
0.55 and 0.60 V, within 4.4 % of 0.573 V.

Preset switches
---------------

=======  ==========================  ==========================================
device   size (L 0.15 µm)            use
=======  ==========================  ==========================================
M1       nfet, W 200 µm, 20 fingers  C1 node to ``vpre``
M3       pfet, W 200 µm, 20 fingers  C1 node to ``vpre``
M2       nfet, W 20 µm, 4 fingers    ``vctrl`` to ``vpre``
M4       pfet, W 20 µm, 4 fingers    ``vctrl`` to ``vpre``
M5, M6   pfet 4 µm, nfet 2 µm        inverter making ``preset_b``
=======  ==========================  ==========================================

With ``vpre`` near 0.9 to 1.0 V, neither device of a gate has much drive. The
nfet's gate is 0.8 to 0.9 V above ``vpre``, less its body effect, and with
both terminals at 1.2 V it is off. The pfet, whose n-well is at the supply,
carries the top of the range. At ``vpre`` the C1 gate
measures 57 Ω at tt, 74 Ω at slow and 17 Ω at fast, but 1.9 kΩ for ss at
1.71 V and −40 C, where both devices sit near their thresholds. That case sets
the width: at 40 µm the preset from 1.2 V was still 86 mV off after 200 ns
there (see the failure notes). The ``vctrl`` gate is a tenth of the C1 gate,
as C2 is far smaller than C1. The inverter turns the 220 µm of pfet gate over
in about 1 ns.

When ``preset`` is low every switch has a gate at least 0.5 V beyond both
terminals over the control range, so the switches' junctions are the only
leakage on ``vctrl``. Neither the leakage nor the charge that the switches
release onto C1 and C2 when the preset opens has been measured.

The filter contains 6 MOSFETs. Together with the bias cell it added 6 to the
core, which holds 578 with the kit cells' transistors.

Bench
-----

``benches/filter.sp`` (bench ``filter``) uses the bias cell itself as the
source of ``vpre``, one bias cell per filter, loaded as in the core (pump
disabled on ``vctrl``, a pfet diode on the tvc current output). The
oscillator's input, one gate of some tens of fF beside C2's 0.84 pF, is left
out to keep the run short. ``preset`` and ``bias_en`` come through kit
buffers. Two sequences are simulated in one
run, each from the ends of the control range:

- A retarget: the bias runs from its operating point, and at 205 ns
  ``preset`` rises with ``vctrl`` and the C1 node at 0.5 V or 1.2 V. Both are
  read 200 ns after the preset edge, the 8 reference cycles that a retarget
  gives.
- After reset: ``preset`` is already high and ``bias_en`` rises at 5 ns, so
  the bias starts with the filter on it, from 0 V (cold start), 0.5 V or
  1.2 V. Both nodes are read 400 ns after the ``bias_en`` edge, the 16 cycles
  of BIAS.

Every error is taken against ``vpre`` of the retarget's bias cell 10 ns
before its preset edge, which is the settled value that the next search
frame relies on. ``preset_error_mv`` is the largest of all ten errors, so the
row judges both sequences. The retarget has the shorter time with the bias
already running, and the reset adds the bias start-up, so neither covers the
other.

============================  ==================================================
figure                        meaning
============================  ==================================================
``vpre_v``                    ``vpre`` before the retarget
``retarget_low_vctrl_mv``     ``vctrl`` less ``vpre`` 200 ns after the preset
                              edge, from 0.5 V, and likewise ``_c1_mv`` for the
                              C1 node and ``retarget_high_`` from 1.2 V
``reset_zero_vctrl_mv``       the same 400 ns after ``bias_en`` rises, from 0 V,
                              and likewise ``reset_low_`` and ``reset_high_``
``retarget_time_ns``          longest time from the preset edge until both
                              nodes stay within 5 mV of ``vpre``
``reset_time_ns``             the same from the ``bias_en`` edge
``preset_error_mv``           largest magnitude of the ten errors
============================  ==================================================

Results
~~~~~~~

All figures are from the schematic, bench ``filter`` on commit 658fe1f at each
corner. Errors are in mV.

=============================  =========  =========  =========
figure                         tt         slow       fast
=============================  =========  =========  =========
``vpre_v``                     0.964      0.920      1.003
``retarget_low_vctrl_mv``      0.0002     0.027      0.000
``retarget_low_c1_mv``         0.0001     0.026      0.000
``retarget_high_vctrl_mv``     0.0003     0.009      −0.001
``retarget_high_c1_mv``        0.0002     −0.0003    −0.001
every ``reset_`` error (six)   0.000      −0.0002    0.000
``retarget_time_ns``           60.2       68.8       48.1
``reset_time_ns``              108.2      137.5      96.4
``preset_error_mv``            0.0003     0.027      0.001
=============================  =========  =========  =========

The bench was also run once at the specification's crossings (``--at`` with
the slow and fast corners, same commit). For ss at 1.71 V and −40 C the worst
error is 0.056 mV, the retarget takes 121.0 ns and the reset 101.9 ns. For ff
at 1.71 V and 125 C they are 0.043 mV, 71.2 ns and 101.2 ns. The passives
at the corner opposite to the transistors are in the crossing run below.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

===========================  ========  ========  ================  =================
figure                       ss -40 C  ff 125 C  ss 125 C, RC low  ff -40 C, RC high
===========================  ========  ========  ================  =================
preset_error_mv (at most 5)  0.064     0.113     0.016             0.008
retarget_time_ns             62.6      70.2      66.9              54.0
reset_time_ns                101.2     109.4     94.0              120.1
===========================  ========  ========  ================  =================

The preset error holds at every crossing, the passives opposite the transistors included.
