Logic failures
==============

Loss-of-lock bit one cycle late
-------------------------------

The sticky loss-of-lock bit was set one cycle after LOCK fell back to BOOST,
because the sequencer registered its loss pulse before the register block
took it. The loss pulse is now combinational from the sequencer's next-state
logic, so the bit and the state change share an edge. Shown by tb_logic, case
"4 outside cycles in LOCK give loss of lock".

Package name unresolved in a port connection
--------------------------------------------

In the search and loop wrappers, ``ADDR_STATUS`` in an instance port
connection was not found through the module header's package import. Icarus
declared an implicit 1-bit wire instead, so the address was 0 (TARGET).
The wrappers now write ``kedss_pkg::ADDR_STATUS``. Shown by the iverilog
``-Wall`` warning when the wrappers were first built.

Time reversal in the cosimulation
---------------------------------

The first cold-start check stopped with "time reversal in Icarus Shim VPI"
and "XSPICE time is behind vtime" near 0.5 ns. The wrapper pulsed reset with
``#0.5`` delays, Icarus ran ahead to its own event, and ngspice then rejected
a time step before it. The outputs were also unknown until that reset, and
the dac bridge drove them at {vdd}/2, so bias enable crossed the threshold at
0.17 ns. Every wrapper now resets and sets its start state at t = 0 in zero
time and has no delays. Shown by the cosim check run, tt.

Bracketed node names in XSPICE vectors
--------------------------------------

A subcircuit with ports named ``band[3]`` and a subcircuit fed from nets of
that name both failed with "Arrays of arrays not allowed", because the name
lands inside an XSPICE vector after expansion. The cosimulation subcircuit
uses ``band_3`` and ``p_3`` style names in the same port order, and the
nets joined to it must be named the same way. Shown by a scratch probe deck
at tt.

Modulator cleared at each turn of the triangle
----------------------------------------------

A triangle that runs 0, 1 .. 640 .. 1, 0 reads zero deviation once a period.
With an integer target the modulator then clears its accumulators, as it must
whenever NFRAC and the deviation are both zero, and the phase error that they
held stays in the divided clock as a step. With the zero sample put back at
each turn, the modulator twin at 24.0 and depth 4 gave a divided-clock phase
from −1.60 to +0.98 oscillator periods against the exact word over 8 periods,
where the profile without it stays within ±1 (twin of commit 0f38657, open
loop, run outside the tests). The running profile is now 1 .. 640 .. 1, the
enable and a new depth are taken at the turn one step from zero, and zero is
reached only when the triangle stops. Shown by tb_triangle and tb_spread,
case "triangle of 640 divided cycles down and 640 up at depth 4".

Mid-cycle 0 moved by the reset synchronisers
--------------------------------------------

With a synchroniser in each domain, the reference domain leaves reset on the
second falling edge after ``rst_n`` rises, so its first active edge is the
third. The wrapper check counted from the first edge and read the cold
wrapper's write on mid-cycle 3 and SEARCH on 18. The cold wrapper now waits
for the synchronised reset before it counts, and the checks count from the
domain's first active edge. The wrappers that set a start state also set both
synchronisers released, since a reset still asserted would clear that state
on the first edge. Shown by tb_cosim_wrappers, case "cold wrapper writes
TARGET on mid-cycle 1 and runs BIAS", and by the cosim check (bias enable on
mid-cycle 2 of the source).

Retarget time-out case stopped the divided clock too early
----------------------------------------------------------

The first time-out case stopped the divided clock on the cycle that LOCK was
reached. The transfer launched on entry to LOCK was still open, so the
retarget's request was queued behind it and never toggled, and the case read
no request. The state still went to ERROR 64 cycles after the launch, as
designed. The case now waits for that transfer to finish before it stops the
clock. Shown by tb_recovery, case "no divided clock after a retarget".

Trace testbench one edge late
-----------------------------

The first comparison of the Python twin with the RTL was off by one edge. The
trace testbench tested ``req_seen`` on the clock edge itself, before the
nonblocking load had landed, so it left one edge after the load and dropped
the first value. It now tests 1 ns after each edge. Shown by
tests/test_modulator.py, test_twin_matches_rtl.

Slow band read as faster through a late done
--------------------------------------------

