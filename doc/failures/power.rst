Power run failures
==================

No fractional ratio in the window
---------------------------------

The first fractional run used N = 23.99. From cleared accumulators the MASH then gives 23 and 25 once and holds 24 for the next ten periods, so every divided period of the eight-period window counted 24 cycles, and the bench stopped because the modulator did not show. The target is now N = 23.9375, whose ratio moves between 23 and 25 every few periods, and the window counted 24, 23 and 25. Run: loop_fractional, tt, schematic.

Pump and tvc still starting in the window
-----------------------------------------

In the run on bec40e4 the pump's supply rose from 0.076 to 0.124 mW and the tvc's from 0.125 to 0.138 mW over the eight periods of the window, which makes most of the 0.63% between its halves. The pump is off until the release edge, so its mirrors start from zero there. The bias cell is knocked off at the start because the bridges give 0 V at the operating point and the kit buffer pulls ``ben`` to 0.05 V before the logic's first output arrives, and the bias current is back only about 85 ns later. The figure is left as measured, with the settled pump and tvc estimated at about 0.03 mW more. Open: a start that keeps the bias cell on needs the logic levels at the buffers' inputs from the operating point, in the loop bench's deck and its wrappers. Run: loop_fractional, tt, schematic, and a 30 ns run of its deck with ``ben`` traced.
