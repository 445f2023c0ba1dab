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
