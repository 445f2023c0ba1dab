Charge pump
===========

The pump is a current-steering pump with a replica-biased sink. Each of the
two halves (normal and boost) has a pfet source of 24 µA and an nfet sink of
24 µA that never turn off while the pump is enabled. Their currents are
steered between ``out`` and an idle node of their own side (``idle_up``,
``idle_dn``) by minimum-length switches at their drains. The boost half is enabled by ``boost`` AND ``en``, so the boosted
current is 48 µA.

Ports
-----

=========  ======  ============================================================
port       dir     use
=========  ======  ============================================================
``up``     in      from the pfd, opens the up idle switches
``upb``    in      from the pfd, closes the up output switches
``dn``     in      from the pfd, closes the dn output switches
``dnb``    in      from the pfd, opens the dn idle switches
``boost``  in      doubles the current, from the logic through a kit buffer
``en``     in      enables the pump, from the logic through a kit buffer
``ibias``  inout   10 µA drawn out by the bias cell from the diode M2
``out``    inout   control voltage, to the filter and the oscillator
``vdd``    inout   supply
``vss``    inout   ground
=========  ======  ============================================================

Reference and mirrors
---------------------

The bias cell pulls 10 µA from the diode M2 (W/L 20/2, five 4 µm fingers),
which sits behind M1, a copy of the enable switch. The sources M4 and M8
(48/2, twelve fingers) mirror it 12:5 to 24 µA each. Because the bias current
is made on ``res_high_po``, Icp·R follows the filter resistor (0.46 V at tt,
0.44 V at slow, 0.48 V at fast).

The replica M19 to M24 copies one up path and one dn path at 10 µA: the
enable switch, the source, the output switch, the sink and its enable switch,
each at the same current density as in the main path. Its sink M23 is
diode-connected through the replica switch, so ``vbn`` is the voltage at
which a sink carries exactly what a source gives. At ``out`` = ``vbn``
(about 0.83 V, the middle of the 0.5 to 1.2 V range) up and dn match, and
away from it the mismatch grows only with the sources' output resistance.
The sinks are 12/4 and the sources 48/2 for that reason. No amplifier is
needed: the bench shows 1.2 to 1.6 % worst mismatch over the range.

Switches
--------

The pfet output switch has its gate at 0 when closed, so its source ``du``
settles where the switch carries the source current, about 1.1 V, whatever
``out`` is below that. It behaves as a cascode rather than a resistor, which
is why a pfet switch at the drain works with ``out`` as low as 0.2 V. The
nfet switches do the same from the other side. Between pulses the sources'
current goes into ``idle_up``, which an nfet diode (2.4/1) holds near 0.87 V,
and the sinks draw theirs from ``idle_dn``, which an nfet follower from vdd
(8/1) holds near 0.90 V (tt). The sources stay in saturation and the sink
drains rest near 0.82 V, close to ``out``, so little charge moves into
``out`` when a switch closes. Each side has its own idle node because the up
current leaves its node during an up pulse while the sinks keep drawing
theirs. With one shared node the node fell to 0.37 V in a 2 ns pulse, and the
sink drains then took that charge out of ``out`` in the reset pulse.

With the pfd driven by a fixed lag (pfd, pump and filter, tt) the charge into
the filter is 22.6 fC per ns of lag, 98 % of the DC current of 23.1 µA, with
an offset of −1.9 fC (about 80 ps of static phase offset).

Enable and boost
----------------

``en`` low opens M3 and M12 (and through the NAND, M7 and M16) at the sources
of the main devices, while the bias and the replica keep running, so no bias
node has to settle again when ``en`` rises. The pfet enable switches have
a length of 0.5 µm because at 0.15 µm they leaked 13.5 nA into ``out`` at the
slow corner. The reference diode and the replica carry copies of the enable
switches, so their drops are matched.

The four switch gates are driven through gates with ``en``, so a held ``up``
or ``dn`` cannot reach ``out`` while the pump is off. Each switch has one gate
of its own, so every path from the pfd to a switch is one gate long:

============  =====================  ===================================
switch        gate drive             sizing
============  =====================  ===================================
up to out     NAND(up, en)           nfets 2/0.15 for a fast fall
up to idle    NOR(upb, en_b)         series pfets 4/0.15
dn to out     NOR(dnb, en_b)         series pfets 2.5/0.15, rise matched
dn to idle    NAND(dn, en)           minimum
============  =====================  ===================================

