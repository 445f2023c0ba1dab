Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``. It has two clock
domains. Everything on the reference clock (registers, sequencer, lock
detector) runs on its falling edge, half a period away from every analog
edge, and the modulator and its triangle run on the rising edge of the
divided clock. The domains meet in one toggle handshake, which carries a
shadow register, and in two level signals (the acknowledge and the triangle's
active flag), each taken through two flops.

Reset is asynchronous and active low. Each domain has its own synchroniser,
so reset is asserted at once and released on that domain's own clock. Every
output has a defined level while reset is asserted.

Modules
-------

=======================  ========  =============================================
module                   clock     function
=======================  ========  =============================================
``kedss_pkg``            none      state codes, register map, limits, counts
``kedss_reset_sync``     either    two-flop reset synchroniser, edge chosen by
                                   ``FALLING``
``kedss_regs``           ref fall  registers, refused-write rule, sticky bits,
                                   shadow register, request toggle, handshake
                                   time-out, synchronisers of the acknowledge
                                   and the triangle's active flag
``kedss_sequencer``      ref fall  state machine, band recovery, TVC frame,
                                   band code, preset, pump enable, boost
``kedss_lock_detector``  ref fall  runs of inside and outside cycles
``kedss_mash``           div rise  receive side of the handshake, MASH 1-1 with
                                   hold, p[3:0]
``kedss_triangle``       div rise  spread profile, graceful stop and abort
``kedss_logic``          both      top level
=======================  ========  =============================================

Ports of kedss_logic
--------------------

==================  =====  ======  ==================================================
port                dir    width   use
==================  =====  ======  ==================================================
``ref_clk``         in     1       reference from its kit buffer
``div_clk``         in     1       divided clock from its kit buffer
``rst_n``           in     1       asynchronous reset, active low
``addr``            in     2       register address
``wdata``           in     32      write data
``write``           in     1       write strobe, sampled on the falling edge
``rdata``           out    32      read data, combinational from ``addr``
``outside``         in     1       pfd outside
``late``            in     1       pfd late
``faster``          in     1       tvc faster
``done``            in     1       tvc done
``band``            out    4       oscillator band code
``p``               out    4       divider control, N = 16 + p
``preset``          out    1       filter preset
``pump_en``         out    1       pump enable
``boost``           out    1       doubled pump current
``tvc_start``       out    1       tvc start
``tvc_reset``       out    1       tvc reset
``tvc_compare``     out    1       tvc compare
``bias_en``         out    1       bias enable
``vco_en``          out    1       oscillator enable
``lock``            out    1       lock flag (LOCK or SPREAD)
``loss_of_lock``    out    1       sticky loss-of-lock flag, as STATUS bit 1
==================  =====  ======  ==================================================

Reset levels are ``preset`` and ``tvc_reset`` high, ``p`` at 8 (the reset
target 24.0) and every other output low.

Registers
---------

=======  ========  ==============================================  ==============
address  register  fields                                          reset
=======  ========  ==============================================  ==============
0        TARGET    NINT [24:20], NFRAC [19:0]                       24.0
1        SPREAD    enable [0], depth [7:4] in 1/8 %                 disabled, 4
2        STATUS    lock [0], loss of lock [1], search error [2],    0, state BIAS
                   refused write [3], band [7:4], state [10:8]
3        none      reads 0
=======  ========  ==============================================  ==============

A TARGET write is refused if any of bits [31:25] is set or if the word lies
outside 18.0 to 24.0 inclusive. A SPREAD write with a depth above 8 is
refused. A refused write is dropped and sets the refused bit. Loss of lock
and refused write are sticky and are cleared by writing 1 to their STATUS
bit, and a new event wins over a clear in the same cycle. Search error is set
on every entry to ERROR and cleared by the next accepted TARGET write. The
state codes are BIAS 0, SEARCH 1, BOOST 2, LOCK 3, SPREAD 4 and ERROR 5.
Unused bits read 0.

Counts
------

Every count is a constant of ``kedss_pkg``, and every counter is sized from
the constant it counts to with ``$clog2``. Each module that holds a counter
stops elaboration with ``$error`` if a constant is below its least value or
does not fit its counter. The lock detector, the sequencer, the register
block and the triangle take their counts as parameters that default to the
package values, so a testbench can instantiate them with raised counts.

====================  ======  ================================================
constant              value   counts
====================  ======  ================================================
``BIAS_CYCLES``       16      reference cycles of BIAS
``PRESET_CYCLES``     8       least reference cycles of each preset
``LOCK_CYCLES``       132     inside samples in a row for LOCK, from the
                              model (below)
``LOSS_CYCLES``       4       outside samples in a row for loss of lock
``RECOVERY_CYCLES``   256     reference cycles of BOOST before a band step
``RECOVERY_STEPS``    2       band steps before ERROR
``HANDSHAKE_CYCLES``  64      reference cycles that a request may stay
                              unacknowledged
