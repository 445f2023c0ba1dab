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
15 still did (vco bench, fast). That trial took Mstop at 6 um and a bench
that dropped en for 0.5 ns, with the reference's own parking devices 1 um
long so that so short a pulse barely moved it. The bench change went with the
trial and is not in the project, whose vco bench still drops en for 0.2 ns;
the second trial starts within 2 ns of that drop (below).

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

Compensated ring, second schematic trial
----------------------------------------

The second trial rebuilds the first one on the schematic and adds a filter
between the threshold reference and the starving current. Rfilter
(res_high_po, about 280 kohm at tt) and Cfilter (cap_mim_m3_1, four plates of
38.5 um, 12 pF) hold the filter's own noise at 1 MHz to 3.2 nV/√Hz at slow
(309 kohm and 13.4 pF there, a pole at 38 kHz, from .noise on the pair). Mbypass
connects Cfilter to a copy of vr for 0.12 to 0.24 µs after en, timed by
Rdelay and Cdelay through a NOR gate, and Mstartoffset supplies the offset
current from the unfiltered vr while the bypass is closed. The copy of vr
is switched off a few gate delays after the bypass opens. The notes below
are the failures met on the way, each from a design deck of the vco and
outbuf in the run folder of the trial unless a vco bench run is named.

The vco bench on the second trial (run vco8, schematic) and the design decks
on the same schematic read:

==========================================  ===============  ===============  ===============
figure (second trial schematic)             tt               slow             fast
==========================================  ===============  ===============  ===============
fmin / fmax (MHz)                           380 / 1391       316 / 1155       466 / 1728
overlap, smallest span (%)                  84.0, 41.5       79.5, 34.2       88.0, 50.5
steps (%)                                   3.87 to 6.62     4.28 to 7.23     3.80 to 5.79
band 13 at vpre (MHz)                       1106             935              1341
band near 960 MHz                           11               14               7
Kvco at 0.5, 0.6, vpre, 1.2 V (MHz/V)       686, 675,        632, 604,        743, 752,
                                            595, 418         475, 281         725, 633
pushing (MHz/V, share of Kvco)              −67 (−0.11)      165 (0.35)       −363 (−0.50)
largest change at vpre, four ends (%)       6.5              7.8              10.9
rooms above / below vpre (%)                12.1 / 30.7      8.5 / 26.7       15.9 / 34.8
drift allowed at vpre (%)                   7.3              3.7              11.1
rooms and drift allowed at 0.86 V (%)       20.1 / 25.8,     14.9 / 22.4,     25.8 / 29.3,
                                            13.9             9.9              18.2
power at 960 MHz (mW)                       5.74             4.54             7.53
frequency 0.3 µs after en, from the         +0.042           +0.088           −0.022
operating point's (%)
filtered node 0.3 µs after en (mV)          +0.07            +0.18            −0.06
bypass injection (mV)                       +0.12            +0.11            +0.09
==========================================  ===============  ===============  ===============

