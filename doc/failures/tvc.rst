Converter failures
==================

Testbench lost the first case
-----------------------------

The first version of the testbench measured the shorter-period case, ran the
longer one after ``alterparam`` and ``reset``, and then combined both. Every
one of the 20 runs was voided, because ngspice keeps each ``meas`` result in
the plot of its own transient and the second plot cannot read the first. The
first case's values are now carried over as control variables. Run: tvc bench,
tt, 20 samples.

Comparator offset of 3.3 mV from its hold latch
-----------------------------------------------

The first hold latch took the StrongARM outputs straight into a NAND2 on one
side and a NAND3 on the other. The two output nodes saw different gate and
Miller loads, and the NAND gates began to switch during the common-mode fall
of both outputs, before the latch had decided. A ramp of the differential
input through the comparator alone gave a systematic offset of +3.3 mV at tt
without mismatch. Two equal inverters with a low threshold now buffer the
outputs into a NOR latch, and the systematic offset is below 0.2 mV. Run:
comparator ramp test, tt, schematic.

Comparator random offset of 1.4 mV
----------------------------------

With a 24/1 um input pair and 4/0.5 um latch devices the comparator's offset
was 1.43 mV rms over 20 seeds at tt, with the small pfet latch pair the
largest share. The input pair went to 32/1.5 um and the latch pairs to 8/1 um
(nfet) and 4/1 um (pfet), which gave 1.02 mV rms on the same seeds. Run:
comparator ramp test, tt, 20 seeds, schematic.

Windows skewed by unequal loads
-------------------------------

The release flop drives the divided counter as well as its own, and ``done``
drives a kit buffer outside the cell. Both slowed the edges that open the
reference window and close the divided one, and the nominal margins were
7.12 mV for the shorter period against 8.26 mV for the longer one, a
systematic 0.57 mV toward "slower". Equal dummy gates on the matching nodes of
the other counter reduced the difference to 0.35 mV (7.52 and 7.87 mV). Run:
tvc bench, tt, no samples.

Sinks switched off between frames
---------------------------------

A cut that opened the dump path whenever neither reset nor start was high
turned the sinks off between searches. Their drains then fell to ground, and
when the dump closed again the 256 um2 sinks went from triode to saturation
and moved the shared mirror gate, which recovers with a time constant of about
0.1 us (3.4 pF of gate against the 8 uA diode). A frame that followed an idle
period with one cycle of reset read both cases as faster, with differences of
33 mV and 14 mV where 7.4 mV and -7.7 mV were expected. The sinks now run all
the time into vdd outside the windows, and the same sequence gives 7.4 mV and
-7.7 mV. Run: scratch frame test after idle, tt, schematic.

Sink mirror too slow after a cold start
---------------------------------------

The sinks' gates (two 256 um2 devices) were driven by a diode of one sink
unit carrying an 8 uA copy of the bias current, a time constant of about
150 ns. After the bias is enabled the gate needed about 700 ns to settle, and
at 450 ns, where a cold start opens its first frame, it was 38 mV low and
rising by 0.33 mV/ns. The sink current then grew by about 0.1% a nanosecond,
and the divided window, which opens up to one divided period after the
reference window, took more charge. The converter then read the divided
clock up to 3% slow in the first frames after reset. The diode is now equal to a sink
and carries a 32 uA copy, so the mirror is 1:1 and the gate is within 0.7 mV
of its final value 300 ns after the bias is enabled and within 0.04 mV after
400 ns. Run: scratch run of the bias cell and the converter with the bias
enabled at 10 ns through its kit buffer, tt, schematic.

Comparator decision set by the frame's history
----------------------------------------------

The input pair's drains (``p1``, ``p2``) were only reached through the latch
nfets, so between decisions they floated near 1.2 V and kept charge from the
windows, in which one capacitor falls before the other. At the comparator's
edge they differed by about 6 mV, and at slow the comparator read a capacitor
difference of -1.0 mV as faster. The offset grew with the time from the
release to the first divided edge, which in the core falls anywhere within a
divided period. At slow with nothing mismatched the trip point lay at +0.06%,
+0.25%, +0.50% and +1.08% of the period for a first divided edge 2, 8, 16 and
23 ns after edge 1, so a divided clock 1% slow read as faster at 23 ns. Two
pfets now pull ``p1`` and ``p2`` to vdd while ref is low, as ``o1`` and ``o2``
are, and the same four runs give -0.11%, -0.14%, +0.13% and -0.08%, within
the search's 0.1%. The comparator's random offset at slow rose from 0.90 mV
to 1.22 mV rms (20 samples each, first divided edge at 8 ns). Runs: tvc bench
frames with the comparator's nodes traced, and the tvc bench with the first
divided edge moved, slow, schematic, on 9209c60 and on it with the old
comparator.

Search moved by device bypass
-----------------------------

The search bench ran the core with ``.options bypass=1``, which skips a
device while its terminal voltages move by less than the tolerance. The
capacitors fall by about 0.5 mV in a 35 ps step, so the steering switches and
the comparator's inputs were skipped and charge went missing. The tvc bench's
deck with the core's settings (trap, 35 ps steps, reltol 1e-3) gave 15.55 mV
for the shorter period and -0.69 mV for the longer one, a wrong decision,
where 7.6 mV and 7.5 mV are right, and 7.63 mV and 7.49 mV without bypass.
In the core at tt bypass also left the bias cell at a wrong operating point
(vpre 0.78 V at the start), and the band 9 frame, whose divided window was
about 2.3% long, gave -25.8 mV against -15.0 mV from its window difference and
swing. Without bypass the same frame gave -18.6 mV against -17.5 mV. The
search bench now runs without bypass, at about 1.5 times the CPU time. Runs:
the tvc deck with the core's options at tt, and the search deck with the
converter's windows traced at tt with bypass 1 and 0, schematic.

Trip search at the default tolerance
------------------------------------

The first trip search ran its search frames at the default reltol to save
time. At slow that moved the capacitor difference by 1.5 mV, so the frame
placed where the two ends interpolate to zero read 1.5 mV, and the trip point
came out at +0.61% where the frames at reltol 2e-4 give +0.26% (before the
comparator's nodes were cleared). Every frame now runs its windows at 2e-4.
Run: tvc bench, slow, no samples.