``SPREAD_CYCLES``     640     divided cycles of each half of the triangle
``SPREAD_SCALE``      2097    2^30 / 512000, the triangle's step factor
====================  ======  ================================================

Sequence
--------

Mid-cycle 0 is the first falling edge at which the reference domain is out of
reset, which is the third falling edge after ``rst_n`` rises. ``bias_en`` and
``vco_en`` rise there and stay high. BIAS lasts exactly 16 cycles and the
state is SEARCH from mid-cycle 16. A TARGET write during BIAS only updates the
register.

On entry to SEARCH the sequencer asks for a transfer of the target with hold
set. The first TVC frame starts on the first mid-cycle at which the preset has
run for 8 cycles and the transfer is complete, with no request queued. From
BIAS the preset has already run for 16 cycles, so only the transfer is waited
for. Each frame then lasts 8 cycles. With slot s the mid-cycle s of the frame,
the outputs are:

=================  =====================================
output             high in slots
=================  =====================================
``tvc_start``      0 to 6
``tvc_reset``      7, and whenever no frame runs
``tvc_compare``    5
=================  =====================================

``done`` is registered on slot 5, the edge that raises ``tvc_compare`` and so
comes before the comparator's edge, and ``faster`` is sampled on slot 6. A
window that closes after the comparator's edge was compared while open, which
reads as faster, so its ``done`` must not count. If ``faster`` and the
registered ``done`` are both 1 the state is BOOST from that mid-cycle, with ``preset`` low, ``pump_en`` high and the TVC
held in reset. If not, the band steps up by one on slot 6 and the next frame
measures it. When band 15 does not fire, the state is ERROR on slot 6 of its
frame.

In BOOST, ``boost`` is set on each mid-cycle at which ``outside`` is 1 and the
pump was already on, so it covers the pump pulse of the next reference edge.
The mid-cycle that enables the pump takes no boost, because the pfd is held
reset while the pump is off and its window flags are stale then. It is low
in every other state. The lock detector counts consecutive inside and outside
samples while ``pump_en`` is high. The ``LOCK_CYCLES``-th inside sample in a
row moves BOOST to LOCK on that mid-cycle. The 4th outside sample in a row
moves LOCK or SPREAD to BOOST on that mid-cycle and sets the loss-of-lock bit
on the same edge.

LOCK moves to SPREAD once the triangle runs (below). ERROR keeps the last
band, the preset high, the pump off and the modulator held until an accepted
TARGET write, which, like every accepted TARGET write after BIAS, restarts
SEARCH at band 0 one cycle later, with the 8-cycle preset and a new transfer.

The count of inside samples must be long enough that the output is within
40 ppm before the flag rises at every corner, and the model's lock time is
taken at the later of the flag and the settling. The count must also hold
when the extracted ring and its spread move Kvco, so the model bench runs its
cold starts and retargets again in 1/8 steps with every band's curve scaled
by 0.7 and by 1.3 about vpre. On the corner tables of 6d5ce21 in
tests/cases, the slowest settling to 40 ppm after the last cycle outside the
window is then 128 cycles, at slow with Kvco at 0.7 (102 at nominal), so the
count is 132. The first value, 64, raised the flag up to
2.0 µs early, and 112, set from the nominal curves alone, raised it early in
36 of the 104 cases at slow with Kvco at 0.7. The lock-flag cases of the
closed-loop bench (below) check the count at each corner.

Band recovery
-------------

BOOST has a time limit. ``count`` holds the cycles since BOOST began, and if
LOCK has not been reached on the 256th, the band steps by one code on that
mid-cycle. The step is up if the last sample that was outside the window had
``late`` set (the divided clock lagging, so the oscillator is too slow), and
down if not. The pfd sets ``late`` only with ``outside``, so samples inside
the window do not change the direction. The state reads BOOST throughout.

After a step the preset runs again for 8 cycles, with ``preset`` high,
``pump_en`` and ``boost`` low and the lock detector cleared, and then BOOST
restarts with a new count of 256. The modulator keeps running, because no
transfer is made. A lock on the 256th cycle wins over the step.

The state is ERROR instead of a step if two steps have already been made
since the last search or lock, or if the band is 0 or 15, whatever the sign.
A loss of lock starts BOOST with a new count and up to two steps again,
because reaching LOCK clears the step count.

=================================  =========================================
event, mid-cycle from BOOST entry  outputs
=================================  =========================================
256                                band ± 1, preset high, pump off
264                                preset low, pump on, BOOST count restarts
520                                second step
784                                ERROR at the band of the second step
=================================  =========================================

Transfer to the divided clock
-----------------------------

The shadow register holds the target, the hold bit, the spread enable and
depth, and an abort bit, and crosses in one toggle handshake. Its fields are
taken from the live registers and the state when the request is sent:

