VCO and output buffer failures
==============================

First bank sized from an assumed node capacitance
-------------------------------------------------

The first bank took the product terms of the band plan at a guessed 290 fF of
switched-off load and split every term equally over the three nodes. The ring
had less capacitance of its own than assumed, so band 15 ran at 2.2 GHz at
vpre and the steps spread from 5.3% to 8.2%. The bank is now fitted against
the simulated periods of all 16 bands, and a fixed MIM load on each node sets
band 15. Run: a sweep of all bands at vpre, tt, schematic.

Linear and pair terms alone could not hold the steps
----------------------------------------------------

With the four bit terms, four pair terms and one triple term, even the ideal
fit left steps from 5.03% to 5.85%. The dropped products of bit 0 with the
other bits are 0.6% to 1.5% of the load, which is a quarter of a step. Two
more segments, bit 1 and bit 0, and bit 3, bit 2 and bit 0, both near the
minimum MIM size, bring the ideal fit to 5.45% to 5.74%. Run: the fit of the
band plan alone, and the tt sweep that followed, schematic.

Band 0 above 720 MHz at the fast corner
---------------------------------------

An early ring with small inverters had about 28 fF of fixed MIM on each node,
so MIM made most of its load. At the fast corner the MIM is 11% low and the
floor resistor 14% low, and band 0 started at 765 MHz at 0.5 V (40% above tt),
which fails range_low. Wider inverter devices replaced most of the fixed MIM
and the fast over slow frequency ratio fell from 1.93 to 1.77. Runs: vco bench
at fast and slow, and a sweep of the band ends at all three corners,
schematic.

Open bottom plates gave a history-dependent frequency
-----------------------------------------------------

A switched-off segment first left its bottom plate floating. Its voltage then
depended on how the ring started, and band 15 ran at 1302 MHz after an en
pulse and at 1319 MHz after a start from a set node voltage, both still
drifting by 0.5% after 200 ns. That is the size of the converter's whole
error budget. A minimum nfet driven by the band bit now ties each open bottom
plate to its own ring node, so the plate follows the node and the frequency
is the same from either start. Runs: 200 ns transients of band 15 at vpre,
tt, schematic.

Calibration outside signoff's simulator settings
------------------------------------------------

The bank was first fitted in runs of ngspice with its default settings,
while signoff runs it in HSPICE compatibility, which bins a multi-finger
device by its finger width. The two differed by 2.3% in frequency. The
fit now runs with the same settings as signoff. Runs: vco bench at tt
through signoff against the same deck run directly, schematic.

Operating point with the divider as load
----------------------------------------

The bench first started the ring with an initial condition on out. With the
real divider on clk_div, that held the divider's clock static and left its
dynamic nodes without a DC path, and the operating point failed to converge
at the slow corner. The bench now starts from the natural operating point and
kicks the ring with a 0.2 ns low pulse on en through its kit buffer. Run: vco
bench, slow, schematic.

Span near the floor at the slow corner
--------------------------------------

With Rtune 9.2 um long (about 10.3 kohm), Kvco at 960 MHz was 309 MHz/V at
tt but the smallest span at the slow corner was 16.8% of the frequency at
vpre, against a floor of 16%. Rtune was shortened to 8.4 um (9.4 kohm), which
gives 17.9% at slow and 321 MHz/V at tt. Runs: vco bench at tt and slow, schematic.

Compensated ring, first schematic trial
---------------------------------------