The sequencer took ``faster`` and ``done`` together on mid-cycle 6 of a frame,
half a period after the comparator is clocked on edge 6. A band slow enough
for its third divided edge to fall between edge 6 and mid-cycle 6 was
compared with its divided window still open, which reads as faster, and then
showed ``done`` by mid-cycle 6, so the search stopped on it. At the slow
corner band 0 or 1 at N = 24 can do this, since a divided period of about
53 ns ends the window up to 160 ns after the release, with edge 6 at 125 ns.
The loop model's TVC showed it. ``done`` is now registered on the falling
edge that raises ``tvc_compare`` (mid-cycle 5), before the comparator's edge,
and the decision on mid-cycle 6 takes ``faster`` with that register. Shown by
tb_logic, case "done rising after the comparator's edge does not fire", which
fails on the old sequencer, and by the cocotb cold start to 24.0 at slow, in
which the old sequencer stopped on band 3 (stand-in table). The search bench
on transistors at tt still chose band 10 with 8.59% room after the change
(``signoff sim signoff/kedss.toml search --corner tt``, schematic, commit
00db23f).

Lock flag before the output is within 40 ppm
--------------------------------------------

Closed around the model's plant with stand-in band tables, the flag rose
after 64 inside samples while the output frequency was still settling, 0.3 µs
before every period stayed within 40 ppm at fast and 2.0 µs before at slow
(cold starts to 24.0, worst periods after the flag 113 ppm at fast and
760 ppm at slow). The window is reached before the loop has settled, and 64
samples did not cover the rest of the settling. ``LOCK_CYCLES`` is now 112,
from the model's slowest settling after the last outside cycle (104 cycles at
slow). With the model bench's tables the flag then comes 32 to 56 periods
after the output is within 40 ppm, and with 64 it came 14 and 16 periods
before it at slow. Shown by the cocotb cases "lock flag never before 40 ppm"
at tt, slow and fast.

Closed-loop bench one mid-cycle early
-------------------------------------

The first cocotb cold start entered SEARCH on mid-cycle 17 and BOOST one
cycle after the model's twin. The bench put plant time 0 before the second
falling edge after reset, which is the synchroniser's last reset edge, not
mid-cycle 0. Plant time 0 is now the rising edge before the third falling
edge, and the RTL and the twin agree on every cycle of the run. Shown by the
cocotb case "rtl and model twin agree on cold starts".

Closed-loop bench stepping the plant at its own times
-----------------------------------------------------

With a fast-corner table from a model bench run (outside the tree), the RTL
raised the lock flag on mid-cycle 119 of a cold start to 18.0 and the model's
twin on 112, with the same band and the same BOOST entry. The bench advanced
the plant to 5 ns after each reference edge and to each falling edge of the
divided clock as well. The plant's oscillator takes vctrl as a chord over
each step, so with the doubled pump pulling vctrl across the table's points
those extra stops moved the divided edges by a few picoseconds each, and one
sample fell outside the window in one run and not in the other. The bench
now advances the plant only between the falling and rising reference edges,
as the model's loop does, reads the pfd's levels at the first stop past 5 ns
and drives the divided clock's falling edge without stopping the plant. The
phase errors of both runs are then equal in every bit. Shown by the cocotb
case "rtl and model twin agree on cold starts".

Phase step lost in the plant
----------------------------

The first forced loss of lock in spread did nothing: the bench added half a
divide ratio to the plant's cycle count, which then passed the ratio, and the
plant takes an overdue divided edge at once and drops the cycles past it. The
step is now taken modulo the divided period, so it moves the next edge by
half a period either way. Shown by the cocotb case "triangle at its bottom
aborted by retarget and loss of lock".

Icarus 13 limits
----------------

Three constructs failed in Icarus 13.0 and were written another way:

- ``$error`` with format arguments in a generate block stops with "sorry:
  Elaboration tasks currently only support a single string argument". The
  elaboration checks print a plain string.
- An assignment pattern passed straight to a task's dynamic-array argument
  compiles, and ``vvp`` then ends with a segmentation fault. The known
  sequences in tb_mash are assigned to a variable first.
- Unpacked array parameters give "sorry: unpacked array parameters are not
  supported yet". tb_lock_detector takes its counts from functions.
