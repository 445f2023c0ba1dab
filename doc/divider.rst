Divider
=======

The divider is a chain of four true single-phase clock (TSPC) 2/3 cells in
the modulus-chain arrangement of Vaucher, so N = 16 + 8 p[3] + 4 p[2] +
2 p[1] + p[0], from 16 to 31. Each cell divides its clock by 2, or by 3 once
per output cycle when its p bit is set. The output is the state of the last
cell through two inverters.

The cell is ``xschem/divider.sch`` with one child cell, ``divider_cell``, used
four times. It contains 104 MOSFETs (25 in each cell and 4 in the output
buffer), nfet_01v8 and pfet_01v8 only, all at L = 0.15 um.

Ports
-----

========= ========= =======================================================
port      direction function
========= ========= =======================================================
clk       in        clk_div from the oscillator's output buffer
p[3:0]    in        ratio code from the modulator through kit buffers
out       out       divided clock, the rising edge is the timing edge
vdd       inout     1.8 V supply
vss       inout     ground
========= ========= =======================================================

The clk pin loads its driver with about 8.6 fF (charge per rising edge over
vdd, tt).

Cell
----

Each cell holds two flops on its clock ``c``:

- flop a holds ``qa``, the cell output and the next cell's clock, and takes
  ``qa <= not (qa or (mo and p))``;
- flop b holds ``mo``, the modulus output to the previous cell, and takes
  ``mo <= mi and qa``, where ``mi`` is the next cell's ``mo``.

Each flop is a nine-transistor TSPC flop whose first stage is the logic gate,
so the flop output takes the value of that gate at the rising clock edge.
Flop b produces ``mob``, and a static inverter restores ``mo``. The two flops
share the clocked foot of their second stages. In the first stages the
clocked pfet sits next to the output node, because with the clocked pfet at
the supply end the stack's inner nodes shared charge with the output during
the evaluate phase and corrupted it.

``qa`` is high for exactly one clock cycle in every output cycle of the cell.
While ``mi`` is high, the edge that ends that cycle sets ``mo`` for one clock
cycle, and at the next edge a set p bit holds ``qa`` low for one more cycle.
The last cell has ``mi`` tied high, so it reads p[3] in every one of its
cycles and its output period is the whole divider period.

Neither flop output ever stays high for two edges in a row, so the classic
TSPC output dip (a high output pulled down while the second stage is still
discharging) never appears on ``qa``. It does appear on ``mob`` and is small
because the third stage of flop b is kept narrow.

Output and timing of p
----------------------

The rising edge of ``out`` is the rising edge of the last cell's ``qa``, made
by the ripple clk, c1, c2, c3 through one flop of each cell and two inverters.
The cells read their p bits near the end of the output cycle. Cell 0 reads
p[0] 16 input cycles after the clk edge that made the out edge, and each
higher cell reads later by the cycles that the cells below it added. The last
read comes no later than the clk edge that makes the next out edge. A p
written shortly after out edge k therefore sets the period from edge k to
edge k + 1, with no extra cycle of latency, and it has about 15 input cycles
to settle (out itself lags its clk edge by 0.5 to 0.8 ns). At the slow
corner and 1.3 GHz that lag is within 5 ps of one input period, so a count
of clk edges between out edges is ambiguous there, and the ratio must be
read from the output period.

The mod outputs of the first cells, which are the usual taps of this chain,
would put the out edge 2 to 9 input cycles before the reads, against the 10
that the modulator needs. The last cell's output leads every read by about 15
cycles, and it is high for one c3 cycle, at least 8 input cycles (6.1 ns
at 1.3 GHz, 8.3 ns at 960 MHz).

Sizing
------

At 1.3 GHz an input period is 769 ps. The longest path ends in cell 0: the
c1 edge (flop a of cell 0), flop b of cell 1 and its inverter, and the first
stage of flop b in cell 0, which must settle before the next clk edge. With
devices of about 1 um into 3 to 5 fF each stage takes about 40 ps at tt, so
the path is about 0.3 ns at tt and under 0.5 ns at slow.

The first stage of flop a charges its output through three 1.5 um pfets in
series, which act as one 0.5 um pfet of about 10 kohm. Into about 4 fF that is
about 90 ps, inside the 385 ps half period in which the stage is open.

The output inverter (4 um pfet, 2 um nfet) drives about 25 fF: the pfd flop's
clock pin, the tvc input (5 fF), the kit buffer to the logic and the 15 fF
wire estimate of the core. The pfet's effective 1.2 kohm gives about 70 ps
for 2.2 RC, and 93 ps from 10% to 90% was measured at tt.

The chain switches about 40 fF for each input cycle, so it draws 0.12 mW at
960 MHz against the 2.5 mW budget. Low-threshold nfets were not needed: with
nfet_01v8 and p changing every cycle the chain counts right up to 2.28 GHz at
the slow corner, 2.08 times the ring's top there.

Testbench
---------

