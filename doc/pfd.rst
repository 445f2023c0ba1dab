Phase detector
==============

The phase detector is a tri-state detector of two kit flip-flops
(``sky130_fd_sc_hd__dfrtp_1``, D tied high) clocked by ``ref`` and ``fb``.
A kit ``nand2_1`` of the pump drive signals ``up`` and ``dn`` resets both
flops. Because the reset is taken after the output drivers, the two driver
stages act as the reset delay, so the flops see a reset pulse long enough to
clear their master latches, and both pump switches are closed together for
0.2 to 0.45 ns in every cycle. This overlap removes the dead zone.

Two small samplers beside the detector compare the phase error with a window
and drive ``outside`` and ``late``. They are true single-phase flops with the
window logic merged into their input stage, and their delays are RC cells of
``res_high_po`` and MIM, so the cell stays within its budget of 110 MOSFETs.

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

- Late side. ``ref`` charges R1 (38.8 kΩ) into C1 (167 fF), and a skewed
  inverter (weak pfet, strong nfet) switches near the nfet threshold, about
  0.38 of the supply. An inverter squares that edge into ``ck``, and on its
  rise a flop samples ``up`` AND ``dnb``. The flag is therefore set only when
  ``dn`` has not yet risen, and the reset overlap plays no part. While ``ref``
  is low, M49 empties C1, so every cycle starts from zero.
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

Hand calculation
~~~~~~~~~~~~~~~~

The late window is the time from ``ref`` to ``ck`` less the time from ``fb``
to the fall of ``dnb`` and the sampler's setup time:

- RC = 38.8 kΩ × 167 fF = 6.5 ns, and the crossing at 0.38 of the supply
  takes 6.5 ns × ln(1 / 0.62) = 3.1 ns, plus 0.14 ns for the two inverters.
- ``fb`` to ``dnb`` is 0.40 ns and the setup about 0.13 ns, which gives
  3.1 + 0.14 − 0.40 − 0.13 = 2.7 ns.

The bench reads 3.1 ns, because the skewed inverter's output falls later than
its DC threshold suggests. C1 and C2 were set from the bench.

The window is 3.0 ns at the typical corner rather than 2.8 ns. The RC cell,
the threshold and the flop delays spread by a factor of 1.7 to 1.8 from the
fast to the slow corner, and 3.0 ns keeps the fast corner above 2.0 ns with
some margin while the slow corner stays below 4.5 ns.

Timing
------

At the slow corner the late flag settles close to 5 ns after the reference
edge, so in the one cycle where the flag changes it may still move just after
the 5 ns mark (``outside_unsettled`` counts such cycles). It is settled long
before the logic samples it at mid-cycle. The early flag settles within
0.6 ns of the reference edge.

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

=====================  ===========================================================
figure                 meaning
=====================  ===========================================================
``window_late_ns``     lag at which ``outside`` first reads 1, midway between cycles
``window_early_ns``    the same for a lead
``window_ns``          the smaller of the two
``reset_ns``           mean time per cycle with ``up`` and ``dn`` both high
``late_errors``        outside cycles whose ``late`` has the wrong sign
``window_glitches``    cycles past the flip that read inside again
``outside_unsettled``  cycles whose ``outside`` at 5 ns or 24 ns after the
                       reference edge differs from its value at mid-cycle
=====================  ===========================================================

Results
~~~~~~~

All figures are from the schematic, bench ``pfd`` at each corner.

=====================  ========  ========  ========
figure                 tt        slow      fast
=====================  ========  ========  ========
``window_late_ns``     3.12      4.08      2.26
``window_early_ns``    3.03      3.77      2.19
``window_ns``          3.03      3.77      2.19
``reset_ns``           0.31      0.43      0.23
``late_errors``        0         0         0
``window_glitches``    0         0         0
``outside_unsettled``  0         1         0
=====================  ========  ========  ========

Budget
------

The cell has 109 MOSFETs against its limit of 110: 56 in the two flops,
4 in the reset gate and 49 of its own. The delay capacitors are MIM and the
resistors ``res_high_po_0p35``.
