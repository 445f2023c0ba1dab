Time-to-voltage converter
=========================

The converter decides, once a frame, whether the divided clock is faster than
the reference. Two equal counters each steer an equal current sink into an
equal capacitor for two periods of their own clock, and a clocked comparator
reads which capacitor lost less charge. The principle is that of Tsai and
Yang, "A fast-locking agile frequency synthesizer for MIMO dual-mode
WiFi/WiMAX applications", section 2.1. Their phase alignment circuit (section
2.2) is replaced here by a release flop clocked by the reference, which starts
both counters in the same frame.

The cell is ``xschem/tvc.sch`` with two child cells, ``tvc_flop`` (a C2MOS
flop with reset) and ``tvc_comparator`` (a StrongARM latch with its hold
latch). It contains 119 MOSFETs, nfet_01v8 and pfet_01v8 only.

Ports
-----

======== ========= ===========================================================
port     direction function
======== ========= ===========================================================
ref      in        reference clock from the kit clkbuf_4
div      in        divided clock from the divider
start    in        frame running, taken by the release flop on ref rising
reset    in        clears the capacitors, the counters and the decision
compare  in        enables the comparator for the next ref rising edge
faster   out       the divided window was shorter, held until reset
done     out       the divided window has closed, held until reset
ibias    inout     10 uA drawn out of this pin by the bias cell
vdd      inout     1.8 V supply
vss      inout     ground
======== ========= ===========================================================

Operation
---------

Both capacitors are precharged to vdd while reset is high. The release flop
takes start on ref edge 1 and is also the first stage of the reference
counter, so the reference window runs from edge 1 to edge 3. The divided
counter's first stage takes the release on the first divided rising edge after
it, and its window runs for two divided periods from there. Each counter is
three identical flops, and each window is the first stage high and the third
stage low. Both ends of a window are rising edges of the same clock, so the
clock buffer's delay cancels within a window, and the two counters are built
and loaded alike, so flop and gate delays cancel between the windows. The
third stage of the divided counter is ``done``.

A window does not switch its sink on and off. The sinks run all the time, and
each window only steers its sink from vdd into its capacitor and back. The
sink drains then move by a few millivolts over a window, with dips of about
0.1 V for under 0.3 ns at its edges (slow), so the shared mirror gate moves by
under 1 mV, the two windows stay independent of each other, and a frame can
start at any time after the bias has settled.

