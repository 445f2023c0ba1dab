Charge pump
===========

The pump is a current-steering pump in two equal halves, normal and boost.
Each half has a pfet source and an nfet sink of 24 µA that stay on while the
bias runs, and minimum-length switches at their drains steer each current
either to ``out`` or to one shared idle node, ``idle``. A buffer holds
``idle`` at the voltage of ``out``, so a drain sits at the same voltage
whichever way its current goes, and no charge moves when a switch changes
over. A replica of one up and one dn path, with its middle node held at
``out`` by a small amplifier, trims the sinks' gate voltage so that up and
dn match wherever the loop locks. ``en`` gates the drives of the normal
half's output switches, and ``boost`` those of the boost half, which doubles
the current to 48 µA. The cell is ``xschem/pump.sch``, with the reason for
each size beside its device.

Ports
-----

=========  ======  ============================================================
port       dir     use
=========  ======  ============================================================
``up``     in      from the pfd, drives every up switch through its gates
``upb``    in      from the pfd, not used by the pump
``dn``     in      from the pfd, not used by the pump
``dnb``    in      from the pfd, drives every dn switch through its gates
``boost``  in      doubles the current, from the logic through a kit buffer
``en``     in      enables the output switches, from the logic through a kit buffer
``ibias``  inout   10 µA drawn out by the bias cell from the diode M2
``out``    inout   control voltage, to the filter and the oscillator
``vdd``    inout   supply
``vss``    inout   ground
=========  ======  ============================================================

``upb`` and ``dn`` keep their places in the port list. They no longer load
the pfd, which moves its ``dn`` edges about 6 ps earlier and ``upb`` about
15 ps earlier at tt, and leaves ``up`` and the reset pulse as they were.

Reference and mirrors
---------------------

The bias cell pulls 10 µA from M2 (W/L 20/2, five fingers). The sources M3
and M6 (48/2, twelve fingers) copy it 12:5 to 24 µA each. M1, a copy of an
output switch at the reference's current density, sits at M2's drain, so M2
works at the same drain voltage as the sources behind their switches. The
pump then gives 2.40 times its ``ibias`` at every point of the control range
(23.26 µA from the 9.70 µA that the bias cell gives at tt). Because the bias
current is made on ``res_high_po``, Icp·R follows the filter resistor.

The sinks M9 and M12 (12/4, twelve fingers) take their gate from ``vbn``, the
diode M18 (5/4) fed with 10 µA by M19. Their length keeps the current within
1% over the range where the dn switch passes ``out``'s voltage to the drain.

Idle node and its buffer
------------------------

Every idle switch ends on ``idle``. While no pulse runs, the four sources
put 48 µA into it and the four sinks take 48 µA out, so its buffer only
supplies the difference. During a pulse the node gives or lacks one half's
current, and C4 (1.8 pF) carries it, 13 mV for 1 ns of the normal current.
An earlier shared idle node, held by two resistors, fell by 0.5 V in a pulse
(see the failure notes). With ``out`` held at 0.95 V at tt and ``fb`` lagging
by 1 and 2 ns, the pfd and pump now put 23.5 and 46 fC into ``out``, the DC
current times the lag, and 48 and 94 fC in boost.

No single pair follows ``out`` from 0.5 to 1.2 V at 1.71 V. An nfet of W/L 10
at 2 µA needs 0.57 V of gate drive at tt and 0.61 V at fast, and a short pfet
0.7 to 0.85 V. The buffer is therefore two five-transistor amplifiers with
their outputs tied at ``idle``, each connected as a follower of ``out``:

- M25 to M29, a pfet pair of L 0.15 µm with a 10 µA tail from ``ibias`` and
  an nfet mirror, which works from 0 V up to about 1.05 V.
- M30 to M34, an nfet pair of L 0.5 µm with a 10 µA tail copied from the
  ``vbn`` diode and a short pfet mirror, whose low gate drive keeps M30
  saturated at 1.2 V. It works from about 0.65 V upward.

``idle`` follows ``out`` within 10 to 40 mV, the larger errors at the ends of
the range where one half works alone. It settles from a 20 mV step in about
20 ns and slews at about 5 mV/ns.

Replica loop
------------

M15 and M16 copy one up source and its switch at 10 µA into node ``x``, and
M17 copies a sink, with its gate on ``vbn``, out of it. The pfet pair M20 and
M21, with its 0.5 µA tail M22 and nfet mirror M23 and M24, compares ``x``
with ``out`` and adds the difference of its pair currents to the 10 µA in the
``vbn`` diode. When the sinks draw too little, ``x`` rises and ``vbn`` with
it, until ``x`` sits at ``out`` and the replica's sink carries exactly what
its source gives at that voltage. C3 (1 pF) on ``x`` is the loop's dominant
pole, and the diode keeps ``vbn`` a low-impedance node. The loop tracks
slowly, about 200 ns for 0.2 V, which is enough because it only moves the
sinks by their change of current with drain voltage, about 1% over the
range.

The tail limits the trim to 5% of the diode current, and above about 1 V the
pair runs out of headroom and the trim falls to zero, leaving the diode's own
current. There the dn switch works as a cascode, so the sink's drain no
longer follows ``out`` and the match no longer depends on it.