==========  ============================================================
field       value when sent
==========  ============================================================
target      TARGET
hold        state is BIAS, SEARCH or ERROR
spread      SPREAD enable, and state is LOCK or SPREAD
depth       SPREAD depth
abort       state is neither LOCK nor SPREAD
==========  ============================================================

The sequencer asks for a transfer on each entry to SEARCH, BOOST, LOCK and
ERROR, and on each accepted SPREAD write in LOCK or SPREAD. If no transfer is
open, the shadow register is loaded and the request toggles on the next
mid-cycle. If one is open, the request is queued and sent with the newest
values when the acknowledge returns, so the last write wins.

The divided side takes the request through two flops and loads every field
on the following edge. The data has been stable since the request toggled.
``p`` takes the new word on the edge after the load, and the acknowledge
toggles one divided period after that, so the new ratio has run for a whole
divided period when the acknowledge leaves. The reference side takes the
acknowledge through two flops. From the request to the first frame takes
about 5 divided periods and 3 reference periods.

Each request has a time limit of 64 reference cycles, counted from its send or
from a launch that queued behind it. If no acknowledge arrives in that time,
there is no divided clock, and the state is ERROR on the 64th cycle with the
search error bit set. The request stays open, and goes through when the
divided clock returns. A new target then searches as usual.

Spread
------

The triangle runs on the divided clock from the loaded shadow register. Its
deviation (``deviation``, 2^-20 of the ratio) is taken off the target word
that the modulator uses. The spread is down only.

===========================  ==========================================
item                         value
===========================  ==========================================
profile                      1, 2 .. 640 steps, then 640, 639 .. 1
period                       1280 divided cycles, 31.25 kHz at 40 MHz
step, 2^-40 of the ratio     (target >> 10) x depth x 2097
depth realised at code 4     0.499931 to 0.499964 % of the output
                             frequency for every target word 18.0 to
                             24.0
===========================  ==========================================

The exact step for a depth of d/8 % is N d / 512000 of the ratio. The step
used is low by a factor of 2097 x 512000 / 2^30 = 0.999928, and cutting the
word to 10 fraction bits lowers it by at most 1023 / (18 x 2^20) more. Both
errors are in the same direction. Taken over every target word from 18.0 to
24.0, with the peak deviation truncated to 2^-20, the depth is low by 0.0072
to 0.0137 % of itself at code 4 and by at most 0.0168 % at codes 1 to 8. The
tests in ``tests/test_modulator.py`` hold a sweep of it, and the sum over
every word was run once outside them (commit 0f38657). No divider is used:
the step is one 15 by 4 bit product and a constant factor, latched at the
turn.

The running profile never reads zero. The modulator clears its accumulators
whenever NFRAC and the deviation are both zero, and a zero at each turn would
clear them once a period with an integer target, which moves the divided
clock's phase by up to one oscillator period. Zero deviation is reached only
when the triangle stops.

Between periods, at the turn one step from zero, the triangle takes the
enable and a new depth. A triangle at rest starts there too, with its first
sample one step. Spread has two ways to stop:

- Graceful. With the enable clear the triangle runs on, down or up, until the
  end of its period, where the deviation falls from one step to zero and the
  active flag clears. No sample moves by more than one step.
- Abort. With hold or abort set, the deviation is zero and the triangle at
  rest on the next divided edge. A hold (retarget, ERROR), a loss of lock and
  reset abort it. Reset clears it at once.

The sequencer moves LOCK to SPREAD when the synchronised active flag reads 1,
and SPREAD to LOCK when it reads 0 with no transfer open, so SPREAD is left
only at zero deviation. An enable written in any state other than LOCK or
SPREAD is stored and sent on the next entry to LOCK. In SEARCH, BOOST and
ERROR the triangle is at rest once the abort has crossed (under 12 reference
cycles).

The instantaneous ratio stays within 16 to 25 for every legal setting: 18.0
with depth 8 reaches 17.82, and the MASH adds −1 to +2.

Modulator
---------

``kedss_mash`` is a MASH 1-1 with 20-bit accumulators on the word N.frac minus
the deviation. The output is ``NINT + c1 + c2 - c2(n-1)``, within NINT − 1 to
NINT + 2, and ``p`` is that ratio minus 16. During hold ``p`` is
round(N.frac) − 16, rounding a half up. During hold, and whenever NFRAC and
the deviation are both zero, both accumulators and the carry delay are
cleared, because a residue left by a fractional target or by spread would
otherwise keep an integer ratio dithering.

From cleared accumulators, the double sum of the ratio less the word is
exactly minus the second accumulator, so it stays within (−1, 0] of the
ratio. The testbenches check that bound, and it fails for a first-order
modulator, a swapped second-stage sign and a second stage fed the first
accumulator's old value.

Modulator twin
--------------

``kedss/modulator.py`` holds bit-exact Python twins of ``kedss_mash`` (after
its handshake) and ``kedss_triangle``, for the loop model. Each class steps one
rising divided edge with the inputs as they stood before it.

