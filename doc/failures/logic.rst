Logic failures
==============

Loss-of-lock bit one cycle late
-------------------------------

The sticky loss-of-lock bit was set one cycle after LOCK fell back to BOOST,
because the sequencer registered its loss pulse before the register block
took it. The loss pulse is now combinational from the sequencer's next-state
logic, so the bit and the state change share an edge. Shown by tb_logic, case
"4 outside cycles in LOCK give loss of lock".

Package name unresolved in a port connection
--------------------------------------------

In the search and loop wrappers, ``ADDR_STATUS`` in an instance port
connection was not found through the module header's package import. Icarus
declared an implicit 1-bit wire instead, so the address was 0 (TARGET).
The wrappers now write ``kedss_pkg::ADDR_STATUS``. Shown by the iverilog
``-Wall`` warning when the wrappers were first built.

Time reversal in the cosimulation
---------------------------------

The first cold-start check stopped with "time reversal in Icarus Shim VPI"
and "XSPICE time is behind vtime" near 0.5 ns. The wrapper pulsed reset with
``#0.5`` delays, Icarus ran ahead to its own event, and ngspice then rejected
a time step before it. The outputs were also unknown until that reset, and
the dac bridge drove them at {vdd}/2, so bias enable crossed the threshold at
0.17 ns. Every wrapper now resets and sets its start state at t = 0 in zero
time and has no delays. Shown by the cosim check run, tt.

Bracketed node names in XSPICE vectors
--------------------------------------

A subcircuit with ports named ``band[3]`` and a subcircuit fed from nets of
that name both failed with "Arrays of arrays not allowed", because the name
lands inside an XSPICE vector after expansion. The cosimulation subcircuit
uses ``band_3`` and ``p_3`` style names in the same port order, and the
nets joined to it must be named the same way. Shown by a scratch probe deck
at tt.
