Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``. Everything on the
reference clock runs on its falling edge (mid-cycle), half a period away from
every analog edge, and the modulator runs on the rising edge of the divided
clock. Reset is asynchronous and active low, and every output has a defined
level while reset is asserted.

This is the first cut. It covers BIAS, SEARCH, BOOST, LOCK and ERROR, the
register block with its shadow register and handshake, the lock detector and
the MASH 1-1 with hold. What is missing is listed under `Not built yet`_.

Modules
-------

=======================  ========  =============================================
module                   clock     function
=======================  ========  =============================================
``kedss_pkg``            none      state codes, register map, limits, counts
``kedss_regs``           ref fall  registers, refused-write rule, sticky bits,
                                   shadow register and request toggle
``kedss_sequencer``      ref fall  state machine, TVC frame, band code, preset,
                                   pump enable, boost, enables
``kedss_lock_detector``  ref fall  runs of inside and outside cycles
``kedss_mash``           div rise  receive side of the handshake, MASH 1-1 with
                                   hold, p[3:0]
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
``late``            in     1       pfd late (unused until band recovery)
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

Reset levels are: ``preset`` and ``tvc_reset`` high, every other output low
except ``p``, which is 8 (the reset target 24.0).

Registers
---------

=======  ========  ==============================================  ==============
address  register  fields                                          reset
=======  ========  ==============================================  ==============
0        TARGET    NINT [24:20], NFRAC [19:0]                       24.0
1        SPREAD    enable [0], depth [7:4] in 1/8 %                 disabled, 4
2        STATUS    lock [0], loss of lock [1], search error [2],    0, state BIAS
                   refused write [3], band [7:4], state [10:8]
=======  ========  ==============================================  ==============

A TARGET write outside 18.0 to 24.0 inclusive, or a SPREAD write with a depth
above 8, is dropped and sets the refused bit. Loss of lock and refused write
are sticky and are cleared by writing 1 to their STATUS bit. A new event wins
over a clear in the same cycle. Search error is set on entry to ERROR and
cleared by the next accepted TARGET write. The state codes are BIAS 0,
SEARCH 1, BOOST 2, LOCK 3, SPREAD 4 and ERROR 5.

Sequence
--------

Mid-cycle 0 is the first falling edge after reset is released. ``bias_en``
and ``vco_en`` rise there and stay high. BIAS lasts exactly 16 cycles and the
state is SEARCH from mid-cycle 16. A TARGET write during BIAS only updates the
register.

On entry to SEARCH the sequencer asks for a transfer of the target with hold
set. The first TVC frame starts on the first mid-cycle at which the preset has
run for 8 cycles and the transfer is complete, with no request queued. From
BIAS the preset has already run for 16 cycles, so only the transfer is waited
for (8 cycles in the cosimulation check). Each frame then lasts 8 cycles.
With slot s the mid-cycle s of the frame, the outputs are:

=================  =====================================
output             high in slots
=================  =====================================
``tvc_start``      0 to 6
``tvc_reset``      7, and whenever no frame runs
``tvc_compare``    5
=================  =====================================

``faster`` and ``done`` are sampled on slot 6. If both are 1 the state is
BOOST from that mid-cycle, with ``preset`` low, ``pump_en`` high and the TVC
held in reset. If not, the band steps up by one on slot 6 and the next frame
measures it. When band 15 does not fire, the state is ERROR on slot 6 of its
frame and the search error bit is set. ERROR keeps the last band, the preset
high and the pump off until an accepted TARGET write.

In BOOST, ``boost`` is set on each mid-cycle at which ``outside`` is 1, so it
covers the pump pulse of the next reference edge. It is low in every other
state. The lock detector counts consecutive inside and outside samples while
the state is BOOST, LOCK or SPREAD. The 16th inside sample in a row moves
BOOST to LOCK on that mid-cycle. The 4th outside sample in a row moves LOCK to
BOOST on that mid-cycle and sets the loss-of-lock bit on the same edge.

The in-window count of 16 is a first value. The loop settles with a time
constant of about 0.33 µs, so 16 cycles (0.4 µs) inside the window can still
leave the output well over 40 ppm off. The count must be long enough that the
model shows the output within 40 ppm before the flag rises at every corner, and
the model's lock time is taken at the later of the flag and the settling. Until
the model sets it, this stands open in signoff/pending.

An accepted TARGET write in any state after BIAS restarts SEARCH at band 0
one cycle later, with the 8-cycle preset and a new transfer.

Transfer to the divided clock
-----------------------------

The shadow register holds the target and the hold bit, and crosses in one
toggle handshake. The sequencer pulses a request on each entry to SEARCH
(hold set) and to BOOST (hold clear). If no transfer is open, the shadow
register is loaded from the live registers and the request toggles. If one is
open, the request is queued and sent with the newest values when the
acknowledge returns, so the last write wins.

The divided side synchronises the request through two flops and loads the
shadow data on the following edge. The data has been stable since the
request toggled. ``p`` takes the new word on the edge after the load, and the
acknowledge toggles one divided period after that, so the new ratio has run
for a whole divided period when the acknowledge leaves. The reference side
synchronises the acknowledge through two flops. From the request to the first
frame takes about 5 divided periods and 3 reference periods.

Modulator
---------

``kedss_mash`` is a MASH 1-1 with 20-bit accumulators on the word N.frac minus
the spread deviation. The output is ``NINT + c1 + c2 - c2(n-1)``, within
NINT - 1 to NINT + 2, and ``p`` is that ratio minus 16. During hold ``p`` is
round(N.frac) - 16, rounding a half up. During hold, and whenever NFRAC and
the deviation are both zero, both accumulators and the carry delay are
cleared, because a residue left by a fractional target or by spread would
otherwise keep an integer ratio dithering. The deviation input is tied to
zero in ``kedss_logic`` until the triangle exists.