The second trial's schematic is not the project's vco. Its devices outside
the bank are listed below as drawn (W/L in um, fingers in parentheses), and
the bank is the project's bank with every segment's capacitance scaled by
2.65 and no fixed MIM.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - device
     - type, size
     - role
   * - Mvgs
     - nfet_01v8 80/1 (8)
     - threshold reference over Rref
   * - Rref, Rrefcopy 1 to 3
     - res_high_po_0p35, 7.6 long
     - reference resistor and copies
   * - Mpv, Mpva
     - pfet_01v8_lvt 160/2 (16)
     - reference mirror
   * - Mfollow
     - nfet_03v3_nvt 20/0.9 (2)
     - native follower, makes vr
   * - Cref
     - cap_mim_m3_1 20 x 20
     - loop compensation on va
   * - Mpvcopy, Mfollowcopy
     - lvt 480/2 (48), nvt 60/0.9 (6)
     - vr copy at three times the branch, charges Cfilter
   * - Menref, Menrefcopy
     - nfet_01v8 20/0.15, 60/0.15
     - cut Rref and its copies off
   * - Mstartpull, Mstartsense, Mkick
     - pfet 0.42/4, nfet 4/0.5 and 2/0.5
     - start-up released by va
   * - Rfilter
     - res_high_po_0p35, 265 long
     - filter, about 280 kohm at tt
   * - Cfilter
     - cap_mim_m3_1 38.5 x 38.5, 4
     - filter, 12 pF
   * - Mbypass
     - nfet_01v8 2/0.15
     - bypass from the vr copy
   * - Rdelay, Cdelay
     - res_high_po_0p35 119 long, MIM 31 x 31
     - bypass timing from en
   * - NOR and two inverters
     - 1/0.15 and 0.42 to 0.5/0.15
     - bypass and copy-off edges
   * - Moffset, Mstartoffset
     - nfet_01v8 168/2 (12)
     - offset current, filtered and unfiltered while bypassed
   * - Mtune
     - nfet_03v3_nvt 18/0.9 (2)
     - V-to-I on vctrl
   * - Rtune
     - res_high_po_1p41, 10 long
     - V-to-I degeneration, 2.56 kohm
   * - Msum, Mcopy
     - pfet_01v8_lvt 40/0.6 (4)
     - sum and its copy
   * - Mnref
     - nfet_01v8 20/0.6 (2)
     - nfet starver mirror input
   * - Mstarvep1 to 3
     - pfet_01v8_lvt 240/0.6 (24)
     - pfet starvers, ratio 6
   * - Mstarven1 to 3
     - nfet_01v8 120/0.6 (12)
     - nfet starvers, ratio 6
   * - Mup1 to 3, Muplvt1 to 3
     - pfet_01v8 31/0.15 and pfet_01v8_lvt 31/0.35 (4)
     - pull-ups, half regular and half lvt
   * - Mdown1 to 3
     - nfet_01v8_lvt 110/0.15 (12)
     - pull-downs
   * - Mstop, Mstopring1
     - pfet 20/0.15, nfet 10/0.15
     - park out high and ring1 low
   * - Menp/Menn, Menintp/Menintn
     - 4/0.15 and 2/0.15, 8/0.15 and 4/0.15
     - en inverters

The band near 960 MHz is the bench's band960. Kvco, pushing (0.1 V on every
supply), the four ends (-40 and 125 C at 1.71 and 1.89 V, band held at vpre)
and the rooms come from design decks of that band. The rooms follow the
band plan (the allowed drift is the smaller of the room above less 3.8% and
the room below less the largest step and 4.3%, less 1%). The filtered node
is read against vr 0.3 µs after en rises from a run with en low at first,
and the injection is the step of Cfilter across the bypass's opening. The
rooms balance at 0.86 V on the slow curve, where the drift fits at every
corner, while at 0.967 V the slow corner misses by 4.1%.

Core runs read the ring before its filter settles
-------------------------------------------------