=========================================================  ============================================
name                                                       use
=========================================================  ============================================
``word(ratio)``                                            25-bit target word nearest a ratio
``MashState(acc1, acc2, carry2_delay, p)``                 modulator registers, cleared by default
``Mash(state).edge(target, hold=False, deviation=0)``      one edge, returns ``p``; integer mode is
                                                           taken from the target and the deviation
``TriangleState(count, step, level, active)``              triangle registers, at rest by default
``Triangle(state).edge(target, enable, depth, abort)``     one edge, returns the deviation after it
``Triangle.deviation``                                     deviation that the modulator reads before
                                                           the next edge
``ratios(target, cycles, depth=None)``                     N = 16 + p for ``cycles`` edges from
                                                           cleared accumulators, with spread at
                                                           ``depth`` if given
``spread_step(target, depth)``                             triangle step, 2^-40 of the ratio
``peak_deviation(target, depth)``                          largest deviation, 2^-20 of the ratio
=========================================================  ============================================

In ``kedss_logic`` the modulator reads the triangle's registered deviation, so
on each edge ``Mash.edge`` takes ``Triangle.deviation`` first and
``Triangle.edge`` is stepped after it, as ``ratios`` does. The first value
that ``ratios`` returns is ``p`` after the first edge that follows the load of
the target. Out-of-range inputs raise ``ValueError``.

``tests/test_modulator.py`` builds ``kedss_mash`` and ``kedss_triangle`` with
the trace testbench ``tb_modulator_trace`` and compares ``p`` with the twin
over 4096 divided cycles from cleared accumulators, for 20.0, 18.001, 23.999,
21.37 with depth 4 and 24.0 with depth 8. Every sequence is equal. The same
comparison with the twin given the word plus one differs, which shows that
the comparison bites.

Reset
-----

``kedss_reset_sync`` clears two flops at once when ``rst_n`` falls and fills
them with ones on the next two active edges. The reference domain's copy runs
on the falling edge and the divided domain's on the rising edge. Each
domain's flops take the synchroniser's output as their asynchronous reset.
With no divided clock, the divided domain stays in reset after ``rst_n``
rises, ``p`` stays at 8, and the first request times out.

Cosimulation
------------

``benches/cosim/kedss_logic_cosim.spice`` holds the cosimulated logic, its
adc bridges (threshold {vdd}/2, 1 ps delay) and dac bridges (0 to {vdd},
100 ps edges, d_cosim delay 10 ps):

.. code-block:: spice

   .subckt kedss_logic_cosim ref_logic div_logic outside_logic late_logic faster_logic done_logic
   + band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset
   + tvc_compare bias_en vco_en lock loss_of_lock vdd vss

The ports follow the order of the core netlist. XSPICE vectors reject node
names with brackets, and a name passed in through a subcircuit port ends up
inside the vector, so the nets joined to this subcircuit must be named without
brackets (``band_3`` for ``band[3]``) at the level where it is placed. The
deck that includes it defines the Icarus model, which selects the wrapper and
its plusargs:

.. code-block:: spice

   .model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p
   + sim_args=["$ROOT/build/cosim/kedss_cosim_search.vvp" "+band=3"])

The wrappers in ``benches/cosim/`` are built by ``make cosim`` into
``build/cosim/`` (every ``kedss_cosim_*.sv`` found there) and are not part of
the product. Each has one input vector ``analog_in[5:0]`` (ref, div, outside,
late, faster, done) and one output vector ``logic_out[17:0]`` (band[3:0],
p[3:0], preset, pump_en, boost, tvc_start, tvc_reset, tvc_compare, bias_en,
vco_en, lock, loss_of_lock). The first node of a vector is its most
significant bit.

=======================  =============================================  ===================
wrapper                  start state                                    plusargs
=======================  =============================================  ===================
kedss_cosim_search       TARGET 24.0, BIAS done, SEARCH at the given    ``+band=N``,
                         band, p = 8, preset, first frame on the first  ``+wait=N``
                         falling edge (or after ``wait`` cycles, up to
                         8)
kedss_cosim_loop         TARGET 24.0, BOOST at the given band, preset   ``+band=N``,
                         low, pump on, modulator running, p = 8         ``+release_ns=T``
kedss_cosim_fractional   as the loop wrapper at a given target word,    ``+band=N``,
                         modulator held until the pump's release        ``+target=W``,
                                                                        ``+release_ns=T``
kedss_cosim_cold         reset, TARGET 24.0 written on mid-cycle 1      none
=======================  =============================================  ===================