The divider testbench (``benches/divider_check.py``, on the circuit in
``benches/divider.sp``) drives clk from a 100 ohm pulse source through a kit
clkbuf_4 with 8 fF of wire, and loads out with a dfrtp_1 clock pin, 5 fF for
the tvc, a kit buf_1 to the logic and 15 fF of wire. A model of the modulator
(an XSPICE state machine) steps on each rising edge of the buffered out and
drives p through dac bridges with 0.3 ns edges, 100 ohm and kit buf_1
buffers, so p changes about 1 ns after the out edge. The source's edges are
0.3 ns, or 0.4 of the period above 1.33 GHz. Every divider run takes 50 time
steps a clock cycle and starts from ``uic``.

The testbench makes four kinds of run at each corner:

- the count run at 1.3 GHz holds p = 0 for three cycles, holds every p from
  0 to 15 for two cycles, and then changes p every cycle through 0, 15, 7, 8,
  3, 12, 1, 14, 5, 10, 2, 13, 4, 11, 6, 9;
- the power run at 960 MHz holds p = 8;
- the search runs change p every cycle through 0, 15, 7, 8, 3, 12, 1, 14 and
  0 after the same start. Four halvings of the frequency ratio between
  1.3 GHz and 4 GHz place them (0.65 to 1.3 GHz, after a run at 0.65 GHz,
  when the count run miscounts), and a run in which every period counts right
  raises the lower end;
- the ring run is the vco testbench's circuit (vco, outbuf and their loads)
  in band 15 at vctrl = 1.2 V. A first transient gives an estimate, and the
  second runs at the vco testbench's time step for band 15 and is read over
  eight cycles after 10 ns, as there.

The first two output periods of each divider run are start-up and are not
checked. Each later period is taken in clock cycles as its length over the
mean clock period, rounded, and compared with 16 + p, where p is read 10
input cycles after the period's opening edge. A period more than a quarter
cycle off the clock grid counts as wrong. A search run whose p cannot be read
at an output edge has lost the count and fails.

=================== =========================================================
figure              meaning
=================== =========================================================
count_errors        periods whose count differs from 16 + p, count and power
                    runs
periods             output periods checked in those runs
p_values            distinct p values checked at 1.3 GHz
ratio_min, _max     least and greatest count
delay_ns            clk rising (divider pin) to out rising, mean
delay_spread_ps     spread of that delay over every p and change of p
high_ns             shortest high time of out at 1.3 GHz
rise_ps             slowest 10% to 90% rise of out
sample_min_cycles   input cycles from an out edge to the earliest p read
sample_max_cycles   the same for the latest p read
hold_ns             least time from a p read to the next change of p
p_delay_ns          out edge to change of p in the testbench, mean
power_mw            divider supply at 960 MHz with p = 8
fmax_count_mhz      highest search frequency at which every period counted
                    right (1.3 GHz if none above it did)
fail_count_mhz      lowest search frequency that miscounted (4000 if none did)
ring_top_mhz        ring frequency in band 15 at vctrl = 1.2 V
headroom_pct        100 (fmax_count_mhz / ring_top_mhz - 1)
cpu_s               CPU time of all the testbench's ngspice runs
=================== =========================================================

The clock buffer's supply is separate, so power_mw leaves out the charge of
the clk pin. The sign-off rows are ``divider_count`` (count_errors at most 0)
and ``divider_headroom`` (headroom_pct at least 10%).

Results
-------

Divider testbench, schematic with the kit cells from their extracted layout,
run alone with ``signoff sim`` at each corner on commit 84d6dc5.

=================== ========= ========= =========
figure              tt        slow      fast
=================== ========= ========= =========
count_errors        0         0         0
periods             56        56        56
p_values            16        16        16
ratio_min, _max     16, 31    16, 31    16, 31
delay_ns            0.607     0.765     0.498
delay_spread_ps     6.7       8.7       5.4
high_ns             6.11      6.10      6.11
rise_ps             97        115       82
sample_min_cycles   15.18     14.98     15.33
sample_max_cycles   22.68     22.60     22.74
hold_ns             1.21      1.33      1.12
p_delay_ns          1.00      1.06      0.95
power_mw            0.125     0.119     0.133
fmax_count_mhz      2624      2280      3020
fail_count_mhz      2815      2446      3240
ring_top_mhz        1419.1    1097.7    1765.5
headroom_pct        84.9      107.7     71.1
cpu_s               164       158       159
=================== ========= ========= =========

The ring's top equals fmax_mhz in the results of the vco document at all
three corners. At the crossing corner ss, 1.71 V, 125 C with R and C low, the
same testbench on the same commit (run alone with the crossing corners'
configuration) reads every divider figure as at slow, because the divider
holds no resistor or capacitor of the kit, and a ring top of 1299.6 MHz, so
count_errors is 0 and headroom_pct is 75.5.

At the slow corner the chain counts right for p = 0, 5, 10 and 15 up to
2.4 GHz and first miscounts at 2.5 GHz (p = 5 gives 22). This was a
constant-p transient outside the testbench, with the same clock buffer.

Limits
------

The clocked nodes have no DC path while clk is low, so the DC operating
point of a deck that contains the divider does not converge at the fast
corner and the transient never starts. Such decks start the transient with
``uic`` or set the divider's nets with ``.ic``.

The dynamic nodes leak at 125 C. At the slow corner the chain counts right
down to 100 MHz, and at 50 MHz it miscounts with p = 0. This lies far below
every band of the oscillator at the preset, but a divided clock taken while
the oscillator is starting can be wrong.