Not built yet
-------------

- Band recovery: the 256-cycle BOOST timeout, the step toward ``late``, the
  second preset, ERROR after two steps or at band 0 or 15. BOOST has no exit
  other than LOCK or a new target. ``late`` is unused.
- SPREAD and ``kedss_triangle``: the state is never entered, the SPREAD
  register is stored and read back only, spread enable and depth are not in
  the shadow register and the deviation is zero.
- Reset synchronisers: the release of ``rst_n`` is not synchronised to either
  clock.
- A timeout on the transfer: with no divided clock the first frame never
  starts.
- The kit flow (OpenROAD) and timing. A generic Yosys synthesis of
  ``kedss_logic`` maps without latches to 171 flip-flops.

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
``build/cosim/`` and are not part of the product. Each has one input vector
``analog_in[5:0]`` (ref, div, outside, late, faster, done) and one output
vector ``logic_out[17:0]`` (band[3:0], p[3:0], preset, pump_en, boost,
tvc_start, tvc_reset, tvc_compare, bias_en, vco_en, lock, loss_of_lock). The
first node of a vector is its most significant bit.

=====================  =============================================  =============
wrapper                start state                                    plusargs
=====================  =============================================  =============
kedss_cosim_search     TARGET 24.0, BIAS done, SEARCH at the given    ``+band=N``,
                       band, p = 8, preset, first frame on the first  ``+wait=N``
                       falling edge (or after ``wait`` cycles, up to
                       8)
kedss_cosim_loop       TARGET 24.0, BOOST at the given band, preset   ``+band=N``
                       low, pump on, modulator running, p = 8
kedss_cosim_cold       reset, TARGET 24.0 written on mid-cycle 1      none
=====================  =============================================  =============

The band defaults to 0 and is read at run time, so one build serves every
band. The start state is set at t = 0 in zero simulated time: the wrapper
pulses its own reset and then overwrites the state registers hierarchically
with nonblocking writes. A Verilog delay in a wrapper is avoided because the
cosimulation cannot go back when ngspice rejects a time step past it. An
input that is unknown reads as 0. In the operating point before the
transient, every dac output is at 0 V and takes its start level within the
first 0.1 ns.

The stand-alone check (``make cosim-check``, about a minute) runs
``benches/cosim/kedss_logic_check.sp`` with the cold wrapper and the kit's tt
models at 1.8 V and 27 °C. A 40 MHz reference from 100 Ω with 0.3 ns edges
drives a clkbuf_4 and a buf_2, a 38.5 MHz stand-in drives the divided clock
input, the pfd and tvc inputs are held low through kit buffers, and every
output toward the analog blocks drives a buf_2 with 10 fF. The check prints
each event's mid-cycle and its delay from the reference falling edge at the
source, and counts timing errors.

=============================  =======  ============================================
figure                         value    meaning
=============================  =======  ============================================
bias_rise_mid                  0        bias enable on mid-cycle 0
start_rise_mid                 24       first frame, 16 cycles of BIAS and 8 of
                                        transfer
compare_rise_slot              5
compare_fall_slot              6
start_fall_slot                7
reset_rise_slot                7
band_step_slot                 6        band 0 to 1, since faster and done are low
frame_cycles                   8
delay from the falling edge    0.56 to  source edge to the kit buffer output
                               0.58 ns
timing_errors                  0
ngspice transient time         36.6 s   1 µs simulated, 142 MOSFETs in kit cells
process CPU time               45.4 s   user time, including 10 s of model loading
=============================  =======  ============================================

Run: cosim-check, tt, schematic kit cells, stand-alone.

Testbenches
-----------

``tests/test_logic.py`` builds each testbench with ``iverilog -g2012`` and
fails on a compile error, a missing tool, any FAIL line or a missing summary
line. ``make logic-test`` runs it. The TVC stand-in (``tvc_standin.sv``) is
released on the reference edge after ``tvc_start``, sets ``done`` four edges
later for the bands in a mask and latches ``faster`` on the edge where
``tvc_compare`` is high for the bands in another mask. The pfd stand-in in
``tb_logic`` sets ``outside`` 5 ns after each reference edge from a script, a
constant or a seeded random draw.

==================  =====  ======================================================
testbench           cases  content
==================  =====  ======================================================
tb_logic            18     reset levels and no unknown output, BIAS length with
                           and without writes, frame timing, band stepping,
                           faster without done, ERROR at band 15 and exit on a
                           new target, boost against outside in every state,
                           LOCK after 16 inside, loss of lock after 4 outside,
                           integer p, fractional then integer p, refused writes,
                           retarget handshake, 8-cycle preset with a quick
                           transfer, queued writes, cold start
tb_mash             8      reset, hold rounding, integer p, fractional mean and
                           range, handshake order, fractional then integer
                           without hold, spread residue, residue and hold
tb_cosim_wrappers   4      start state of each wrapper from t = 0 (run with
                           ``+band=6``)
==================  =====  ======================================================

All 30 cases pass. Mutations of the RTL (fire on faster alone, LOCK after 15,
loss after 5, BIAS of 15, a preset of 4 or 9 cycles, compare in slot 4,
boost outside BOOST, no queueing, early acknowledge, no refused-write check,
the loss bit a cycle late, truncating instead of rounding, no clearing in
integer mode or in hold, a write in BIAS acting, ERROR at band 14) each fail
at least one case.