The start state is set at t = 0 in zero simulated time. A wrapper pulls
``rst_n`` low, waits until both synchronised resets (``u_logic.ref_rst_n`` and
``u_logic.div_rst_n``) have fallen, steps one delta with ``#0`` so that every
flop has scheduled its reset, and then overwrites the state registers
hierarchically with nonblocking writes, which land after the resets. It must
also set ``u_logic.u_ref_reset.stage`` and ``u_logic.u_div_reset.stage`` to
``2'b11``, or the synchronisers would hold the domains in reset for two more
edges and the first edge would clear the start state. A Verilog delay in a
wrapper is avoided because the cosimulation cannot go back when ngspice
rejects a time step past it. An input that is unknown reads as 0. In the
operating point before the transient, every dac output is at 0 V and takes its
start level within the first 0.1 ns. A short run of the search, loop and
fractional wrappers with ``+band=6`` through the bridges and kit buffers of
the check deck gave band 6 at 5 ns in all three, the preset high and the
first frame started in the search wrapper, and the preset low and the pump on
in the other two (tt, commit 0f38657, outside CI).

The stand-alone check (``make cosim-check``, about a minute) runs
``benches/cosim/kedss_logic_check.sp`` with the cold wrapper and the kit's tt
models at 1.8 V and 27 °C. A 40 MHz reference from 100 Ω with 0.3 ns edges
drives a clkbuf_4 and a buf_2, a 38.5 MHz stand-in drives the divided clock
input, the pfd and tvc inputs are held low through kit buffers, and every
output toward the analog blocks drives a buf_2 with 10 fF. The check counts
mid-cycles from the first falling edge of the source, so the reset
synchroniser's two edges put bias enable on mid-cycle 2.

=============================  =======  ============================================
figure                         value    meaning
=============================  =======  ============================================
bias_rise_mid                  2        bias enable on the third falling edge
bias_to_first_frame            24       16 cycles of BIAS and 8 of transfer
compare_rise_slot              5
compare_fall_slot              6
start_fall_slot                7
reset_rise_slot                7
band_step_slot                 6        band 0 to 1, since faster and done are low
frame_cycles                   8
delay from the falling edge    0.56 to  source edge to the kit buffer output
                               0.58 ns
timing_errors                  0
ngspice analysis time          30.4 s   1 µs simulated, 142 MOSFETs in kit cells
process CPU time               41.2 s   user and system time of ``make
                                        cosim-check``
=============================  =======  ============================================

Run: cosim-check, tt, schematic kit cells, stand-alone, commit 0f38657.

Testbenches
-----------

The testbenches in ``tests/logic/`` are self-checking. Each prints ``PASS`` or
``FAIL`` for every case and ends with ``N passed, M failed``. A case that
fails stays in the list and is counted. The kedss_logic testbenches share
``logic_harness.svh``, which holds the clocks, the stand-ins and the bus
tasks. Register read-back goes through ``rdata``. The TVC stand-in
(``tvc_standin.sv``) is released on the reference edge after ``tvc_start``,
sets ``done`` four edges later for the bands in a mask and latches ``faster``
on the edge where ``tvc_compare`` is high for the bands in another mask. For
the bands in a third mask, ``done`` rises 5 ns after the comparator's edge
instead. The pfd stand-in sets ``outside`` 5 ns after each reference edge from a script, a
constant or a seeded random draw, and sets ``late`` with ``outside`` only. The
divided clock can be stopped.

==================  =====  ==========================================================
testbench           cases  content
==================  =====  ==========================================================
tb_logic            23     reset levels, release on the third falling edge, BIAS
                           length with writes in cycles 1, 10 and 31, frame timing,
                           band stepping, faster without done, a done that rises
                           after the comparator's edge, ERROR at band 15,
                           boost against outside and none on the enabling
                           edge, no LOCK after a run of 131 inside samples,
                           LOCK on exactly the 132nd, loss after 4 outside,
                           integer and fractional p, read-back of every register through
                           ``rdata``, refused writes (each of bits 31 to 25, range,
                           depth), retarget handshake, 8-cycle preset, queued
                           writes, writes 1 to 8 cycles apart with an 18.7 MHz
                           divided clock
tb_recovery         11     two steps toward late then ERROR with exact timing, steps
                           toward early, ERROR on time-out at band 15 and at band 0,
                           direction from the last outside sample, two more steps
                           after a loss of lock, lock on the 256th cycle, handshake
                           time-out after a retarget, from reset and from a SPREAD
                           write, a 5 MHz divided clock within the limit
tb_spread           11     640 down and 640 up, never zero, mean ratio, depth at code
                           4 for four targets, depth 8 at 18.0, enable before lock,
                           graceful stop ending SPREAD at zero deviation with no
                           step larger than one, a new depth at the turn, abort by
                           retarget and by loss of lock at the bottom (zero within
                           2 divided edges of the load), no spread while searching,
                           ratio within 16 to 26
tb_reset            7      reset from power-up, in the middle of a retarget and of a
                           spread, a 1 ns pulse, release with the divided clock
                           stopped, twenty resets at random times; prints
                           ``unknown_outputs``