Compare gates the comparator's tail and precharge together with ref, so the
latch fires on ref edge 6 and returns to precharge at mid-cycle 6. All four
inner nodes of the latch (the outputs and the input pair's drains) are pulled
to vdd while ref is low, so each decision starts from the same state whatever
the windows did before it. Two equal low-threshold inverters buffer the
outputs into a NOR latch, which holds ``faster`` until reset. The inverters
give both latch nodes the same load and ignore the common-mode fall of the
outputs before the latch regenerates.

The logic takes ``done`` on the falling edge that raises compare (mid-cycle 5)
and ``faster`` at mid-cycle 6. A decision is valid only with ``done`` high,
because a window still open at edge 6 leaves its capacitor partly discharged
and reads as a faster clock.

Sizing
------

Each sink carries 32 uA, which lowers a 2 pF capacitor by 0.8 V in 50 ns, so a
1% period difference is 8 mV. The bias cell's 10 uA enters a pfet diode, and a
32 uA copy feeds an nfet diode of the same size as a sink (16/16 um), so the
mirror is 1:1. The three gates (768 um2, about 4.3 pF) against the diode's
118 uS give a time constant of about 40 ns, and the gate is within 0.7 mV of
its final value 300 ns after the bias is enabled, before the first frame of a
cold start opens at about 450 ns. The converter draws about 0.19 mW at tt
whether a search runs or not (the sum of its 10, 32 and two 32 uA branches),
inside its 0.3 mW budget.

=========================== ================================ ==============
source of offset            hand calculation                 rms at the
                                                             capacitors
=========================== ================================ ==============
sink pair                   16/16 um, 256 um2, Vov 0.54 V,   0.85 mV
                            4.75 mV um pair Avt, 0.11%
MIM pair                    31.6 um square, 0.47% um each    0.16 mV
comparator input pair       32/1.5 um, 48 um2                0.69 mV
=========================== ================================ ==============

The two windows were balanced in load: the release flop also drives the
divided counter, and ``done`` also drives a kit buffer outside the cell, so
the matching nodes of the other counter carry equal dummy gates.

The converter presents about 7.5 fF on div and 18 fF on ref at tt (hand
estimate, with about 3 fF for the comparator's two precharge pfets of the
inner nodes).

Testbench
---------

``benches/tvc.sp`` feeds the reference through 100 ohm and the core's kit
clkbuf_4, and the divided clock through 100 ohm and a copy of the divider's
output stage (1.5/0.75 um then 4/2 um), each with the core's wire estimate and
about 4 fF for the pfd's flop and the logic's buffer. The logic's signals pass
through kit buf_1 cells both ways, the bias cell is enabled through its kit
buffer, and vpre carries the filter in preset. The frame starts from the
operating point with reset high, ref falls at 0, edge 1 is at 12.5 ns and the
first divided edge comes 8 ns after it.

A run is a sequence of frames, each from the operating point. The first two
have the divided period 1% shorter and 1% longer than the reference, and give
``errors`` (faster and done must both be 1 for the shorter period, faster must
be 0 for the longer one), ``short_mv`` and ``long_mv`` (the correctly signed
capacitor differences at edge 6) and ``swing_v``. The later frames search the
period difference at which the comparator's decision flips. The first is
placed where the two capacitor differences interpolate to zero, the next ones
walk toward the side the comparator gave in steps of 0.2% that double, and the
search ends when the flip lies within 0.2%. ``trip_pct`` is the middle of that
bracket, a share of the reference period, positive when the trip lies at a
longer divided period (the converter then reads the divided clock as faster).
``margin_mv`` is the capacitor difference at 1% beyond the comparator's trip,
taken at the bracket's end farther from equal periods, so it is a lower bound
and includes the comparator's offset. ``trip_frames`` counts the frames.

Every frame runs its windows (11 to 75 ns) at reltol 2e-4 and the rest at the
default. At the default in the windows the capacitor difference moved by 0.2
mV at tt and 1.5 mV at slow.

Results
-------

=================================== ============== ============== ==============
figure                              tt             slow           fast
=================================== ============== ============== ==============
errors, nominal                     0              0              0
trip_pct, nominal                   -0.13          -0.14          +0.11
margin_mv, nominal                  5.51           4.08           7.83
short_mv / long_mv, nominal         6.94 / 7.40    5.16 / 5.58    9.96 / 9.81
swing_v, nominal                    0.735          0.537          0.998
errors, 20 samples                  0              0              0
trip_pct, 20 samples                -0.31 to 0.20  -0.66 to 0.40  -0.35 to 0.25
trip_pct rms, 20 samples            0.15           0.27           0.15
smallest margin_mv, 20 samples      4.13           1.28           5.39
capacitor side rms, mV              0.86           0.65           1.24
comparator rms, mV                  0.85           1.22           0.93
frames a sample                     4 to 6         4 to 7         4
CPU s, 20 samples                   239            246            300
CPU s, 20 samples, before           155            153            174
=================================== ============== ============== ==============

Runs: tvc bench on 9209c60 with ``signoff sim signoff/kedss.toml tvc
--corner C`` and ``--samples 0`` or ``--samples 20``, schematic with the kit
cells extracted. The capacitor side is the period difference at which the two
capacitor differences interpolate to zero, the comparator's share is the trip
point less that, both over the 20 samples and converted at the corner's mV per
percent. The comparator's share includes the search's 0.2% bracket. The
"before" CPU times are the two-frame testbench of 0588f24, with the kit's
plain cells. The trip search costs two to five frames more a sample, each
about 2.6k Newton iterations at tt.

The offsets from all sources, 1.2 mV rms at tt, 1.4 mV at slow and 1.6 mV at
fast, stay inside the 2 mV budget. The nominal trip points lie within 0.14% of
equal periods.

In the core the first divided edge falls anywhere within a divided period
after the release. With it 2, 8, 16 and 23 ns after edge 1 the nominal trip
point at slow is -0.11%, -0.14%, +0.13% and -0.08%, within the search's 0.1%
(tvc bench with the divided source moved, slow, on 9209c60). A second frame
run straight after a first one, as in a search, reads its capacitor side
0.03% lower than the first (scratch run of two frames at tt).

Decision point in the core
--------------------------

In the core the decision point lies within 0.2% of equal periods, and the
search stops at the lowest band whose oscillator runs more than 0.5% above
960 MHz at the preset, at every corner:

=================================== ============== ============== ==============
figure (search bench)               tt             slow           fast
=================================== ============== ============== ==============
lowest band 0.5% above 960 MHz at   10             15             5
vpre, with the core's wire loads
bands run                           8 to 10        13 to 15       3 to 5
core MHz of the band below the      940.4 (9)      944.9 (14)     959.1 (4)
chosen one
core MHz of the chosen band         991.8          999.2          1004.1
band chosen                         10             15             5
bands_above                         0              0              0
core_trip_pct (capacitors)          -0.05          -0.09          -0.09
comparator_pct                      -0.10          -0.10          +0.10
decision_pct                        -0.15          -0.19          +0.01
smallest decision margin (mV)       15.3           8.6            1.2
band_margin_pct                     8.59           4.72           9.46
bench CPU s                         439            413            552
=================================== ============== ============== ==============

Runs: CI's sign-off in a clean clone of d6a41ca, search bench, schematic with
the kit cells extracted, 25 steps an oscillator period. At fast band 4 runs
0.1% below the target in the core at that step, within the decision point's
0.5%, and the search passed it with 1.2 mV to spare.

The table of the search bench on e5f828a, which started from two bands below
the band that the oscillator's own bench found above 960 MHz at vpre and ran
at 30 steps a period, read band 14 and 4 there, ran bands 12 to 15 and 2 to 5
at slow and fast, and gave decision points of -0.16, -0.21 and +0.01% in 603,
747 and 872 CPU seconds.

Runs: search bench on e5f828a with ``signoff sim signoff/kedss.toml search
--corner C``, schematic with the kit cells extracted. The search runs the
core from two bands below the band that the oscillator's own bench found
above 960 MHz at vpre (on e5f828a; now the lowest band more than 0.5% above
it with the core's wire loads, see below), with the sequencer cosimulated, and each frame's
divided window is taken from the divider's edges in the same run.
``core_trip_pct`` is the period difference at which the capacitor difference
at edge 6 would be zero, from the frame's window difference and the
reference capacitor's swing, the largest among the frames within 6% of equal
periods. ``comparator_pct`` is the comparator's share from a run of the tvc
testbench at the corner, the trip point less the capacitor side, known to
within 0.1% because of the search's bracket. ``decision_pct`` is their sum.
``bands_above`` counts the bands between the chosen band and the lowest band
that ran more than 0.5% above the target in the same run, and is -1 for a
chosen band more than 0.5% below it, so a band within the decision point's
0.5% may be taken or passed. The "before" runs are the search bench of
0588f24, which at slow and fast ended with no decision in its six frames
after 507 and 528 CPU seconds. At tt the bench runs 1.5 times as long as
before, because device bypass is off (below) and the kit cells carry their
extracted capacitance.

At fast band 4 ran at 960.1 MHz in the core, 0.01% above the target, and its
frame ended 0.13 mV on the slower side, so the search passed it. A band that
close may go either way.

The first loop's search read the divided clock about 2% slow. Four causes
were found, by tracing the converter's windows, the divided clock and the
bias nodes in the search deck at tt:

- The core ran with device bypass, which skipped the converter's switches
  while its capacitors moved by less than the tolerance in a step. It moved
  the capacitor difference by 8 mV in the tvc testbench's deck and started
  the core's bias at a wrong operating point. The search bench now runs
  without it.
- The bands were judged on the oscillator's own bench, at a vpre taken with
  the bias enabled from the supply. In the core the bias is enabled through a
  kit buffer, whose output sits at 1.70 V because the bias cell's start-up
  resistor draws current from it, and vpre is 21 mV lower (0.952 V against
  0.973 V at tt). The core's wire loads slow the ring by about 1% more. Band
  9 ran 1.9% slow in the core at tt, and band 14, above 960 MHz on the
  oscillator's bench at slow, ran 1.5% slow in the core, so the converter
  was right to pass it. The search bench now counts bands on the
  frequencies of the same run.
- After a cold start the converter's sink mirror was still settling when the
  first frame opened, which read the divided clock up to 3% slow. The mirror
  is now 1:1 and settles in 300 ns.
- The comparator carried an offset that depended on the frame's history,
  which at slow moved its trip point from +0.06% to +1.08% toward faster as
  the first divided edge moved from 2 to 23 ns after the release. Clearing
  the latch's inner nodes while ref is low removes it.

With only bypass removed and the mirror made 1:1, the core's capacitor side
read 0.16% to 0.22% slow (search bench on a working copy before the
comparator's change, tt, slow and fast). It now reads 0.06% to 0.11%
slow. In the tvc testbench, frames at period differences from -3.3% to +3%
read within 0.08% of equal periods with the divided window 8 or 23 ns after
the release, with the core's 35% duty cycle, and at the core's 35 ps steps
and tolerance (scratch runs at tt).

The search frames run at 25 steps an oscillator period, at which the ring
runs about 0.3% slower than at 50 and another 0.11 to 0.19% slower than at
30 (bands 8 to 10 at tt and 13 to 15 at slow; from 30 to 25 the decision
point moved by under 0.02%). The converter compares the run's own divided
clock, so its decision is unaffected, but a band's core frequency is read
about 0.45% low.

Model interface
---------------

``kedss/tvc.py`` gives the loop model its decision point at the corner.
``trip_lines()`` returns the lines of ``benches/tvc.sp`` without its title and
``.end``, for a deck that adds the corner's header and cells, and
``read_trip(text)`` returns the run's ``trip_pct`` as a relative period
difference (the divided period less the reference period, over the reference
period, at which the decision flips). ``trip_point(run)`` runs both on a
``CoreBench``. ``capacitor_trip(text)`` returns the same run's capacitor
side.

Hazards
-------

The divided counter's first stage samples the release asynchronously. A
divided edge that falls within a few tens of picoseconds of the release can
leave that flop late, which shortens the divided window and reads as faster.
The testbench keeps the edges 8 ns apart.

Compare must rise after ref has fallen at mid-cycle 5. Logic that changes on
the reference's falling edge through a kit buffer does so, and the testbench
places every logic edge 0.5 ns after the falling edge.

A frame that opens less than about 300 ns after the bias is enabled sees the
sinks' gate still settling and reads the divided clock slow. The sequencer's
16 cycles of BIAS keep the first frame later than that.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

=======================  ========  ========  ================  =================
figure                   ss -40 C  ff 125 C  ss 125 C, RC low  ff -40 C, RC high
=======================  ========  ========  ================  =================
errors, -1% and +1% (0)  0         0         0                 0
margin_mv                4.82      6.41      7.30              4.82
trip_pct                 -0.11     -0.12     +0.07             +0.08
trip search frames       4         4         4                 4
=======================  ========  ========  ================  =================

The converter decides both periods right at every crossing, with its trip point within 0.12% of equal periods.