A compensated ring was designed on the schematic and is not yet the project's
vco: its phase noise is worse than the present ring's (below), it misses the
drift, pushing and step budgets, and the loop is not re-tuned around it. It had no
resistor from vdd: a threshold reference (Mvgs 80/1 um across Rref, res_high_po
of about 8.4 kohm, 76 uA at tt, Cref 0.8 pF, a start-up released by the
reference's own node va) gave the offset current through a 1.6 times copy
(Moffset), and a native follower (Mtune, nfet_03v3_nvt 18/0.9 um) on vctrl over
Rtune (res_high_po, 2.56 kohm) gave the tuning current, 106 to 261 uA from 0.5
to 1.2 V. Both summed in Msum, whose pfet starvers carry the same current as
the nfet starvers, with switches of 110 um (nfet) and 62 um (pfet), Rfilter of
about 1.3 kohm on the starver gates, and the bank scaled by 2.65. The vco bench
on that schematic read:

==========================================  ===============  ===============  ===============
figure (vco bench, trial schematic)         tt               slow             fast
==========================================  ===============  ===============  ===============
fmin / fmax (MHz)                           408 / 1396       332 / 1172       525 / 1777
overlap, smallest span (%)                  85.4, 40.3       80.7, 34.1       88.7, 47.4
steps (%)                                   4.24 to 5.72     4.73 to 6.70     4.08 to 4.88
band 13 at vpre (MHz)                       1132             960              1416
Kvco at 0.5, 0.6 V, vpre, 1.2 V (MHz/V)     641, 642,        640, 622,        702, 707,
                                            567, 354         470, 255         667, 543
pushing (MHz/V, share of Kvco)              119 (0.21)       170 (0.36)       −78 (−0.12)
drift of the 960 MHz band (%)               5.36             9.29             1.69
power at 960 MHz (mW)                       6.03             4.57             7.89
held_band_drift margin (mV, drift bench)    214              206              273
==========================================  ===============  ===============  ===============

It met the range, overlap, span, Kvco linearity and held_band_drift, and
missed the steps, band 13 at slow, the 4% drift at tt and slow and the pushing
at slow. Its figures and notes below name the runs on that trial. Unless a run
is named, each figure comes from a short design deck of the vco and outbuf on the schematic,
with band 7 held at vpre (0.967 V) and the corner's process, supply and
temperature. Drift is the change of that band from -40 C at 1.89 V to 125 C
at 1.71 V, and pushing is the change for 0.1 V on every supply.

Beta multiplier pushed the drift the wrong way
----------------------------------------------

The first reference was a beta multiplier on res_high_po, whose current rises
with temperature, with a native V-to-I on top. Drift read +35% at tt, +47% at
slow and +34% at fast. With an ideal fixed current in place of the reference
the ring alone still ran 16% to 19% faster hot, because its trip points and
its starved edges both shorten as the thresholds fall. The ring needs a
starving current that falls with heat, so the offset current now comes from
a threshold-referenced source (the gate-source voltage of Mvgs across Rref),
and drift fell to between 6% and 17% with its first sizing.

Tuning resistor on res_xhigh_po found a false operating point
-------------------------------------------------------------

With Rtune drawn as four parallel res_xhigh_po instances, the transient's
operating point at tt in band 15 at 1.2 V held vtune at 22 kV and the tail
at -1.4 V, where the resistor's voltage term turns negative, and the ring
drew no current. Rtune is now one res_high_po resistor 1.41 um wide, whose
body model has no voltage term. The tuning share then lost the negative
temperature coefficient of res_xhigh_po, which this ring does not want.

Unstarved lvt pull-ups left the low level above the buffer's trip
-----------------------------------------------------------------

With pfet_01v8_lvt pull-ups (60/0.35 um) and only the pull-downs starved, a
falling node stopped once the stage after next switched back, two threshold
swings below vdd. At fast in band 15 at 0.5 V the ring swung from 0.79 V to
1.84 V and clk_out never toggled. Regular-threshold pull-ups at minimum
length move the trip further from vdd and every point oscillated.

Threshold reference stuck at the rail
-------------------------------------

With its pfet mirror at 8/1 um and Mvgs at 10/1 um, the reference settled
where the pfet diode alone limited the current, va sat at the rail and vr at
0.46 V, and vr did not move with temperature. The mirror is now 80/0.5 um
and Mvgs 40/1 um, and vr falls from 0.685 V at -40 C to 0.587 V at 125 C at
tt.

Threshold reference loop oscillated
-----------------------------------

Without a capacitor on va the reference loop oscillated (va between 0.64 V
and 0.91 V at slow) and the ring's frequency wandered by 6% over 70 ns.
0.13 pF still oscillated, and 0.3 pF rang for 200 ns at vctrl 0 with vr
between 0.60 V and 0.68 V (a period near 110 ns, tt). Cref is now 0.8 pF,
and vr settles within 40 ns of en at tt, slow and fast, at vctrl 0 and at
vpre.

Supply pushing near the whole of Kvco
-------------------------------------

With unstarved or lightly starved pull-ups, pushing read +300 MHz/V at every
corner, 0.72 of Kvco at tt and 1.1 at slow. About 3% of current for 0.1 V
comes from channel-length modulation in the reference chain (Moffset +2.6%,
Mtune +1.7%, Mcopy +0.6%), and a stacked native, longer mirrors and a longer
offset copy each changed it by under a tenth. The ring itself turned out to
set the balance: pull-ups starved as hard as the pull-downs make the rising
edges slower at a high supply, and the width of the switches against the
starving current sets how much of the edge is starved. With Mstarvep equal
to Mstarven in current and the switches at 110 um (nfet) and 62 um (pfet),
pushing on band 7 at vpre read 0.10, 0.34 and -0.22 of Kvco at tt, slow and
fast.

Longer starvers emptied through their own drains
------------------------------------------------

Starvers of L 1.2 um at twice the width put so much drain capacitance on the
bottom nodes that each falling edge dumped its charge there before the
starver could limit it. The ring ran 70% faster and the span of band 7 fell
to 9.6%. The starvers stay at 0.6 um.

Start with vctrl at 0 took over 40 ns
-------------------------------------

With 6.5 pF on nbf and only the offset current at vctrl 0, nbf charged
through Rfilter in over 40 ns, so the vco bench saw no swing 30 ns after en
at tt and slow (start_ok 0, run vco bench at tt and slow on the first
compensated schematic). Cfilter is now 0.8 pF and the start-up kick 2 um wide
with a 2 um pull-up, and the ring swings fully by 30 ns.

Bench kick too weak for the wider ring
--------------------------------------

The vco bench kicks each point out of its balanced operating point by
dropping en for 0.2 ns. With Mstop at 2 um, bands 8 to 15 at 0.5 V at fast
stayed balanced and read no frequency, and with Mstop at 6 um bands 13 and
15 still did (vco bench, fast). Mstop is now 6 um and the bench drops en for
0.5 ns. The reference's own parking devices are 1 um long, so that so short
a pulse barely moves it.

Reference took 30 ns to start in the core runs
----------------------------------------------

The core runs (drift, search and the model's curves) start from zero with en
high and counted the ring from rise 12. The first threshold reference, at
41 uA with Cref 0.3 pF and then 0.8 pF, needed about 20 ns at tt and 30 ns at
ss and -40 C before vr held, so the first point of the drift bench at tt and
slow ended before its 20th rise, and the model bench read band 15 at 1.2 V as
649 MHz against 1080 MHz at 0.92 V (model bench at slow on the trial). The
reference now runs at 76 uA with a stronger kick, so vr is within 3% after
15 ns at tt, and the core runs count from rise 24.

Bias filter held the ring off frequency after a step
----------------------------------------------------

With Cfilter at 0.8 pF and Rfilter at 1.7 kohm, the ring's frequency took
20 ns to settle after vctrl stepped from 0.8 V to 1.1 V at slow (457 MHz in
the first cycles against 488 MHz), and the model's curve read 888 MHz at 1.1 V
below 1053 MHz at 0.92 V, because it reads each step after ten cycles (model
bench at slow on the trial). The filter is now Rfilter alone with the
starvers' gates, and the same step settles to 0.3% in 10 ns.

Impulse sensitivity not linear on this ring
-------------------------------------------

The model bench's impulse sensitivity then checked linearity with three
points of each node kicked again a cycle later with twice the charge, moved
along the fitted sensitivity to their partners' phase. On this ring the two
sizes read 82% apart with 1 fC kicks (model bench at slow on the trial) and
63% with 3 fC kicks, so the bench stopped before its jitter estimate. The fit
cannot follow the sensitivity at a node's own transition. A third copy of the
ring now takes every kick at the same instant with twice the charge, and on
the trial the check read 2.7% (model bench at slow, the trial with 42e155c),
against 1.1% on the project's ring.

Kicks bunched in half a cycle
-----------------------------

With that check passing, the trial's estimate at slow read L(1 MHz) of
−58.5 dBc/Hz and jitter_integer of 289 ps. The kicks were laid out on the
period of the ring with its divider, and started four cycles after a cold
start. The trial's reference needs up to 15 ns to start and its ring runs
apart from that period without the divider, so the kicks slid along the
cycle and each node's twelve kicks fell within half of it. The four-harmonic
fit overshot about twentyfold where it had no kick. The kicks now start after
16 cycles, are laid out again on the kicked ring's own period where it differs
by more than 0.2%, and every node's kicks must cover its cycle with no gap over
a quarter (e057917). On the project's ring the estimate at slow moved from
13.35 to 13.36 ps (model bench at slow with that change).

Trial ring's phase noise set by its reference
---------------------------------------------

With the kicks mended, the trial read L(1 MHz) of −85.6 dBc/Hz at 962 MHz at
slow and jitter_integer of 13.14 ps with the pump unchanged (unity gain
2.09 MHz, since its Kvco is 552 MHz/V at the lock), against −89.0 dBc/Hz on
the project's ring (model bench at slow on the trial with e057917's kicks). Of
the ring's noise at 1 MHz, the threshold reference's Mvgs gave 34%, Moffset
18%, its pfet mirror (Mpv, Mpva) 15%, Rfilter 11%, and Msum and the starver
mirror most of the rest, where on the project's ring the starver mirror
(Mnref, Mref, Mcopy) gives 71%. The reference's noise moves every stage's
current at once, and only Rfilter with the starver gates (a pole near 70 MHz)
lies between them. A hand estimate agrees: the reference's vr carries 12.4 nV/√Hz at 1 MHz at
slow (Mvgs 10.3, of it 6.5 flicker; Mpva 4.8; Mpv 4.7), which through Moffset
(1.34 mS) is 16.6 pA/√Hz, 6.6e-8 of the 253 µA in Msum, or −86.9 dBc/Hz for the
reference alone against the bench's −87.3 dBc/Hz for the same devices. Rfilter
drawn on res_high_po_0p69 (0.82 kohm at slow, the starver gates' pole near
130 MHz) gave −86.0 dBc/Hz and 12.64 ps with the drift and pushing unchanged;
Mvgs at 160/2 um with Moffset scaled to match stopped the model bench's curve
run, and was not traced (model bench at slow on the trial). With the pump
scaled to the trial's Kvco the loop narrows again, so the ring must reach the
plan's −91 dBc/Hz with a reference about 10 dB quieter, for example with a
filter below 1 MHz between vr and Moffset that a switch bypasses until vr has
settled after en.

Loop on the trial ring
----------------------

The trial's Kvco at the lock is 552 to 667 MHz/V, about 1.7 to 1.9 times the
project's ring, so the pump must scale to about 0.55 to 0.65 of its current.
The model alone, run on the corner tables that the model bench wrote on the
trial at tt, slow and fast, with the pump at 0.55, C1 at 0.6, R at 1.3 and C2
at 0.8 of their present values, gave both margins of 51.9° or more with every
band's Kvco at 0.7 and at 1.3 at every corner, 110 cycles needed at slow with
Kvco at 0.7 (129 to 138 with the filter unchanged and the pump at 0.65 to
0.55), and a lock time of 7.3 µs at slow with LOCK_CYCLES at 132. The margins over the Kvco spread
held because the trial's V-to-I is linear (48.4° at fast on the project's
ring, where band 0 locks low on its curve).