tb_mash             12     reset, hold rounding, integer p, known p sequences from
                           cleared accumulators (20.25, 20.5, 20.75 and 18 + 2^-20,
                           worked by hand), double sum within (−1, 0] at 20.3 and
                           three more words and with a moving deviation, both
                           extremes reached, mean and range, handshake fields,
                           residue of a fractional target, of spread and of hold
tb_triangle         8      reset, exact level k x step over a period, changes at
                           the turn only, graceful stop from the rising side, an
                           enable while stopping, abort at seven points, depth 0, a
                           half period of 1500 with a 12-bit counter
tb_lock_detector    6      lock after exactly 64, 100, 256 and 1000 inside samples,
                           loss counts, nothing while disabled
tb_cosim_wrappers   4      start state of each wrapper from t = 0 (run with
                           ``+band=6``)
==================  =====  ==========================================================

The reset test samples every output and ``rdata`` each nanosecond and on each
change, from 0.1 ns after the first assertion of reset, and counts the samples
with any bit X or Z. The 0.1 ns let the power-up X clear through the delta
cycles of the asynchronous reset.

Closed loop against the model
-----------------------------

The cocotb cases in ``tests/logic_cocotb/`` run ``kedss_logic`` in Icarus with
the loop model's plant (``Plant`` in ``kedss/model.py``) in place of the
oscillator, divider, pfd, pump, filter and TVC. cocotb 2 drives the top
level's ports, and the build sets a timescale of 1 ns/1 ps because the RTL
has none. The testbench owns both clocks and takes the events in the plant's
time order, advancing the plant from each to the next:

======================  ===================  ==========================================
event                   time                 action
======================  ===================  ==========================================
divided edge            from the plant       ``div_clk`` rises, ``p`` is read after
                                             the edge and sets the ratio of the period
                                             that starts there, ``div_clk`` falls half
                                             a period later
pfd levels              5 ns after each      ``outside`` and ``late`` from the plant
                        reference edge
falling reference edge  12.5 ns after each   the registered outputs (``band``,
                        rising edge          ``preset``, ``pump_en``, ``boost`` and the
                                             three TVC controls) go to the plant, and
                                             STATUS is read through ``rdata``
rising reference edge   k x 25 ns            the plant's pfd and TVC take the edge
======================  ===================  ==========================================

``faster`` and ``done`` follow the plant wherever it changes them. Each event
gets a simulator step of its own, so two events that round to the same
picosecond keep the plant's order. The plant is advanced only from one
reference edge to the next falling edge and on to the next rising edge, as
the model's own loop advances it, because its oscillator takes vctrl as a
chord over each step and extra stops would move its edges. The pfd's levels
are therefore read at the plant's first stop at or past 5 ns (a divided edge
or the falling edge) and driven at 5 ns. They cannot change between the two
while the window is under 5 ns, which the bench checks. Plant time 0 is the rising edge before
mid-cycle 0, and reset is released 2 ns after a rising edge, as in the Icarus
testbenches. A bus write is set up 5 ns after a reference edge and held
across the falling edge that takes it. A read sets ``addr`` at the same point
and takes ``rdata``. A cold start begins as the model's own does: band 0, C1
and C2 empty, the ring stopped for the bias cell's settling time and the
divider at 24.

Each corner's parameters come from ``tests/cases/model_tt.json``,
``model_slow.json`` and ``model_fast.json``, which the model bench writes at
that corner (``make model-cases``). A missing or unreadable table fails the
bench. The runner copies each table's own note of its source into the bench's
log.

A case keeps every failed expectation and fails at its end with all of them.
Its counts (``BIAS_CYCLES``, ``LOCK_CYCLES`` and the others) are read from the
package that is simulated, so no case assumes their values. The expected band
is the lowest band whose frequency at vpre the TVC reads as faster than
round(N.frac) x 40 MHz, with the corner's decision point. A case locks when
the flag rises within 8 µs of the reset or the write, in the expected band
with vctrl inside 0.5 to 1.2 V, and, for an integer target without spread,
when every reference period from 8 µs to 9 µs is within 40 ppm of
N x 40 MHz with the phase inside the window.

===========================================================  ======  ==================================================
case                                                         corner  checks
===========================================================  ======  ==================================================
cold start to 24 at slow                                     slow    BIAS of 16 cycles, locks
cold start to 18 with spread at fast                         fast    spread enabled in BIAS, locks, SPREAD, the
                                                                     triangle through its bottom with no loss of lock
                                                                     and vctrl inside 0.5 to 1.2 V, the peak deviation
                                                                     of the modulator twin
retarget 18 to 24 and back at fast                           fast    each way, every ratio set from the first frame's
                                                                     release to its comparator edge is the new one,
                                                                     locks
writes 1 to 8 cycles apart at slow                           slow    during the search, at band 0 under the preset (the
                                                                     slowest divided clock), pairs of TARGET writes,
                                                                     18.0 and then 24.0 1 to 8 cycles later: the first
                                                                     frame after each pair measures 24, TARGET reads
                                                                     24.0, and the last pair locks
