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
latch). It contains 117 MOSFETs, nfet_01v8 and pfet_01v8 only.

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
under 1 mV, the two windows stay independent of each
other, and a frame can start at any time after the bias has settled. The
converter draws 0.15 mW at tt whether a search runs or not, inside its 0.3 mW
budget (frame test at tt, schematic).

Compare gates the comparator's tail and precharge together with ref, so the
latch fires on ref edge 6 and returns to precharge at mid-cycle 6. Two equal
low-threshold inverters buffer its outputs into a NOR latch, which holds
``faster`` until reset. The inverters give both latch nodes the same load and
ignore the common-mode fall of the outputs before the latch regenerates.

The logic reads ``faster`` and ``done`` at mid-cycle 6. A decision is valid
only with ``done`` high, because a window still open at edge 6 leaves its
capacitor partly discharged and reads as a faster clock.

Sizing
------

Each sink carries 32 uA, which lowers a 2 pF capacitor by 0.8 V in 50 ns, so a
1% period difference is 8 mV. The bias cell's 10 uA enters a pfet diode, an
8 uA copy feeds one nfet unit, and each sink is four units.

=========================== ================================ ==============
source of offset            hand calculation                 rms at the
                                                             capacitors
=========================== ================================ ==============
sink pair                   16/16 um, 256 um2, Vov 0.54 V,   0.85 mV
                            4.75 mV um pair Avt, 0.11%
MIM pair                    31.6 um square, 0.47% um each    0.16 mV
comparator input pair       32/1.5 um, 48 um2                0.69 mV
=========================== ================================ ==============

The capacitor side (sinks, MIM and window timing) measured 0.91 mV rms over 20
samples at tt, taken as half the difference between the two cases' margins.
The comparator alone was ramped through its threshold on 20 seeds and gave
1.02 mV rms at tt (0.66 and 0.57 mV rms on 10 seeds at slow and fast), so its
latch pairs add about 0.75 mV to the input pair. Together that is 1.37 mV rms
at tt against the 2 mV budget and a 7.5 mV step.

The two windows were balanced in load: the release flop also drives the
divided counter, and ``done`` also drives a kit buffer outside the cell, so
the matching nodes of the other counter carry equal dummy gates. The residual
systematic offset is 0.09 mV at tt.

The converter presents about 7.5 fF on div and 15 fF on ref at tt.

Results
-------

Testbench ``benches/tvc.sp`` runs one frame twice, with the divided period 1%
shorter and 1% longer than the 25 ns reference, each clock through 100 ohm and
a kit buffer, the first divided edge 8 ns after edge 1, and ibias from the
bias cell. ``errors`` counts wrong decisions (faster and done must both be 1
for the shorter period, faster must be 0 for the longer one), and
``margin_mv`` is the smaller correctly signed capacitor difference at edge 6.
The comparator's own offset shows only in ``errors``. All figures are from the
schematic.

===================================== ========== ========== ==========
figure                                tt         slow       fast
===================================== ========== ========== ==========
errors, nominal                       0          0          0
margin_mv, nominal                    7.46       5.41       9.97
step for 1%, mean of both cases, mV   7.55       5.52       10.16
swing at edge 6, V                    0.76       0.56       1.03
errors, 20 samples                    0          0          0
smallest margin_mv, 20 samples        5.12       3.77       6.90
capacitor-side offset, rms, mV        0.91       0.65       1.38
===================================== ========== ========== ==========

Runs: tvc bench at tt, slow and fast, with ``--samples 0`` for the nominal
rows and ``--samples 20`` for the mismatch rows.

The frame starts at the first reference edge, from the operating point with
reset high, and the run ends at mid-cycle 6. A 100 ns lead-in gave the same
capacitor voltages within 1 uV, so the operating point is already the settled
state. The step follows the truncation error, with reltol 5e-5 from 24 to
87 ns, where both windows open and close, and the default elsewhere. These
figures agree within 0.07 mV with runs at reltol 1e-5 and a 50 ps maximum step
(nominal at tt, slow and fast, and seven mismatch samples). The earlier
testbench held every step under 50 ps at the default reltol and was off by up
to 0.45 mV, which is why its margins differ from these by as much. A run now
takes 6.8k transient iterations (at tt), against 36.9k before.

The swing follows the bias current and the MIM corner. The capacitor-side
offset is 0.12% of the swing at tt and slow and 0.13% at fast.

Hazards
-------

The divided counter's first stage samples the release asynchronously. A
divided edge that falls within a few tens of picoseconds of the release can
leave that flop late, which shortens the divided window and reads as faster.
The testbench keeps the edges 8 ns apart.

Compare must rise after ref has fallen at mid-cycle 5. Logic that changes on
the reference's falling edge through a kit buffer does so, and the testbench
places every logic edge 0.5 ns after the falling edge.

Back-to-back frames and a frame that follows an idle period with only one
cycle of reset give the same capacitor differences as the testbench's single
frame within 0.12 mV (scratch runs at tt).
