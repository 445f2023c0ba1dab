Phase detector
==============

The phase detector is a tri-state detector of two kit flip-flops
(``sky130_fd_sc_hd__dfrtp_1``, D tied high) clocked by ``ref`` and ``fb``.
A kit ``a21oi_1`` resets both flops when the pump drive signals ``up`` and
``dn`` are both high, and holds them reset while ``en`` is low. Its
series pair on ``up`` and ``dn`` is the stack of a ``nand2_1``, and its
third input comes from ``en`` through a kit ``inv_1``. Because the reset is
taken after the output drivers, the two driver stages act as the reset
delay, so the flops see a reset pulse long enough to clear their master
latches, and both pump switches are closed together for 0.3 to 0.65 ns in
every cycle. This overlap removes the dead zone.

Two small samplers beside the detector compare the phase error with a window
and drive ``outside`` and ``late``. They are true single-phase flops with the
window logic merged into their input stage, and their delays are RC cells of
``res_high_po`` and MIM.

The kit's standard-cell SPICE has no junction areas, so every bench simulates
the kit cells (the flops, the nand and the buffers around the cell) from their
extracted layout, with capacitance only. Every figure below is from the
schematic with extracted kit cells.

Ports
-----

===========  ======  ==========================================================
port         dir     use
===========  ======  ==========================================================
``ref``      in      reference from the kit ``clkbuf_4``
``fb``       in      divided clock from the divider
``en``       in      pump enable (``pen``), 0 holds both flops reset
``up``       out     up pulse, drives the pump's idle switches
``upb``      out     complement of ``up``, drives the pump's output switches
``dn``       out     dn pulse, drives the pump's output switches
``dnb``      out     complement of ``dn``, drives the pump's idle switches
``outside``  out     1 when the last phase error was outside the window
``late``     out     1 when that error had ``fb`` lagging ``ref``
``vdd``      inout   supply
``vss``      inout   ground
===========  ======  ==========================================================

Both outputs are levels that hold for a whole cycle and are sampled by the
logic at mid-cycle through kit buffers.

Output drivers
--------------

Each flop output feeds two paths, an inverter pair for the true output and a
pass gate followed by one inverter for the complement. The pass gate stands
in for the missing stage, so the complementary edges line up within 20 ps at
every corner. Every output drives two pump switches. ``up`` also drives the
reset gate and both samplers, and ``dn`` drives the reset gate and the early
delay, and the inverters are sized for those loads.

Window
------

The phase error is compared net of the reset pulse, in both directions.

- Late side. ``ref`` charges R1 (38.8 kΩ) into C1 (9.1 µm square, 171 fF),
  and a skewed inverter (weak pfet, strong nfet) switches near the nfet
  threshold, about 0.38 of the supply. Three inverters square that edge into
  ``ck``, and on its rise a flop samples ``up`` AND ``dnb``. The flag is
  therefore set only when ``dn`` has not yet risen, and the reset overlap
  plays no part. While ``ref`` is low, M49 empties C1, so every cycle starts
  from zero.
- Early side. ``dn`` charges R2 (38.8 kΩ) into C2 (162 fF), and a flop
  clocked by ``up`` samples it through an input stage with the same low
  threshold. Since ``up`` and ``dn`` come through identical paths, the flop
  delay cancels and the flag is set when ``dn`` has been high longer than the
  RC delay at the moment ``ref`` arrives.

``outside`` is the OR of the two flags and ``late`` is the late flag alone.
Both flags are rewritten in every reference cycle, the late flag on ``ck``
and the early flag on the rise of ``up``.

The threshold sits low so that it follows the nfet threshold rather than half
the supply. This keeps the crossing time from stretching at the slow corner
and shrinking at the fast corner on top of the RC spread (the kit's R and C
together move by −25 % and +33 %).

The late sampler's input stage is a NAND of ``up`` and ``dnb`` under a clock
pfet (M21). M21 sits between the two data pfets and ``l1``, so once ``ck`` is
high nothing can pull ``l1`` up, whatever ``dnb`` does after the edge. The
RC ramp makes a slow edge at the skewed inverter, and the two extra clock
stages (M50 to M53) give ``ck`` an edge under 0.1 ns at every corner, so a
``dn`` edge close to the clock leaves ``l1`` between the rails only in a band
a few tens of picoseconds wide.

Hand calculation
~~~~~~~~~~~~~~~~

The late window is the time from ``ref`` to ``ck`` less the time from ``fb``
to the fall of ``dnb`` and the sampler's setup time:

- RC = 38.8 kΩ × 171 fF = 6.6 ns, and the crossing at 0.38 of the supply
  takes 6.6 ns × ln(1 / 0.62) = 3.2 ns, plus about 0.25 ns for the four
  inverters.
- ``fb`` to ``dn`` is 0.56 ns with the extracted flop (``dnb`` follows within
  20 ps) and the setup about 0.1 ns, which gives
  3.2 + 0.25 − 0.57 − 0.1 = 2.8 ns.