target written in cycles 1 and 31                            fast    20.0 in cycle 1 leaves BIAS at 16 cycles, 18.0 in
                                                                     cycle 31 restarts the search at band 0 with 8
                                                                     cycles of preset, the first frame after it
                                                                     measures 18, locks
band that cannot hold the target ends in error               tt      at 22.0 the band that fires runs 3 to 4.6% fast
                                                                     and the band below it 4 to 10% slow over the whole
                                                                     control range: a step down on BOOST cycle 256, up
                                                                     on 520, ERROR on 784, STATUS with the search
                                                                     error, loop open
target that no band reaches ends in error                    slow    every band scaled so that band 15 at vpre runs 10%
                                                                     below 24.0: no BOOST, ERROR on mid-cycle 6 of band
                                                                     15's frame, STATUS band 15 with the search error
triangle at its bottom aborted by retarget and loss of lock  tt      spread at 24.0: a retarget to 22.0 at the bottom
                                                                     gives zero deviation within 2 divided cycles of
                                                                     the load and none while searching. At the next
                                                                     bottom a phase step of half a divided period in
                                                                     the plant gives loss of lock, BOOST and zero
                                                                     deviation within 2 divided cycles of the load
spread on then off at 24                                     tt      spread on in LOCK and off a quarter of a period
                                                                     later: the triangle ends its period, LOCK again,
                                                                     then ratio 24 and zero deviation on every edge, no
                                                                     loss, within 40 ppm
refused writes and sticky bits through rdata                 tt      in LOCK, all through ``rdata``: read-back of every
                                                                     address; TARGET with each of bits 31 to 25, below
                                                                     18.0 and above 24.0, and SPREAD with depth 9, each
                                                                     refused with the register and the state unchanged;
                                                                     the refused bit kept by writing 0 or the loss bit
                                                                     and cleared by its own; a loss of lock forced
                                                                     through the plant, kept through the relock and
                                                                     cleared
mash known answers and double sum                            tt      20.25 from its release gives 20, 20, 21, 20, 20,
                                                                     21, 20, 20 repeated; 21.37 after a retarget gives
                                                                     the twin's sequence and reaches 20 and 23; the
                                                                     double sum of (p − word) stays within (−1, 0] for
                                                                     both
lock flag never before 40 ppm at tt, slow and fast           each    cold starts to 24.0 and 18.0: every reference
                                                                     period from the flag's rise on within 40 ppm of N
                                                                     x 40 MHz
rtl and model twin agree on cold starts                      all     cold starts to 24.0 and 18.0 at each corner in the
                                                                     RTL and in ``model.cold_start``: the same band and
                                                                     the same mid-cycles of BOOST entry and of the lock
                                                                     flag
===========================================================  ======  ==================================================

The case where calibration cannot succeed needs a band that cannot reach its
target inside the control range. The model's curves go on linearly beyond
their measured points and its filter has no rails, so such a band would lock
at a vctrl the circuit cannot reach. The case therefore holds the two bands'
curves nearly flat outside 0.5 to 1.2 V (points at −100 V and 100 V), which
stands for the rails.

Logic bench
-----------

``benches/logic.py`` is the command bench ``logic``. It builds every
testbench above with ``iverilog -g2012 -Wall`` and runs it with ``vvp``, each
in its own folder under ``$SIGNOFF_DIR``, then runs the closed-loop cases
(suite ``loop_model``) through ``tests/logic_cocotb/run.py``, and prints the
figures below. It exits non-zero if a testbench does not build, exits
non-zero, runs over 600 s or prints a summary that disagrees with its own
``PASS`` and ``FAIL`` lines, and if cocotb or Icarus cannot run or a cocotb
case has no result. The suites are held in ``SUITES``, a map from a name to an
object with a ``run(folder)`` method that returns the cases, the failures and
any figures. Each failed case is listed by name on the bench's standard
error.

The cocotb cases also run alone, with the bench's sources in their order:

.. code-block:: sh

   python3 tests/logic_cocotb/run.py FOLDER
   python3 tests/logic_cocotb/run.py FOLDER --case spread_on_then_off_at_24

The runner builds with the cocotb runner for Icarus into ``FOLDER/build``,
writes the simulation's log to ``FOLDER/cocotb.log`` (each case's bands,
lock times and frequency errors are there), reads ``FOLDER/results.xml`` and
prints a ``PASS`` or ``FAIL`` line for each case and the summary.

=====================  ======  ==================================================
figure                 value   meaning
=====================  ======  ==================================================
``failures``           0       failed cases
``cases``              97      cases run, 82 in Icarus and 15 in cocotb
``unknown_outputs``    0       samples with an unknown output, reset test
``cpu_s``              6.72    CPU seconds of iverilog, vvp and the cocotb runner
=====================  ======  ==================================================