The drift bench on the second trial read margins of 110 mV at tt, -100 mV
at slow (clamped at its grid) and 152 mV at fast (run drift7), and with the
copy of vr switched off after the bypass 82 mV at tt and -81 mV at fast,
while at slow it stopped because band 13 fell from 1529 to 1515 MHz between
1.15 and 1.3 V at 125 C (run drift8). The core runs start from zero and
count the ring from its 12th to its 20th rise, about 20 to 50 ns in, while
the bypass is still closed and Mstartoffset still adds its current. Band 14
at 0.967 V at slow read 1571 MHz there against 996 MHz settled (a design
deck with the core run's start). These margins therefore do not judge this cell, which settles within
0.1% 0.3 µs after en.

The core runs now start from the operating point with the ring held low
(commit e8d5f2f). On the second trial rebuilt on the schematic (see below),
the drift bench at slow then read 313.7 mV for held_band_drift and 13 mV for
held_band_worst, its worst case the highest lock point in band 13 picked at
125 C and 1.71 V and held at -40 C and 1.71 V at 1.187 V (drift bench at slow,
the rebuilt trial with e8d5f2f).

False operating point of the trial's reference in the core runs
---------------------------------------------------------------

At tt and fast the same drift bench stopped. At fast, -40 C and 1.71 V band 5
at vpre read 630 MHz below band 4's 897 MHz, and at tt a point at 0.4 V ended
before its 20th rise. A plain ``op`` of the failing deck gives the right
state (vr and the filtered node at 0.681 V, the bypass gate at 0 V), but the
operating point that the transient found with an ``.ic`` holding the ring
low is another one, reached after dynamic gmin stepping failed and true gmin
stepping ended: the filtered node at 6 mV, vr at 0.38 V, the bypass gate at
0.67 V, and the inverter after en at 0.43 V with en at the supply, which is no
DC solution of the cell. The filtered node then charges through Rfilter over
microseconds. The core runs now start the ring by a 0.3 ns pull on its node
in place of the ``.ic``, which gave band 5 at 942 MHz above band 4 there, and
on the project's ring every held case of the drift bench at tt within 1 mV
of the ``.ic`` start. The trial still stopped the drift bench at fast, where
band 7 at -40 C and 1.71 V read 639 MHz at 0.4 V and 588 MHz at 0.826 V, the
second point again after failed dynamic gmin stepping; source stepping alone
failed too. The pull does not avoid the false states, since it acts only after the
operating point is found (drift bench at tt and fast, and the failing decks
alone, on the rebuilt trial with e8d5f2f and with the pull).

The cause lies in the core runs' options. Direct Newton iteration fails at
every operating point of the core runs, on the project's ring as well, so
each relies on dynamic gmin stepping. Where that fails, true gmin stepping
reports success, but with device bypass on (``bypass=1`` in the core runs'
frequency and stepped runs) it returns a state frozen at its first large gmin
step, which is the state with the inverter after en at mid-rail. With
``bypass=0`` and nothing else changed, dynamic gmin stepping found the right
state at all 12 points of the third trial where it had failed. With the
ring's loop broken none of 94 points failed, and with it intact 8 to 11 of
the same points did, whichever device of the reference, parks and bypass
logic was changed, so the ring's own DC point trips the stepping. An
operating point sweep of the third trial (16 bands at 9 control voltages)
found false states at up to 11 of 144 points at fast and -40 C and up to 6
at tt, and none were found at slow (the trial's operating point decks and
drift benches at tt, slow and fast). The core runs' options therefore change
to ``bypass=0`` with the compensated ring, whose adoption they guard, at
their cost in CPU time. Feeding Rdelay from en in place of enint, so that the
bypass logic's DC state follows en alone, cut the failures at those 12 points
to 2 but at 94 broader points only from 11 to 10, and is not kept. The model
bench's figures on the trial may therefore come from a false state as well:
at slow, with the loop not yet re-tuned, it read ring L(1 MHz) of
-84.2 dBc/Hz at 962.6 MHz, jitter_integer 14.50 ps, jitter_fractional
63.9 ps, phase_margin_boost 50.2 degrees and phase_margin_kvco_spread
44.8 degrees, with lock_time 7.43 us (model bench at slow on the rebuilt
trial with e8d5f2f).

Pfet mirror of the reference held at the rail cold
--------------------------------------------------

With the mirror on pfet_01v8 (80/0.5 um) the diode needed 1.18 V at 76 µA
at -40 C, so the follower sat in triode with pv at 0.62 V and vr at 0.60 V,
va went to the rail, and the reference current was set by the diode (op of
the cell at -40 C, tt). The mirror is now pfet_01v8_lvt, whose diode needs
0.64 V there.

Mirror copy lost to its own drain voltage
-----------------------------------------

With an nfet_01v8 follower va sat at 1.58 V at -40 C, so Mpva had 0.22 V
across it and carried 58 µA against 81 µA in Mpv. A native follower
(nfet_03v3_nvt, 20/0.9 um) brought va to 1.01 V, but with the mirror at
0.5 um Mpva still carried 91 µA against 68 µA in Mpv at 125 C, and the
offset current rose with heat. The mirror is now 160/2 um. Mpv and Mvgs then
agree within 1.5% from -40 to 125 C (83, 77 and 68 µA at tt), and the offset
current falls by 12%.

Tuning current flat with heat
-----------------------------

Rtune on res_high_po rises by 8% from -40 to 125 C, and the native's
falling threshold cancelled it, so the tuning current went from 211 to
207 µA and band 7 at vpre ran 7% faster at 125 C and 1.71 V than at -40 C
and 1.89 V (812.7 and 868.9 MHz, tt). Rtune is now res_generic_nd, which
rises by 26% over the same range. The tuning current then falls by 12% and
band 7 at vpre and 1.8 V moved by 1.5% from -40 to 125 C (817.8 and
830.0 MHz, tt).

Pull-ups and the pushing
------------------------

With Rtune on res_generic_nd, the 960 MHz band at vpre still changed by up
to 10.6% at tt, 19.3% at slow and 12.5% at fast between the four ends of
temperature and supply, because the pushing changed sign with temperature
(+8.9% for 0.18 V at -40 C and -4.7% at 125 C, tt). The regular pull-ups
set the positive part, since at -40 C their threshold leaves a weak drive
that grows with the supply. Wider pull-ups (100 um of pfet_01v8) moved both
ends negative and the worse diagonal of band 7 to -9.7%. Pull-ups of
pfet_01v8_lvt at 0.35 um pushed -3.1% and -7.4%, but the ring then ran 15%
slower hot (777.9 MHz at -40 C against 659.6 MHz at 125 C, both at 1.71 V).
Each pull-up is now half pfet_01v8 (31/0.15 um) and half pfet_01v8_lvt
(31/0.35 um), and with the smaller rise of the ring with heat Rtune is back
on res_high_po. The largest change of the 960 MHz band at vpre fell to 6.6%
at tt, 6.1% at slow and 10.9% at fast.
The slower pull-ups moved the whole range down by 12 to 17% (band 15 at
vpre read 957 MHz at slow, vco bench), so the fixed MIM loads are gone,
which brings band 13 at vpre at slow from 850 to 935 MHz. A starver ratio of
seven instead of six overshot to 1138 MHz and raised the pushing cold, so
the ratio stays at six.

Filter capacitor on vr made the reference oscillate
---------------------------------------------------

With the bypass from vr itself, the 12 pF of Cfilter on vr made the
reference loop oscillate (vr between 0.57 and 0.75 V and va between 0.57 and
1.78 V at tt), and 0.3 µs after en the ring was 0.41% off at tt and 9.2% off
at slow. A copy of the follower (Mfollowcopy over Mpvcopy and its own copies
of Rref) now makes vrcopy outside the loop, and the bypass charges Cfilter
from it.

Bypass opened before the filter had settled
-------------------------------------------

With the copy at the size of the reference branch and the NOR gate driving
Mbypass directly, Cfilter was still 1.4 mV short of vr when the bypass
opened at tt, because the slow edge raised the switch's resistance before
the charge was done. The copy is now three times the reference branch, two
inverters sharpen the edge, and Mbypass is 2 um wide. Cfilter is then within
0.13 mV of vr 0.3 µs after en at tt, slow and fast.

No start with vctrl at 0
------------------------

With only the filtered offset current, the ring waited for Cfilter to charge
and the vco bench saw no swing 30 ns after en at tt and slow (start_ok 0,
vco bench at tt and slow on the second trial's first build). Mstartoffset,
a twin of Moffset on vr, now adds the offset current through Mstartswitch
while the bypass is closed, and the ring swings fully by 30 ns.

Filter park moved by the bench kick
-----------------------------------

A park device on Cfilter, driven by the inverted en, took charge from
Cfilter during the bench's 0.2 ns drop of en, which Rfilter then returned
only over microseconds. Started from the operating point, the ring read
0.6% below its settled frequency at fast and 0.2% at tt. The park device
is gone, and Cfilter empties through Rfilter and Rref when off.

Native followers conducted with en low
--------------------------------------

With va parked at vss, the native followers still conducted at zero gate
voltage from the parked pv nodes into Rref and its copies, so the cell drew
22 µA at tt and 35 µA at slow with en low (vco bench at tt and slow).
Menref and Menrefcopy now cut the resistors, and the cell draws 1.4 µA at tt.

Bench kick too weak at fast, again
----------------------------------

Once Menref and Menrefcopy hung on en, its load (about 130 um of gates with
Mstop and Mentune) slowed the bench's 0.2 ns drop of en so much that bands
10, 12 and 14 at 0.5 V started only 16 ns later and read no frequency at
fast (vco bench at fast, and the same band run alone from that bench's deck).
en now drives one inverter, whose output drives a second one (enint) for the
enable switches and parks, and Mstopring1 pulls ring1 low while Mstop pulls
out high. Band 10 at 0.5 V then starts within 2 ns.

Compensated ring, third schematic trial
---------------------------------------

The third trial starts from the second one rebuilt on the schematic, whose
vco bench figures came within about 1% of the second trial's table at tt,
slow and fast (runs vco_tt_1, vco_slow_1 and vco_fast_1 of the trial's run
folder). It sums the starving current in a wide diode that drives the pfet
starvers through their own mirror, so the V-to-I keeps its headroom up to
1.3 V at slow, halves the offset and the mirror branches, shares the pull-up
between 12 um of pfet_01v8 and 50 um of pfet_01v8_lvt, and scales the ring,
its bank and its starving current to 0.9 with the starvers at 12.4 times their
mirror inputs. Its schematic is kept as ``xschem/trial/vco.sch``, which no
bench reads until it becomes the project's vco. Its devices outside the bank,
as drawn (W/L in um, fingers in parentheses):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - device
     - type, size
     - role
   * - Mvgs, Rref
     - nfet_01v8 80/1 (8), res_high_po_0p35 7.6 long
     - threshold reference, 76 uA at tt
   * - Mpv, Mpva, Mfollow, Cref
     - pfet_01v8_lvt 160/2 (16), nfet_03v3_nvt 20/0.9 (2), MIM 20 x 20
     - reference mirror, native follower, loop compensation
   * - Mpvcopy, Mfollowcopy, Rrefcopy 1 to 3
     - lvt 480/2 (48), nvt 60/0.9 (6), res_high_po_0p35 7.6 long
     - vr copy at three times the branch
   * - Rfilter, Cfilter, Mbypass
     - res_high_po_0p35 265 long, MIM 38.5 x 38.5 (4), nfet 2/0.15
     - filter, about 280 kohm and 12 pF, and its bypass
   * - Rdelay, Cdelay, NOR and four inverters
     - res_high_po_0p35 119 long, MIM 31 x 31, 0.42 to 1/0.15
     - bypass timing, then the copy turned off
   * - Moffset
     - nfet_01v8 37.8/2 (3)
     - offset current from the filtered vr
   * - Mstartoffset, Mstartswitch
     - nfet_01v8 113.4/2 (9), nfet 10/0.15
     - start current while the bypass is closed, three times Moffset
   * - Mtune, Rtune
     - nfet_03v3_nvt 8.1/0.9, res_high_po_1p41 15.5 long
     - V-to-I, about 4 kohm
   * - Msum, Mcopy
     - pfet_01v8_lvt 72/0.6 (8)
     - wide sum diode and its copy
   * - Mnref, Mncopy, Mpref
     - nfet_01v8 8.7/0.6, pfet_01v8_lvt 17.4/0.6 (2)
     - nfet starver input, and the pfet starvers' own mirror
   * - Mstarvep1 to 3, Mstarven1 to 3
     - pfet_01v8_lvt 216/0.6 (24), nfet_01v8 108/0.6 (12)
     - starvers, ratio 12.4
   * - Mup1 to 3, Muplvt1 to 3, Mdown1 to 3
     - pfet_01v8 10.8/0.15 (2), pfet_01v8_lvt 45/0.35 (6), nfet_01v8_lvt 99/0.15 (12)
     - pull-ups in two shares, pull-downs

The bank is the project's with every capacitance and switch width at 2.385
times (2.65 times 0.9), and no fixed MIM. The vco bench (runs vco_tt_5,
vco_slow_5 and vco_fast_5 of the trial's run folder, schematic) and the
trial's design decks read:

==========================================  ===============  ===============  ===============
figure (third trial schematic)              tt               slow             fast
==========================================  ===============  ===============  ===============
fmin / fmax (MHz)                           379 / 1546       320 / 1252       459 / 1940
overlap, smallest span (%)                  89.0, 54.0       86.5, 45.1       91.4, 64.2
steps (%)                                   3.81 to 5.79     4.09 to 6.10     3.65 to 5.06
band 13 at vpre (MHz)                       1204             994              1473
band near 960 MHz                           9                13               4
Kvco at 0.5, 0.6, vpre, 1.2 V (MHz/V)       893, 870,        827, 772,        915, 929,
                                            753, 672         619, 518         889, 832
pushing (MHz/V, share of Kvco)              −11 (−0.02)      198 (0.32)       −238 (−0.27)
drift at vpre, supply falling / rising (%)  −3.18 / −3.47    −5.18 / +2.50    +0.06 / −6.33
largest change at vpre, four ends (%)       5.99             7.49             6.76
rooms above / below vpre (%)                16.9 / 39.7      13.2 / 33.9      20.5 / 43.9
drift allowed at vpre (%)                   12.1             8.4              15.7
power at 960 MHz (mW)                       5.70             4.38             7.68
frequency 0.3 us after en, from settled     +0.023           +0.087           −0.026
(%, design deck)
bypass injection (mV, design deck)          −0.073           −0.061           −0.096
==========================================  ===============  ===============  ===============

The allowed drift now covers the largest change at every corner, by 0.9% at
slow. Band 13 at vpre reaches 976.7 MHz at ss, -40 C and 1.71 V (design
deck), above the band plan's 970 MHz. The filter's own noise is 3.17 nV/√Hz
at 1 MHz at slow (``.noise`` on Rfilter and Cfilter alone, pole at 38.4 kHz).
The steps still lie outside 5.3 to 5.9%, and Kvco at vpre is 2.3 times the
project ring's at tt, so the pump must scale to about 0.45 of its current.
The start at slow lies within 0.013% of its 0.1% limit. The largest change
over the four ends was taken from the bench's points file, since the bench
prints the two diagonals. On the rebuilt second trial the same measure gives
8.5% at slow against the 7.8% of its table above, which probably came from a
deck started differently.

The failures met on the way, from the vco bench or the trial's design decks:

- A sum diode four times as wide kept the V-to-I out of compression to
  1.2 V, but the largest change rose to 14.2%, set by the ring's switches at
  -40 C and 1.71 V at ss while the bias currents moved by 3.3% at most. The
  diode then got its own pfet starver mirror.
- Pfet starvers twice as wide ran the ring 16% faster and raised the largest
  change to 18%, since the starvers went partly into triode.
- All-lvt pull-ups slowed the ring by 10 to 12% at 125 C, as on the second
  trial. The shares of 12 um regular and 50 um lvt kept the cold end up.
- Pull-downs of 150 um cost 20% of frequency through their own capacitance.
- A shorter Rtune alone compressed the V-to-I harder and cut the room above
  to 8.3%. The larger tuning share came only with the halved offset and the
  wide diode.
- The extra mirror took the power at fast to 9.20 mW. Halving the mirror
  branches at the same densities gave 8.26 mW and the 0.9 scaling 7.48 mW.
- With the offset halved the ring did not start with vctrl at 0 at slow
  (start_ok 0), since the starver gates charged too slowly. Mstartoffset, on
  only while the bypass is closed, is now three times Moffset.

While the third trial was shaped only the vco bench and its design decks ran
on it. The loop on the rebuilt second trial, and the core runs since made on
the third, are described below.

Loop and core runs on the rebuilt second trial
----------------------------------------------

The rebuilt second trial holds 115 MOSFETs in the vco against 75 in the
project's, which takes the core to about 648 against the plan's 600. Its
search bench at slow had not finished after 30 minutes, against about five
for the project's ring (search bench at slow on the rebuilt trial with
e8d5f2f). With its pump at half its current (sources and sinks at half their
fingers) and the filter unchanged, the model bench at slow read both margins
above 61 degrees, phase_margin_kvco_spread 57.1 degrees, lock_time 7.83 us
(7.93 us with every band's Kvco at 0.7) and jitter_fractional 37.9 ps, but
jitter_integer 22.4 ps against 15, with the unity gain at 0.78 MHz and the
ring's L(1 MHz) still at -84.2 dBc/Hz, and two cases with Kvco at 0.7 whose
lock flag rose before 40 ppm (model bench at slow on the rebuilt trial with
the pump halved, e8d5f2f). The ring's noise, not the loop, sets the miss,
unless the false operating point above also reaches the model bench's noise
runs.

On the third trial the drift bench at slow read held_band_drift 199.2 mV and
held_band_worst 153 mV, its worst case the highest lock point in band 11
picked at -40 C and 1.89 V and held at 125 C and 1.71 V. At tt it stopped
because band 12 read 938.9 MHz below band 11's 1046.5 MHz at 125 C and
1.89 V, and at fast because band 4 at -40 C fell from 935.8 MHz at 0.918 V to
780 MHz at 0.922 V, both from false operating points as above. With the
project's pump and filter the model bench at slow read the ring's L(1 MHz)
at -79.9 dBc/Hz at 962.3 MHz, jitter_integer 20.2 ps, jitter_fractional
80.6 ps, phase_margin_boost 46.7 degrees and phase_margin_kvco_spread
42.3 degrees with the unity gain at 2.50 MHz, and lock_time 7.33 us (drift
and model benches on the third trial with d8880f5, schematic). The operating
point of that bench's ring noise decks is the right one (the filtered node
and vr at 0.601 V, the bypass gate and the inverter after en at 0 V), so the
figure stands. By device at 1 MHz the noise comes from the starver mirror's
input Mnref (67%), its feed Mncopy (15%), Mcopy (5%), Msum (5%) and Moffset
(3%), with every other device under 1%: the flicker of the small and short
mirror devices that the starver ratio of 12.4 multiplies, which no filter
follows. The reference and Rfilter give under 0.2%. The mirrors after the
filter must therefore be sized for noise, larger, longer or degenerated,
before the loop is re-tuned around the new Kvco (the model bench's noise runs
at slow on the third trial, ranked device by device at 1 MHz).

Starver mirror sized for noise on the third trial
-------------------------------------------------

Mnref and Mncopy at 19.3/1.8 um (three fingers) in place of 8.7/0.6 um, with
the same starver current at ss and 125 C, took the ring's L(1 MHz) at slow
from -79.9 to -83.5 dBc/Hz and jitter_integer from 20.2 to 14.2 ps with the
project's pump (model bench at slow, schematic). At 13.9/1.2 um the figures
were -82.3 dBc/Hz and 15.8 ps. ``xschem/trial/vco.sch`` now carries the
19.3/1.8 um pair. By device at 1 MHz Mnref then gives 42.5%, Mcopy 15.1%,
Msum 13.6%, Moffset 9.5% and Mncopy 7.8%. On the vco bench (schematic) the
largest change over the four ends fell to 2.6, 7.8 and 3.2% at tt, slow and
fast within the 13.8, 9.9 and 17.5% that the rooms allow, Kvco at vpre rose
to 840, 689 and 983 MHz/V, and the power at 960 MHz stayed at 7.66 mW at
fast. Kvco at vpre rose by 8 to 11%, and with the pump unchanged
phase_margin_boost read 45.8 degrees, phase_margin_kvco_spread 40.1 degrees
and jitter_fractional 88.3 ps at slow.

Failures met on the way:

- Degeneration of about 0.73 kohm in the mirror inputs and 58 ohm in each
  nfet starver's source gave -83.9 dBc/Hz, but the top bands ran faster
  (fmax 2014 MHz at tt), the largest change at slow rose to 14.6% against
  9.4% allowed, and the start reading reached 0.70% at slow. nbias rose from
  0.90 to 1.03 V, which probably drives the starvers harder while they are
  in triode at each edge. The resistors were removed.
- A long mirror input does not track a short starver over temperature. From
  -40 to 125 C the mirror ratio moved from 11.98 to 11.90 with the 8.7/0.6 um
  input, from 9.17 to 9.39 with 17.4/1.2 um and from 7.44 to 8.20 with
  34.8/2.4 um, so the length was raised in steps and the drift read on the
  bench at each.
- The rest is out of reach with these devices. Msum, Mcopy and Moffset give
  mostly channel thermal noise at 1 MHz, which alone is 10% of the trial's
  total, so with no noise from Mnref and Mncopy the ring would read about
  -89.7 dBc/Hz. Lowering their gm needs headroom on the sum node (Mtune has
  0.39 V across it against a saturation voltage of 0.45 V at slow and 1.3 V),
  and a lower mirror ratio needs more branch current, while the power at
  fast is already 7.66 of 8 mW. Reaching -91 dBc/Hz needs a larger current
  budget or a sum stage with more headroom.
- The kit's combined models have no wide res_high_po, and ``mult`` on the
  resistor subcircuit read the same resistance as one device, so parallel
  resistors were drawn as separate devices.

Start reading on the third trial
--------------------------------

The vco bench's start reading on the third trial is 0.156, 0.360 and 0.017%
at tt, slow and fast, against 0.1%, while the trial's design decks read
+0.023, +0.087 and -0.026%. The bench reads the settled frequency 10 ns after
a 0.2 ns drop of en from the operating point, and the start 0.3 µs after en
rises from low, while the design decks compared with a run from the operating
point alone, so the two set-ups differ. With the larger Mnref and Mncopy it read 0.230, 0.502 and 0.036% (vco
bench at tt, slow and fast on the third trial and on the noise step,
schematic). Which of the two readings is off has not been traced.

The trial uses nfet_03v3_nvt for Mfollow, Mfollowcopy and Mtune. The plan
allows kit devices in every cell and limits only the lvt devices to the vco
and the divider, so the native devices stand.