Switches and their drives
-------------------------

The pfet output switch has its gate at 0 when closed, so its source ``du``
settles where the switch carries the source current, about 1.05 V, whatever
``out`` is below about 0.9 V. It works as a cascode rather than a resistor,
which lets a pfet switch at the drain work with ``out`` as low as 0.2 V. The
nfet switches do the same from the other side above about 1 V. The idle
switches are copies of the output switches, so with ``idle`` at ``out`` a
drain rests where a pulse will take it.

Each switch is driven from ``up`` or ``dnb`` alone. The output switches of
the normal half are one gate from the pfd, and its idle switches two, so an
idle switch opens after its output switch has closed. The boost half repeats
the pattern one gate later.

=========================  ==============================  =============================
switch                     gate drive                      sizing
=========================  ==============================  =============================
M4, normal up to out       NAND(up, en)                    nfets 2/0.15 for a fast fall
M5, normal up to idle      inverter of that                2 / 1
M10, normal dn from out    NOR(dnb, en_b)                  series pfets 2.5/0.15, rise
                                                           matched to the NAND's fall
M11, normal dn from idle   inverter of that                1.5 / 0.75
M7, boost up to out        NAND(M5's drive, boost)         pfets 3, nfets 1.5
M8, boost up to idle       inverter of that                2 / 1
M13, boost dn from out     NOR(M11's drive, boost_b)       series pfets 5, nfets 0.5
M14, boost dn from idle    inverter of that                1.5 / 0.75
=========================  ==============================  =============================

The boost gates are sized so that the boost half's pulses last as long as
the normal half's. Out of boost, M7 and M13 stay open and M8 and M14 closed,
so the boost half's current runs through ``idle`` and its drains never float.

Enable and boost
----------------

The sources and sinks are never switched off. ``en`` low holds every output
switch open and every idle switch closed, so a held ``up`` or ``dn`` cannot
reach ``out`` and nothing in the pump has to settle again when ``en`` rises.
When the bias cell is off, ``ibias`` and ``vbn`` carry no current and the
whole cell is off. The pump draws 97 µA at tt with the bias running (79 µA
at slow, 119 µA at fast), 48 µA of it in the two halves.

Compliance
----------

The boosted current stays within 10% of its value at 0.85 V from 0.24 V to
1.53 V on ``out`` at the slow corner (bench figures below). From the top of
the control range a boosted up pulse may therefore lift ``out`` by 0.33 V.
With the slow corner's boosted Icp of 37.9 µA, R of 23.4 kΩ and C2 of
0.91 pF, the filter's step response Icp·R·(1 − exp(−t / R·C2)) reaches
0.33 V after about 10 ns. From the preset voltage the boosted pump stays in
compliance for a whole reference period.

Bench
-----

``benches/pump_spur.py`` (bench ``pump``) is a command bench on the
``CoreBench`` runs of ``kedss/corebench.py``, all at one corner:

- The oscillator with its output buffer and divider, in stepped runs. Band 8
  is read at 0.95 V, the bands either side of 960 MHz are guessed from it with
  a step of 5.5% and read in one run, and the nearer of them is read either
  side of 0.5 V, 0.95 V and 1.2 V (±0.05 V) in one run. The lock point is
  where that band runs at 960 MHz on its slope at 0.95 V. The gain at 0.5 V
  and at 1.2 V is the band's slope scaled by 960 MHz over its frequency
  there, because the ring's frequency is its current over its capacitance,
  so at a given ``vctrl`` the gain scales with the frequency from band to
  band.
- One DC run, with the pump fed by the real bias cell and its logic inputs
  by kit buffers. ``out`` is held by a source and swept from 0.2 to 1.7 V in
  50 mV steps with ``up`` or ``dn`` held, normal and doubled. The mismatch is
  taken over 0.5 to 1.2 V and the compliance from the doubled sweeps,
  interpolated between points. An ac run at 40 MHz then gives the
  admittance of the pump and of the filter at the three points, and with
  ``en`` low, sweeps from 0.5 to 1.2 V with gmin at 1 fS give the leakage,
  idle and with each switch held.
- One transient a point with ``out`` held at 0.5 V, the lock point and
  1.2 V: ``ref`` and ``fb`` from one 40 MHz source through two kit
  ``clkbuf_4``, the pump disabled for a first edge that puts the pfd in step,
  then enabled, and the next edge taken over one period from 3 ns before it.
  The charge at zero phase error is the current's integral over that period,
  by the trapezoids of the simulator's own steps.

In lock the loop moves ``fb`` until no net charge is left, so that charge
comes back as a short pulse at the reference edge. The bench takes the 40 MHz
component of the current with that pulse taken out, times the impedance of
the filter, the pump and the core's 15 fF wire estimate in parallel, as the
ripple on ``vctrl``. The oscillator's input is not in that load. The spur at
each point is 20·log10(Kvco·A / 2·fref) with that point's gain, and
``spur_dbc`` is the worst of the three.

At 20 ps steps the single edge gives the charge of the second and third
periods of a periodic run, from a 40 MHz clock with the pump enabled after
the first edge, within 0.03 fC at 0.5, 0.95 and 1.2 V at all three corners.
The bench's steps of 100 ps with trtol 1 stay within 0.1 fC of that. Without
the pulse taken out, the 40 MHz ripple at 0.95 V and tt is 48 to 51 µV at
steps of 10 and 20 ps, against 61 µV from the former ripple run with a free
``vctrl`` (``ref`` and ``fb`` in step, drift taken out), and almost all of it
is the 0.14 fC left each cycle. The bench exits non-zero if any run fails or
any file is missing or garbled.

``kedss/pump.py`` also gives the model bench its pump runs:

- ``current_lines(vdd, low=0.5, high=1.2, step=0.05, elements=(), extra=())``
  returns the lines of the DC run above, and
  ``read_currents(folder)`` returns its volts and the up, dn, doubled up and
  doubled dn currents in A, each positive.
- ``charge_lines(points, boost=False)`` returns the lines of the charge run at
  each voltage of ``points``, and ``read_charges(folder, count)`` its time,
  current and ``up`` for each point, which ``cycle_charge`` integrates.
- ``model_currents(run, low, high)`` runs the first on a ``CoreBench`` and
  returns the four currents averaged over ``low`` to ``high``.

Results
~~~~~~~

All figures are from the schematic, bench ``pump`` on commit 3228b7c with
``signoff sim signoff/kedss.toml pump --corner C``.

==========================  ========  ========  ========
figure                      tt        slow      fast
==========================  ========  ========  ========
``i_up_ua``                 23.26     18.93     28.13
``i_dn_ua``                 23.18     18.90     27.99
``i_up_boost_ua``           46.51     37.87     56.25
``i_dn_boost_ua``           46.36     37.79     55.97
``mismatch_pct``            0.80      0.60      0.98
``compliance_low_v``        0.20      0.24      0.20
``compliance_high_v``       1.63      1.53      1.70
``leak_off_na``             0.00006   0.039     0.00019
``kvco_band``               9         14        4
``vlock_v``                 1.016     0.963     0.998
``kvco_low_mhz_per_v``      124       144       90
``kvco_mhz_per_v``          318       278       344
``kvco_high_mhz_per_v``     302       254       327
``charge_low_fc``           0.06      0.31      −0.35
``charge_lock_fc``          0.23      0.72      −0.49
``charge_high_fc``          0.30      0.95      −0.54
``offset_max_ps``           13        50        19
``ripple_uv``               27.7      54.2      9.3
``spur_low_dbc``            −96.3     −93.7     −96.0
``spur_lock_dbc``           −79.2     −74.5     −88.0
``spur_high_dbc``           −74.9     −70.2     −81.9
``spur_dbc``                −74.9     −70.2     −81.9
==========================  ========  ========  ========

The currents are read at 0.95 V, and ``ripple_uv`` is the lock point's.
1.70 V is the end of the sweep. The charge at zero phase error stays within
±1 fC at every point, and the static phase offset within 50 ps. In boost the
same charge run gives −1.6 to +1.6 fC at 0.5, 0.95 and 1.2 V over the three
corners.

The bench was also run once at the crossings of the specification's ranges,
outside CI (``--corner slow --at temp=-40`` and ``--corner fast --at
temp=125 --at vdd=1.71``, same commit). The charge stays within 0.6 fC and
the mismatch within 1.03%, and the spur is −74.3 and −71.6 dBc. The
passives at the opposite corner to the transistors are in the crossing run
below.

At tt the pump and the real bias cell together are the 9.70 µA of the bias
cell at 2.40 times, so ``i_up_ua`` reads 23.26 µA against the plan's 24 µA.
The 3% lies in the bias cell's reference.

The bench took 57, 53 and 89 CPU seconds at tt, slow and fast (``signoff
sim`` alone on the development machine, the command's user and system time),
against 99, 123 and 181 seconds for the former bench on commit 0588f24.
Most of the saving is the oscillator's stepped runs and the short charge runs
in place of a 205 ns lock run at 20 ps steps, and at fast the DC run, which
needs gmin stepping at every point and has 150 points in place of 490.

Budget
------

The cell has 62 MOSFETs, twelve more than before. The idle buffer, the
replica amplifier and the ``vbn`` diode with its feed add 17, and the drive
gates and inverters of both halves 18. The source and sink enable switches
with their copies in the replica, the replica's nfet switch copy, the old idle
loads and the old drive gates go (23). The core stays under its limit of 600.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

========================  ========  ========  ================  =================
figure                    ss -40 C  ff 125 C  ss 125 C, RC low  ff -40 C, RC high
========================  ========  ========  ================  =================
spur_dbc (at most -35)    -70.9     -68.2     -64.7             -81.6
charge_max_fc (within 2)  0.69      0.60      1.07              -0.52
mismatch (%)              0.51      1.03      0.66              1.03
i_up (uA)                 21.5      23.6      25.4              20.7
========================  ========  ========  ================  =================

Every figure holds at every crossing; the passives opposite the transistors, not run before, give the worst spur (ss, 125 C, R low) and the largest static charge.
