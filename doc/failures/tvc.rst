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
