Power run failures
==================

No fractional ratio in the window
---------------------------------

The first fractional run used N = 23.99. From cleared accumulators the MASH then gives 23 and 25 once and holds 24 for the next ten periods, so every divided period of the eight-period window counted 24 cycles, and the bench stopped because the modulator did not show. The target is now N = 23.9375, whose ratio moves between 23 and 25 every few periods, and the window counted 24, 23 and 25. Run: loop_fractional, tt, schematic.

Pump and tvc still starting in the window
-----------------------------------------

In the run on bec40e4 the pump's supply rose from 0.076 to 0.124 mW and the tvc's from 0.125 to 0.138 mW over the eight periods of the window, which makes most of the 0.63% between its halves (on 9f7c9e4, 0.081 to 0.123 mW and 0.129 to 0.140 mW, with 0.33% between the halves). The pump is off until the release edge, so its mirrors start from zero there. The bias cell is knocked off at the start because the bridges give 0 V at the operating point and the kit buffer pulls ``ben`` to 0.05 V before the logic's first output arrives, and the bias current is back only 50 to 85 ns later. The figure is left as measured, with the settled pump and tvc estimated at 0.02 to 0.03 mW more. Open: a start that keeps the bias cell on needs the logic levels at the buffers' inputs from the operating point, in the loop bench's deck and its wrappers. Run: loop_fractional, tt, schematic, and a 30 ns run of its deck with ``ben`` traced.

Target write lost in the gate-level run
---------------------------------------

The logic's first activity run wrote the target one reference edge after releasing the reset, while the synchronised resets were still asserted, so the write was lost and the modulator ran at the reset target of 24.0. Its 0.489 mW was the logic's power in integer mode. The run now writes after four reference edges, reads the target back through ``rdata`` and fails unless ``p`` takes more than one value in LOCK. At N = 23.99 the figure is 0.578 mW. Run: loop_fractional's logic part, tt.
