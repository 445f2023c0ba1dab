Phase detector
==============

The phase detector is a tri-state detector of two kit flip-flops
(``sky130_fd_sc_hd__dfrtp_1``, D tied high) clocked by ``ref`` and ``fb``.
A kit ``nand2_1`` of the pump drive signals ``up`` and ``dn`` resets both
flops. Because the reset is taken after the output drivers, the two driver
stages act as the reset delay, so the flops see a reset pulse long enough to
clear their master latches, and both pump switches are closed together for
0.3 to 0.6 ns in every cycle. This overlap removes the dead zone.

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

The flops start from whatever state the operating point leaves them in, as
they do at power-up. The pump's drives are gated by its enable, and the
sequencer enables the pump only in BOOST, after the BIAS and SEARCH states,
by which time reference and divided edges have cleared the detector, so a
stray ``up`` at the start moves no charge. A bench
that runs the pump from time zero clears the detector first, as the pfd and
pump benches do.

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
deck therefore places one idle ``dfrtp_1`` and one idle ``nand2_1``, whose
extracted views come first, and ngspice ignores the later plain copies. Before
the first run the deck reads a wiring capacitor inside each kit instance on
``ref``, ``fb`` and in the detector, which only an extracted view has, and
stops if one is missing.

=======================  =========================================================
figure                   meaning
=======================  =========================================================
``extracted_kit_cells``  kit instances found extracted (5, or the run stops)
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

Results
~~~~~~~

All figures are from the schematic with extracted kit cells, bench ``pfd`` run
alone with ``signoff sim`` at each corner: tt and fast on commit 34f35a2, slow
on commit 0827175, whose detector, pump, filter, bias and bench are those of
34f35a2. CPU is the user and system time of the run.

=======================  ========  ========  ========
figure                   tt        slow      fast
=======================  ========  ========  ========
``window_late_ns``       3.02      3.88      2.16
``window_early_ns``      3.08      3.82      2.24
``window_ns``            3.02      3.82      2.16
``reset_ns``             0.41      0.60      0.30
``late_errors``          0         0         0
``window_glitches``      0         0         0
``outside_unsettled``    0         1         0
``outside_settle_ns``    3.75      4.89      2.71
``extracted_kit_cells``  5         5         5
CPU                      681 s     823 s     723 s
=======================  ========  ========  ========

On commit 0588f24, with the kit's plain SPICE and the former sampler, the
same bench at tt read 3.17 ns late, 3.03 ns early and a reset pulse of
0.30 ns, in 692 s.

Budget
------

The cell has 113 MOSFETs: 56 in the two flops, 4 in the reset gate and 53 of
its own, four more than before for the late sampler's clock. The delay
capacitors are MIM and the resistors ``res_high_po_0p35``.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

============================  ===========  ===========  ================  =================
figure                        ss -40 C     ff 125 C     ss 125 C, RC low  ff -40 C, RC high
============================  ===========  ===========  ================  =================
window late / early (ns)      4.40 / 4.35  2.07 / 2.23  2.13 / 2.52       3.81 / 3.49
reset pulse (ns)              0.58         0.40         0.60              0.31
late_errors, window_glitches  0, 0         0, 0         0, 0              0, 0
outside_unsettled             1            0            0                 1
============================  ===========  ===========  ================  =================

The window stays within the plan's 2.0 to 4.5 ns at every crossing. As at slow (``pfd_outside_slow`` in the pending list), ``outside`` is not yet settled 5 ns after the reference edge at ss and -40 C and at ff and -40 C; the logic samples it at mid-cycle, 12.5 ns after the edge.
