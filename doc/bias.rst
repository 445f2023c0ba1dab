Bias
====

The bias cell makes the 10 uA references for the pump and the converter and
the preset voltage vpre for the filter. The current is the gate-source voltage
of an nfet across a res_high_po resistor, so it scales as 1/R of that resistor
and the pump's Icp R tracks the filter's resistor. The voltage is that of M1
at a current density chosen where its temperature and process shifts nearly
cancel (W/L of 1 at 10 uA, about 0.81 V at tt).

The cell is ``xschem/bias.sch``. It contains 15 MOSFETs, two res_high_po
resistors for the reference and vpre, one for the start current, and a MIM
capacitor for the loop.

Ports
-----

=========== ========= ========================================================
port        direction function
=========== ========= ========================================================
en          in        high runs the cell, low turns every branch off
ibias_pump  inout     10 uA pulled out of the pump's pfet diode
ibias_tvc   inout     10 uA pulled out of the converter's pfet diode
vpre        out       preset voltage for the filter, 0.967 V at tt
vdd         inout     1.8 V supply
vss         inout     ground
=========== ========= ========================================================

Reference
---------

A resistor from en feeds about 20 uA into node ``bias_b``, which carries M1's
drain and an nfet diode. M1's gate sits on top of the reference resistor
(81 kohm), and a pfet mirror copies the diode's current into it. The loop
settles where M1 takes half of the start current and the diode the other half,
with the reference resistor at M1's gate-source voltage. The loop gain is M1's
gm times that resistor, about 6, and a 0.29 pF MIM capacitor on it makes that
node the dominant pole. Because the diode always receives current from en, the
loop has no zero-current state, and the start current serves as the start-up.
The nfet outputs and the vpre sink mirror the diode.

The pfets here have a threshold near 1.0 V at lengths above 0.35 um, so the
textbook threshold-referenced loop, with a pfet diode stacked on the follower,
does not fit under 1.71 V. In this loop every pfet has about 1 V across it.

The start current depends on the supply, but it reaches the reference only
through the square root in M1's gate-source voltage. Across corners, I R is
4.5% low at slow and 3.5% high at fast.

vpre
----

A third pfet copy of the reference flows through a replica nfet diode into the
vpre resistor (103 kohm), which therefore sits at 103/81 of M1's gate-source
voltage. The replica and the output follower have equal current density (10 uA
and 80 uA) and their bodies tied to their sources, so vpre equals the voltage
on that resistor less a small mismatch. Both devices must be drawn in their
own p-well over deep n-well. Without that, the body effect would lift the
follower's gate above the pfet copy's headroom at tt.

The follower sources strongly when vpre is below its target. Above it, an
80 uA sink (8 times the reference) pulls the load down at 2.5 V/us into 32 pF.
A small nfet holds vpre at ground while en is low, because junction leakage at
125 C otherwise charges the filter to about 1.5 V while the cell is off.

Power at tt is 0.27 mW, of which 36 uW is the two output currents in the
consumers' diodes.

Results
-------

Testbench ``benches/bias.sp`` raises en at 10 ns through a kit buffer with
vpre driving 32 pF through 300 ohm and each output pulling from a pfet diode.
At 600 ns a charge pulse lifts the load to the top of the control range, as a
retarget would leave it. ``settle_us`` is the time from en until vpre and both
currents stay within 1% of their final values, ``charge_5mv_us`` the time from
en until vpre stays within 5 mV, and ``pull_down_5mv_us`` the time from the
pulse until vpre is back within 5 mV. All figures are from the schematic.

======================= ========= ========= =========
figure                  tt        slow      fast
======================= ========= ========= =========
settle_us               0.080     0.093     0.063
vpre_v                  0.965     0.922     1.004
i_pump_ua               9.95      8.13      12.01
i_tvc_ua                9.95      8.13      12.01
power_mw                0.267     0.207     0.338
charge_5mv_us           0.085     0.101     0.065
kicked_v                1.19      1.15      1.23
pull_down_5mv_us        0.112     0.153     0.087
======================= ========= ========= =========

Runs: bias bench at tt, slow and fast.

vpre moves with M1's gate-source voltage, so it is 43 mV low at slow and 39 mV
high at fast.