Run: ``signoff sim signoff/kedss.toml logic``, RTL (no corner) against the
model's plant with the model bench's tables of commit 6d5ce21 (schematic),
with LOCK_CYCLES at 132. An earlier run on the tables of 9a141d1, at commit
648d9f3, took 20.8 s of CPU, of which the cocotb cases alone took 12.4 to
12.7 s.

The closed-loop figures of that run are below. They come from the model, not
from transistors.

=======================  ====  =========  ================  ==============
run                      band  flag (µs)  40 ppm from (µs)  vctrl at the
                                                            flag (V)
=======================  ====  =========  ================  ==============
cold start 24.0, slow    15    7.25       6.40              0.761
cold start 18.0, slow    10    6.03       5.23
cold start 24.0, tt      10    6.05       4.70              0.855
cold start 18.0, tt      4     4.70       3.40
cold start 24.0, fast    4     4.80       3.40
cold start 18.0, fast    0     3.90       2.63              0.735
retarget to 24.0, fast   4     4.25                         0.996
retarget to 18.0, fast   0     3.57                         0.735
=======================  ====  =========  ================  ==============

Times are from the reset's release or from the write. "40 ppm from" is the
start of the reference period from which every period is within 40 ppm of
N x 40 MHz, and the flag comes 32 to 56 periods after it (32 for 18.0 at
slow). With the count at 64 in a copy of the package, the flag came 14 and 16
periods before it at slow, and only the lock-flag case at slow failed. The
model's twin agrees with the RTL on the band, the BOOST entry and the lock
flag in all six cold starts. In spread at fast the lowest reference period
ran at 710.45 MHz with vctrl between 0.699 and 0.755 V, and the divided clock
during the queued writes at slow ran at 18.05 MHz.

``tests/test_logic.py`` runs every suite through the same code, builds every
wrapper, checks that the Makefile's ``LOGIC_RTL`` lists the bench's sources,
synthesises the logic with Yosys, checks that an out-of-range count stops
elaboration, and tests the bench's readers on garbled output. It also tests
the cocotb runner's reader on missing and garbled results, the runner's exit
without Icarus, the corner tables' loader on a missing and a garbled table,
and the measurements of the cases (frequency error in both orders, settling,
the expected band, the double sum against a first-order stream, the frame's
ratios and the abort's timing).

The logic fault is ``tests/faults/mash_stale_accumulator.patch``. It feeds the
MASH's second stage with the first accumulator's old value. Applied to a copy,
it makes the logic bench print ``failures = 4`` (the known sequences, the
smallest fraction and both double-sum cases), run at commit 0f38657. With
the cocotb cases in, it prints ``failures = 5``, the fifth being the cocotb
case of the known answers and double sum (a copy of commit 648d9f3). On a copy
of 8995ccd, with the corner tables that the model bench wrote on 6d5ce21, it
prints ``failures = 5`` of 95 cases, and the ``[[fault]]`` entry holds that
``logic_failures`` fails with it.

Each of these mutations of the RTL fails at least one case, run one at a time
on copies at commit 0f38657: lock counter of 5 bits (stops elaboration), bits
31 to 25 accepted, no reset synchroniser, a one-stage synchroniser, no band
recovery, the step toward early, three steps, a step after 255 cycles, a
recovery preset of 7, steps kept after lock, ``late`` taken from inside
samples, no ERROR at band 15, a time-out of 65, no time-out, a half period of
639, abort ignored, a depth taken at once, SPREAD left before zero, no
transfer on entry to LOCK, ``p`` without reset (163 unknown samples), no
clearing at zero deviation, BIAS of 15, a wrong step factor and a turn that
reads zero. Two mutations change nothing that can be observed and pass: the
spread bit sent without the LOCK condition (abort is set outside LOCK and
SPREAD anyway), and the hold taken from the pump enable (no transfer is sent
during a recovery preset).

Each of these mutations fails at least one cocotb case, run one at a time on
copies at commit 648d9f3 with the model bench's tables: ``done`` taken on
mid-cycle 6 (after the queued writes at slow the search stops on band 0,
which locks only at a vctrl of 3.96 V), the first frame started without
waiting for the transfer (the cold start to 18.0 at fast stops on band 1, the
queued writes measure 18, the twin disagrees), a write in BIAS restarting the
search (BIAS cut short, the twin disagrees), the triangle's abort ignored, no
band recovery, the recovery steps reversed, bits 31 to 25 accepted, the
refused bit cleared by any STATUS write, and ``LOCK_CYCLES`` at 64. With the
stand-in tables used before the model's tables were committed, ``done`` on
mid-cycle 6 also stopped the cold start to 24.0 at slow on band 3.

Synthesis
---------

Yosys 0.69 (``read_slang`` of the eight files, ``synth -top kedss_logic``)
reads and maps the logic without warnings or latches to 292 flip-flops and
2325 generic cells (commit 0f38657). Icarus 13 compiles it with ``-g2012
-Wall`` without warnings. The kit flow (OpenROAD) and its timing are not run
here.
