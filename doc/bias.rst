Bias
====

The bias cell makes the 10 uA references for the pump and the converter and
the preset voltage vpre for the filter. The current is the gate-source voltage
of an nfet across a res_high_po resistor, so it scales as 1/R of that resistor
and the pump's Icp R tracks the filter's resistor. vpre is a fixed multiple of
the same gate-source voltage, taken at a current density where its temperature
and process shifts nearly cancel (W/L of 1 at 10 uA, about 0.79 V at tt). A
push-pull buffer drives vpre, so that it can both charge and discharge the
filter's capacitors through the preset switches.

The cell is ``xschem/bias.sch``. It contains 17 MOSFETs, three res_high_po
resistors (start current, reference and vpre) and a MIM capacitor for the
loop.

Ports
-----

=========== ========= ========================================================
port        direction function
=========== ========= ========================================================
en          in        high runs the cell, low turns every branch off
ibias_pump  inout     10 uA pulled out of the pump's pfet diode
ibias_tvc   inout     10 uA pulled out of the converter's pfet diode
vpre        out       preset voltage for the filter, 0.964 V at tt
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
The nfet outputs mirror the diode.

The pfets here have a threshold near 1.0 V at lengths above 0.35 um, so the
textbook threshold-referenced loop, with a pfet diode stacked on the follower,
does not fit under 1.71 V. In this loop every pfet has about 1 V across it.

The start current depends on the supply and on en's high level, but it reaches
the reference only through the square root in M1's gate-source voltage. en
comes from a kit buffer (``sky130_fd_sc_hd__buf_1`` in the core), whose output
sits about 0.1 V below the supply with the 20 uA load.

M6 pulls the pfet gates to the supply while en is low. It is 0.5 um long,
because at 0.15 um the cell's operating point did not converge without gmin
stepping (see the failure notes).

vpre buffer
-----------

The pfet copy M9 carries four times the reference (40 uA) through the nfet
diode M10 into the vpre resistor R3 (25.75 um, a quarter of the length that
10 uA would need). At tt R3 sits at 0.973 V, 1.23 times M1's gate-source
voltage. M10's gate, ``vpre_gate``, drives two followers, both at M10's
current density of 1 uA/um and each with its body tied to its source:

- M11 (80 um, 80 uA at rest) sources current into vpre.
- M16 (10 um) is a flipped follower. M17 feeds its drain node ``fvf`` with
  10 uA, and ``fvf`` drives the gate of the sink M12. When vpre rises above
  its set point, M16 turns off, ``fvf`` rises towards the supply and M12 sinks
  several hundred uA. When vpre falls, M16 pulls ``fvf`` down, M12 turns off
  and M11 sources.

At rest M16 carries exactly M17's 10 uA at M10's density, so vpre follows the
voltage on R3, 8 to 10 mV below it because M16 has less drain voltage than the
diode M10. M12 carries the 90 uA of both followers. M10, M11 and M16
must be drawn in their own p-well over deep n-well.

M12's gate-source voltage at 90 uA is the resting level of ``fvf``, which must
stay above vpre by more than M16's saturation voltage (60 to 90 mV) at every
corner and still leave room to rise. At L 1 um and W 3 um it is 1.12 to
1.13 V at tt, slow and fast, and the margin ``fvf`` less vpre is given in the
results as ``follower_margin_mv``. A wider M12 put M16 in triode and moved
vpre down by 8 to 37 mV, and a narrower one sank too little at slow (see the
failure notes).

M9 runs at 40 uA to hold ``vpre_gate`` still. When the preset switches close
on a filter at 1.2 V, vpre jumps by about 0.25 V in a few ns, and the
followers' gate capacitance (about 0.25 pF, mostly M11's) moves
``vpre_gate`` with it. At 10 uA into 103 kohm that node recovered so slowly
that vpre rang for more than 100 ns at slow.

A small nfet holds vpre at ground while en is low, because junction leakage at
125 C otherwise charges the filter to about 1.5 V while the cell is off. With
en low, M16 also discharges ``fvf`` to vpre, so M12 starts from off.

Compared with the class-A follower it replaces, vpre in the core is 12 mV
higher at tt, slow and fast (0.952, 0.908 and 0.991 V before, from operating
points of the cell with en from a kit buffer), because the old follower sat
below its replica. The output currents did not change.

Results
-------

Testbench ``benches/bias.sp`` raises en at 10 ns through a kit buffer with the
filter's preset already closed and its capacitors at 0 V, as in BIAS after a
cold start. Each output pulls from a pfet diode like the consumers' inputs.
``settle_us`` is the time from en until vpre and both currents stay within 1%
of their final values, and ``vpre_5mv_us`` the time until vpre stays within
5 mV. ``power_mw`` counts the cell's supply current and the two output
currents. All figures are from the schematic, bench ``bias`` on commit
658fe1f.

======================= ========= ========= =========
figure                  tt        slow      fast
======================= ========= ========= =========
settle_us               0.103     0.131     0.079
vpre_5mv_us             0.106     0.135     0.095
vpre_v                  0.964     0.920     1.003
i_pump_ua               9.75      7.94      11.79
i_tvc_ua                9.75      7.94      11.79
power_mw                0.313     0.238     0.409
follower_margin_mv      158       209       117
======================= ========= ========= =========

The same bench was also run once at the specification's crossings, ss at
1.71 V and -40 C, and ff at 1.71 V and 125 C (``--at`` with the slow and fast
corners, same commit). It settled in 0.107 and 0.098 us with vpre at 0.890 and
0.924 V and margins of 195 and 228 mV.

The preset of the filter through this buffer is in the filter's document. The
loop model takes the bias settling time and the preset time from its own run,
made by ``kedss/preset.py`` (``deck_lines`` and ``read``). Its deck, run on
commit 658fe1f outside signoff with each corner's models, gave 103, 131 and
79 ns for the bias with the same 1% rule, and 60, 69 and 48 ns for the slower
preset of the two starts, at tt, slow and fast, in about 4.5 CPU seconds
each.

Operating point
---------------

With M6 at 0.5 um the operating point of the enabled cell converges by plain
Newton iteration, with gmin and source stepping turned off, at tt, slow and
fast, and a DC sweep of the ``ibias_pump`` node from 0.5 to 1.2 V needs no
gmin stepping at any point (15 of 15 points did at tt and fast before). Sweeps
of the supply from 1.71 to 1.89 V still need it at 7 of 19 points at tt, and
sweeps of temperature from -40 to 125 C at 3 to 5 of 34 points. These checks
are operating point and DC runs of the cell alone, loaded by pfet diodes,
made outside the benches.

Crossings
---------

Run: ``make crossings`` on commit 4c9f94e, the block's shortest bench at four corners beyond sign-off's three, once, outside CI, schematic with the kit cells from their extracted layout, no mismatch. The corners are ss at 1.71 V and -40 C with R and C high (slow cold), ff at 1.71 V and 125 C with R and C low (fast hot), ss at 1.71 V and 125 C with R and C low, and ff at 1.89 V and -40 C with R and C high (these two with the passives opposite the transistors).

==================  ========  ========  ================  =================
figure              ss -40 C  ff 125 C  ss 125 C, RC low  ff -40 C, RC high
==================  ========  ========  ================  =================
vpre (V)            0.890     0.924     0.911             0.989
settle_us           0.107     0.104     0.091             0.117
follower_margin_mv  195       228       316               72
==================  ========  ========  ================  =================

The cell settles within 0.12 us at every crossing. The follower's margin is smallest at ff, -40 C and 1.89 V with R and C high (72 mV).
