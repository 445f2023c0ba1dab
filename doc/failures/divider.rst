Divider failures
================

Charge sharing in the first stage
---------------------------------

The first cut placed the clocked pfet of each first stage at the supply end
of its stack. When ``qa`` fell during the evaluate phase, the pfet it drives
joined the charged inner node to the output node, which rose to about 0.6 V,
half discharged the second stage and pulled ``qa`` back up. Cell 0 never
divided by 3 and the output periods alternated between 8 and 16 input cycles.
The clocked pfet now sits next to the output node, which isolates it from the
stack for the whole evaluate phase. Run: the first transient of the chain at
tt, 1.3 GHz, p = 5, schematic.

Leakage of low-threshold nfets
------------------------------

With nfet_01v8_lvt in every cell the chain counted right at 1.3 GHz but
miscounted with p = 0 at 300 MHz and 100 MHz at the slow corner. At 125 C the
off current of the evaluating nfets discharged the precharged second-stage
nodes within a clock phase. Every nfet is now nfet_01v8. The chain then
counts right from 100 MHz to 2.4 GHz at the slow corner. Runs: constant-p
transients at slow, 100 MHz to 3 GHz, schematic.

No DC operating point at the fast corner
----------------------------------------

A transient that began with the DC operating point never started at the fast
corner: gmin and source stepping both failed, and the transient operating
point ran on without end. The clocked nodes of a TSPC flop float in one clock
phase, and at -40 C their leakage is too small to set them. The testbench
starts both runs with ``uic``. Run: constant-p transient at fast, 1.3 GHz,
schematic.

Slow output edge
----------------

The first output buffer (1/0.5 um, then 2/1 um) rose in 167 ps at tt and
149 ps at fast into the 25 fF of the core's loads. The first inverter
grew to 1.5/0.75 um and the second to 4/2 um, and the rise is now 93 ps at
tt. Runs: constant-p transients at tt and fast, 1.3 GHz, schematic.

Miscount of the count check at slow
-----------------------------------

At the slow corner the divider testbench read 9 of 61 periods at 1.3 GHz one
cycle off, in pairs where p changed, one period long and the next short by the
same cycle. The chain itself counted right. Each out edge, walked back through
the ripple c3, c2, c1 to the clk edge that made it, gave 16 + p for every
period, and every cell read the right p bit between 15 and 22.6 input cycles
after the out edge (14.98 to 22.6), 1.33 ns or more before p next changed. The cause was the
check. At slow out lags its clk edge by 763 to 771 ps, depending on p, against
a 769 ps period, so each out edge lands within 5 ps of the next clk edge, and
counting clk edges between out edges moved one edge into the neighbouring
period wherever the lag crossed the period. The check now takes each output
period over the mean clock period, rounded to whole cycles, and reads every
period right at slow. The schematic is unchanged. Runs: divider testbench at
slow on commit 805549c (edge count, 9 errors) and on commit 84d6dc5 (period
count, 0 errors), schematic.