Compliance
----------

The boosted current stays within 10 % of its value at 0.85 V from 0.25 V to
1.52 V on ``out`` at the slow corner (bench figures below). From the top of
the control range (1.2 V) a boosted up pulse may therefore lift ``out`` by
0.32 V. With the slow corner's Icp of 38 µA, R of 23.4 kΩ and C2 of 0.91 pF,
the step response of the filter, Icp·R·(1 − exp(−t / R·C2)), reaches 0.32 V
after about 9 ns. From the preset voltage the boosted pump stays in
compliance for a whole reference period.

Bench
-----

``benches/pump_spur.py`` (bench ``pump``) is a command bench with three
parts, all at the same corner:

- DC sweeps of ``out`` in 10 mV steps with ``up`` or ``dn`` held closed, the
  pump fed by the real bias cell and its logic inputs by kit buffers. The
  normal sweeps cover the control range (0.5 to 1.2 V) and the boosted ones
  0.2 to 1.7 V, since compliance is taken in boost only. With ``en`` low,
  sweeps from 0.5 to 1.2 V give the leakage.
- The pfd, pump, filter and bias in lock: ``ref`` and ``fb`` from one 40 MHz
  source through two kit ``clkbuf_4``, ``vctrl`` starting at 0.95 V, 205 ns
  at time steps of at most 20 ps. The 40 MHz amplitude of ``vctrl`` is taken
  over the four periods from the fifth reference edge. The drift is the
  straight line through the means of the first and the last period, and
  each half of the window must give the amplitude of the whole within 2 %,
  or the bench fails.
- The oscillator with its output buffer and the divider, one transient a
  point, started from zero (``uic``) and timed over eight cycles of
  ``clk_out`` from its twelfth rising edge. Band 8 is measured at 0.95 V,
  the two bands either side of 960 MHz are guessed from it with a step of
  5.5 % a band and measured in one run, and the guess is repeated until two
  adjacent bands lie either side of 960 MHz. Kvco is measured in the nearer
  of the two between 0.90 and 1.00 V. The spur is
  20·log10(Kvco·A / 2·fref).

With a 10 ps step the ripple at tt moves by 0.06 dB. The frequency count
lies within 0.015 % of the settled frequency at every corner, and Kvco within
0.2 %. The bench takes about 1.5 to 2 CPU minutes a corner, and exits non-zero
if any simulation fails.

Results
~~~~~~~

All figures are from the schematic, bench ``pump`` run at each corner on the
bench described above.

=======================  ========  ========  ========
figure                   tt        slow      fast
=======================  ========  ========  ========
``i_up_ua``              23.1      18.9      27.9
``i_dn_ua``              23.2      19.0      27.9
``i_up_boost_ua``        46.2      37.7      55.9
``i_dn_boost_ua``        46.4      38.0      55.9
``mismatch_pct``         1.18      1.25      1.62
``compliance_low_v``     0.22      0.25      0.20
``compliance_high_v``    1.62      1.52      1.70
``leak_off_na``          0.0017    0.040     0.0020
``ripple_uv``            790       1399      133
``kvco_band``            9         14        4
``kvco_mhz_per_v``       319       277       343
``spur_dbc``             −50.0     −46.3     −64.8
=======================  ========  ========  ========

The currents are read at 0.95 V. The compliance limits are the edges of the
sweep's 10 % band (1.70 V is the end of the sweep). The leakage is taken with
``en`` low, idle and with ``up`` or ``dn`` held. With the switches held open
while the pump is off, the slow leakage fell from 0.50 nA to 0.040 nA.

The clean-clone CI run of 9aa8b80 took the ripple over twelve periods from
the ninth edge with a line fitted to every sample, which follows part of the
sawtooth ripple. Against it the DC figures and the band are the same, Kvco is
within 0.1 %, and the ripple and the spur are higher by 1.5 % and 0.12 dB at
tt, 0.8 % and 0.06 dB at slow, and 1.3 % and 0.11 dB at fast.

Budget
------

The cell has 50 MOSFETs, above the 40 first set for it, because the gated
switch drives add 16 and the idle loads two. The core stays under its limit of 600.