The bench reads 3.02 ns, because the skewed inverter's output falls later than
its DC threshold suggests (``ref`` to ``ck`` is 3.66 ns at tt). C1 and C2 were
set from the bench.

The plan asks for 2.8 ns at the typical corner, and the window there is
3.02 ns. The RC cell, the threshold and the flop delays spread by a factor of
1.8 from the fast to the slow corner, so 2.8 ns at tt would leave the fast
corner at 2.0 ns. At 3.02 ns the fast corner reads 2.16 ns and the slow corner
3.82 ns, both inside 2.0 to 4.5 ns.

Timing
------

Which side of the window a phase error lies on is known only once ``dn`` has
had time to reach the late sampler, so the late flag changes at the window
plus the path from ``fb`` to ``dnb`` and the sampler's own delay after the
reference edge: 3.75 ns at tt, 2.71 ns at fast and 4.89 ns at slow
(``outside_settle_ns``). The early flag settles within 1 ns of the reference
edge. At slow the late flag is therefore valid from 5 ns with about 0.1 ns to
spare.

A phase error within a few tens of picoseconds of the window edge leaves the
sampler undecided for a while, as in any sampler. At slow, the cycle with a
lag of 3.857 ns, just inside the late edge, gave a pulse on ``outside`` from
4.9 to 5.2 ns before it settled to 0 (``outside_unsettled`` is 1 there, and a
copy of the bench that writes the sampler's nodes shows the pulse). Either answer is right for
such an error, and the level is settled long before the logic samples it at
mid-cycle.

Start
-----

While ``en`` is low the flops are held reset, so the detector is empty
whatever state the supply ramp or the operating point left it in, and edges
on ``ref`` and ``fb`` give no pulse. The core drives ``en`` from the same
buffered pump enable as the pump, and the sequencer registers that enable on
the falling reference edge. ``en`` therefore rises in mid-cycle with no edge
pending, and the first reference edge after it and the divided edge nearest
that reference edge give a pulse pair like every later one.

``en`` must not rise just after a rising reference edge. The released ``ref``
flop would miss that edge, and a lagging divided edge would set ``dn`` for
nearly a period, a first correction of the wrong sign.

The window flags are not held. While ``en`` is low the late flag is rewritten
at every reference edge and reads 0, and the early flag keeps its last value
until the next rise of ``up``, which after power-up is whatever the supply
ramp left. ``outside`` as sampled on the edge that raises ``en`` can therefore
read 1. The sequencer takes no boost on that edge (it requires the pump to
have been enabled already), and the lock detector and the band recovery's
sign read ``outside`` only while the pump was enabled, so the stale level is
never used. ``outside`` is valid from 5 ns after the first reference edge
after ``en`` rises, as in every later cycle. In the loop bench's runs at tt,
slow and fast the operating point left it at 0.

Bench
-----

``benches/pfd.sp`` (bench ``pfd``) feeds ``ref`` through a kit ``clkbuf_4``
and ``fb`` through a kit ``buf_1``, both from 100 Ω sources with 0.3 ns
edges, and loads the detector with the real pump, filter and bias, and with
kit buffers on ``outside`` and ``late``. In the first run ``fb`` lags by
1.7 ns and the lag grows by 50 ps a cycle for 60 cycles. The second run does
the same with ``fb`` leading. A single clearing pulse before the first edges
puts the flops in a known state. The maximum time step is 20 ps, because at
100 ps the window read up to 0.25 ns off.

signoff writes the extracted view of a kit cell that the deck places itself,
but a listed cell's own kit cells come with it in the kit's plain SPICE. The
deck therefore places one idle ``dfrtp_1``, ``a21oi_1`` and ``inv_1``, whose
extracted views come first, and ngspice ignores the later plain copies. Before
the first run the deck reads a wiring capacitor inside each kit instance on
``ref``, ``fb`` and in the detector, which only an extracted view has, and
stops if one is missing.

=======================  =========================================================
figure                   meaning
=======================  =========================================================
``extracted_kit_cells``  kit instances found extracted (6, or the run stops)
``window_late_ns``       lag at which ``outside`` first reads 1, midway between cycles
``window_early_ns``      the same for a lead
``window_ns``            the smaller of the two
``reset_ns``             mean time per cycle with ``up`` and ``dn`` both high
``late_errors``          outside cycles whose ``late`` has the wrong sign
``window_glitches``      cycles past the flip that read inside again
``outside_unsettled``    cycles whose ``outside`` at 5 ns or 24 ns after the
                         reference edge differs from its value at mid-cycle
``outside_settle_ns``    latest crossing of ``outside`` after the reference edge
                         in a cycle where it changes
=======================  =========================================================

``benches/pfd_start.sp`` (bench ``pfd_start``) has the same inputs and load,
with ``en`` from a 100 Ω source through the kit ``buf_1`` that the core puts
on the pump enable. There is no clearing pulse. The operating point is found
with ``en`` low, two reference edges pass while it stays low, and ``en``
rises with the second falling reference edge. ``fb`` lags by 1.5 ns at the
sources in the first run and leads by 1.5 ns in the second, and each run
lasts 120 ns with a 20 ps maximum step. ``benches/pfd_start_check.py`` reads
the waveforms with ``kedss/pfd.py``. The applied error is the ``fb`` edge
nearest the first reference edge after ``en`` rises, less that reference
edge, both at the detector's inputs. A pulse still high when ``en`` rises is
taken to begin there.

=======================  =========================================================
figure                   meaning
=======================  =========================================================
``start_applied_*_ns``   applied phase error of the run (``lag`` or ``lead``)
``start_pulse_*_ns``     width of the first ``up`` pulse after ``en`` rises, less
                         that of the first ``dn`` pulse
``start_error_*_ns``     ``start_pulse`` less ``start_applied``
``next_error_*_ns``      the same for the pulse pair after the first
``start_error_ns``       the larger magnitude of the two ``start_error``
``start_sign_errors``    runs whose first pulse has the wrong sign
``start_held_edges``     ``up`` or ``dn`` edges while ``en`` is low, and pulses
                         still high when it rises
``extracted_kit_cells``  kit instances found extracted (7, or the run stops)
=======================  =========================================================

The project row ``pfd_start_error`` holds ``start_error_ns`` within ±0.2 ns at
every corner. That is twice the offset between the ``up`` and ``dn`` paths
at slow, and two orders below the error of a pending or missed edge, which is
close to a whole period.

Results
~~~~~~~

All figures are from the schematic with extracted kit cells, benches ``pfd``
and ``pfd_start`` run alone with ``signoff sim`` at each corner on commit
e2b01e6 (``pfd_start`` again on ab645bd, with the same figures). CPU is the
user and system time of the run.

=======================  ========  ========  ========
figure                   tt        slow      fast
=======================  ========  ========  ========
``window_late_ns``       3.02      3.88      2.16
``window_early_ns``      3.08      3.82      2.24
``window_ns``            3.02      3.82      2.16
``reset_ns``             0.43      0.63      0.32
``late_errors``          0         0         0
``window_glitches``      0         0         0
``outside_unsettled``    0         1         0
``outside_settle_ns``    3.75      4.89      2.71
``extracted_kit_cells``  6         6         6
CPU                      263 s     287 s     271 s
=======================  ========  ========  ========

With the ``nand2_1`` reset gate (commit 34f35a2) the windows were the same
and the reset pulse was 0.41, 0.60 and 0.30 ns, 20 to 30 ps shorter than
with the ``a21oi_1``. On commit 0588f24, with the kit's plain SPICE and the former
sampler, the bench at tt read 3.17 ns late, 3.03 ns early and a reset pulse
of 0.30 ns.

=========================  ========  ========  ========
figure                     tt        slow      fast
=========================  ========  ========  ========
``start_applied_lag_ns``   1.598     1.607     1.586
``start_pulse_lag_ns``     1.648     1.708     1.598
``start_error_lag_ns``     0.050     0.102     0.012
``next_error_lag_ns``      0.051     0.103     0.013
``start_applied_lead_ns``  −1.402    −1.394    −1.414
``start_pulse_lead_ns``    −1.358    −1.299    −1.407
``start_error_lead_ns``    0.044     0.095     0.007
``next_error_lead_ns``     0.045     0.096     0.008
``start_error_ns``         0.050     0.102     0.012
``start_sign_errors``      0         0         0
``start_held_edges``       0         0         0
``extracted_kit_cells``    7         7         7
CPU                        22 s      21 s      23 s
=========================  ========  ========  ========

The first pulse pair after ``en`` rises differs from the next by 1.3 ps at
most, at every corner and on both sides, so the first correction is that of
any later cycle. The error left in both is the detector's own offset with
these input buffers (``ref`` from a ``clkbuf_4``, ``fb`` from a ``buf_1``),
which the loop holds as a static phase offset.

Budget
------

The cell has 117 MOSFETs: 56 in the two flops, 6 in the reset gate, 2 in the
inverter on ``en`` and 53 of its own. The hold on ``en`` added four to the
``nand2_1`` that the reset gate replaced. The delay capacitors are MIM and
the resistors ``res_high_po_0p35``.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, before the ``en`` input, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

============================  ===========  ===========  ================  =================
figure                        ss -40 C     ff 125 C     ss 125 C, RC low  ff -40 C, RC high
============================  ===========  ===========  ================  =================
window late / early (ns)      4.40 / 4.35  2.07 / 2.23  2.13 / 2.52       3.81 / 3.49
reset pulse (ns)              0.58         0.40         0.60              0.31
late_errors, window_glitches  0, 0         0, 0         0, 0              0, 0
outside_unsettled             1            0            0                 1
============================  ===========  ===========  ================  =================

The window stays within the plan's 2.0 to 4.5 ns at every crossing. As at slow (``pfd_outside_slow`` in the pending list), ``outside`` is not yet settled 5 ns after the reference edge at ss and -40 C and at ff and -40 C; the logic samples it at mid-cycle, 12.5 ns after the edge.
