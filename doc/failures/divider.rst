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
