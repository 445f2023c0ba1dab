Jitter estimate
===============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the loop's random
jitter cannot be simulated. It is estimated instead: the ring's sensitivity to charge is taken from a
transient, the device noise of every block from ``.noise`` at its bias points in lock, and the two are
combined through the loop model's responses (``kedss/model.py``). Every figure in this document is such an
estimate, made on the schematic netlists with the core's estimated wire loads. None is the jitter of a
simulated waveform.

``kedss/noise.py`` holds the estimate. ``estimate(bench, parameters, band, vctrl)`` takes a ``CoreBench``
at the corner, the model's parameters measured there, and the band and control voltage of the lock point at
960 MHz. It returns the figures below and the densities for the plot, and raises on any failed simulation,
missing file or unread value.

Output timing
-------------

Every source is expressed as a one-sided density of timing error (s²/Hz). The ring's own noise and the
noise on ``vctrl`` reach the output through the loop's high-pass, and the noise that moves an edge at the
pfd's inputs (pump pulses, reference buffer, divider) through its low-pass:

.. math::

   S_{out}(f) = \left|\frac{1}{1 + G}\right|^2 \left(S_{ring} + S_{vctrl}\right)
              + \left|\frac{G}{1 + G}\right|^2 \left(S_{pump} + S_{ref} + S_{div}\right)

G is the sampled open-loop gain from ``model.responses``, at z = exp(j2πf T_ref) with the lock point's Kvco
and N = 24. The integrated jitter is

.. math::

   \sigma_{int}^2 = \int_{10\,kHz}^{20\,MHz} S_{out}(f)\, df, \qquad
   \sigma_{frac}^2 = \sigma_{int}^2 + \sigma_{MASH}^2

with σ_MASH the modulator's quantization through the same loop (``model.mash_jitter``). Phase noise at the
960 MHz output is L(f) = 10 log[(2π f_0)² S(f) / 2].

Ring
----

Impulse sensitivity. One transient holds two copies of the ring with its output buffer, the band and ratio
set through kit buffers, at the given band and vctrl, with trap and 200 steps a cycle. Current pulses put
charge into the first copy's ring nodes, one kick a cycle, and the second copy runs unkicked. The lead that
the kicked copy gains across each kick, read on every crossing of every ring node from 0.75 of a cycle after
the kick, gives the sensitivity of the kicked node at the kick's phase:

.. math::

   h_k(\phi) = \frac{\Delta t_{lead}}{\Delta q}

Each node is kicked at 12 phases and a Fourier series of four harmonics is fitted to each node's samples.
A third copy of the ring takes every kick at the same instant with twice the charge. The difference of its
steps per unit charge from the first copy's, kick by kick, is printed as ``isf_linearity_pct`` (rms, as a
share of the sensitivity's rms) and stops the estimate above 10%. The kicks are 1 fC and 2 fC, 36 of each.
The kicks start 16 cycles after the ring's cold start, and they are laid out again on the kicked ring's
own period wherever it differs by more than 0.2% from the period with the divider, because kicks laid out on
another period slide along the cycle. Each node's kicks must leave no gap over a quarter of its cycle, or the
estimate stops. An earlier check kicked three points of each node again one cycle later and moved them along
the fitted function to their partners' phase; the fit cannot follow the sensitivity at a node's own
transition, so that check read 63 to 82% on a compensated trial ring. On this ring at slow the estimate moved
from 13.28 to 13.36 ps with both changes (model bench at slow).

The ring's nodes are not named in the code. They are the shortest loop from the oscillator's ``out`` port
back to itself in which each step goes from a MOSFET's gate to a node on its channel, never through a
supply. On the schematic this finds ``out``, ``ring1``, ``ring2``, and the rule needs no change for an
extracted or renamed ring.

Device noise. At 24 instants of a settled cycle of the unkicked copy, the ring's nodes are held at their
waveform's values by voltage sources joined to the cell's nodes, with the rest of the cell at its operating
point. The current in each holding source is scaled by a current-controlled source to h_k at that instant,
and the sum is the output of a ``.noise`` run, so noise that one device puts into several nodes adds with
its sign. This gives, for each device d and instant, the density P_d of the rate of the ring's lead.
Near the carrier a device's noise is one source modulated by the cycle, and its amplitude is averaged before
squaring. Its noise near the harmonics, read at 1 GHz, adds the rest of its mean square:

.. math::

   S_{\dot t}(f) = \sum_d \left\langle \sqrt{P_d(f)} \right\rangle^2
                 + \sum_d \left( \langle P_d(f_h) \rangle - \left\langle \sqrt{P_d(f_h)} \right\rangle^2 \right),
   \qquad S_{ring}(f) = \frac{S_{\dot t}(f)}{(2\pi f)^2}

The averages are over the instants. Taking every instant's amplitude with the same sign is the most a device
can give near the carrier, so the flicker part is an upper bound for the sensitivities and densities found.
With 48 instants instead of 24 the slow corner's figure moved by 0.02 ps.

Control voltage and pump
------------------------

Between pump pulses ``vctrl`` carries the noise of the filter, the idle pump and, through them, the bias.
It is the output of a ``.noise`` run of the filter with the preset open, the pump enabled with both switches
open and the bias loaded by the tvc as in the core. A 1 MH choke from a source sets ``vctrl`` at the lock
voltage and is open above a few hundred hertz. That voltage moves the ring's frequency through Kvco:

.. math::

   S_{vctrl}(f) = \left(\frac{K_{vco}}{f_0}\right)^2 \frac{S_v(f)}{(2\pi f)^2}

The pump's sources reach ``vctrl`` only while its switches conduct, for the reset pulse t_r of every
reference period in lock. A ``.noise`` run with both switches closed and the output held at the lock voltage
gives the noise current, white S_w and flicker S_f. Switched with the duty d = t_r / T_ref, its average
density is d·S_w + d²·S_f, and as a charge error at the pfd:

.. math::

   S_{pump}(f) = \left(\frac{T_{ref}}{I_{cp}}\right)^2 \left(d\, S_w + d^2 S_f(f)\right)

Devices are given to the block whose instance they sit in. The bias cell's share is its noise through the
pump's current and through ``vctrl``. The ring's own reference (Mref, Mtune, Rfloor and the mirrors) is part
of the ring.

Reference buffer and divider
----------------------------

The timing noise of an edge comes from the noise current on each node that the edge passes through. The
reference buffer is the kit's clock buffer from the 100 Ω source with 0.3 ns edges, loaded by every instance
that the core joins to ``ref``. The divider's edge runs from the ring's output through the output buffer
and the four cells to ``fdiv``, the divider at N = 24. The path is traced back from the output's rising
edge: from each node, the gate of a device on its channel-connected nodes that crossed last before it. At
slow it passes 13 nodes from ``fdiv`` to the output buffer's first stage, and 2 nodes in the reference
buffer. At each node's crossing every node of the cell is held at its value, and the holding source gives
the current I that charges the node, its restoring conductance g (from a 1 mV nudge) and its noise current.
With the node's slope s, C = I/s and the time to mid-swing τ = v_dd / 2s:

.. math::

   \sigma^2 = \sum \frac{S_w\, \tau_e}{2 I^2}, \quad
   \tau_e = \frac{C}{2g}\left(1 - e^{-2g\tau/C}\right), \qquad
   S_{slow}(f) = \sum \left(\frac{\tau_f}{I}\right)^2 S_f(f), \quad
   \tau_f = \frac{C}{g}\left(1 - e^{-g\tau/C}\right)

The edge is sampled once a reference period, so S_ref and S_div are 2σ²/f_ref + S_slow. The reference
source itself is taken as noiseless, and the output buffer's ``clk_out`` branch, which is outside the loop,
is left out.

Results
-------

Run: ``make model-cases`` on commit 6d5ce21, which runs the model bench (``benches/model.py``) at tt, slow and
fast with the estimate at each (CI makes it at slow alone, where jitter_integer is judged); the bench calls ``estimate`` at the band and control voltage at which the model's cold start to 24.0
locked, with the parameters it measured in the same run. Schematic netlists with the estimated wire loads,
kit cells from their extracted layout. Each source's share is printed as ``jitter_<source>_ps`` and
``jitter_<source>_pct`` (a share of the variance), and the ring's L(1 MHz) as ``ring_l1mhz_dbc``.

=============================  =========  =========  =========
figure (estimate, schematic)   tt         slow       fast
=============================  =========  =========  =========
ring frequency at the lock     961.1 MHz  960.9 MHz  961.2 MHz
Kvco at the lock               326 MHz/V  259 MHz/V  336 MHz/V
ring L(1 MHz), free-running    −89.5      −89.0      −90.6 dBc/Hz
sensitivity linearity          3.1%       5.0%       5.2%
``jitter_integer_ps``          10.40      **13.27**  8.37
vco                            10.20      13.05      8.22 ps
pump                           1.49       1.89       1.12 ps
filter                         1.24       1.40       1.01 ps
bias                           0.46       0.59       0.31 ps
divider                        0.095      0.105      0.122 ps
reference buffer               0.047      0.054      0.040 ps
MASH quantization              44.5       29.7       53.5 ps
``jitter_fractional_ps``       45.7       32.5       **54.1**
CPU seconds of the estimate    59         61         59
=============================  =========  =========  =========

The specification's row is 15 ps rms at slow, which the estimate meets with 1.7 ps to spare. The ring
gives 96.3 to 96.7% of the variance, the pump about 2%, the filter 1.1 to 1.5% and the bias about 0.2%. Per
edge the divider's timing noise is 250 to 312 fs rms and the reference buffer's 72 to 128 fs, which the
loop's low-pass and the sampling at 40 MHz reduce to under 0.13 ps. The ring's L(1 MHz) misses the plan's
cell budget of −91 dBc/Hz at slow by 2.0 dB (listed as ``vco_phase_noise``), and its share (13.1 ps) is over
the plan's 10 ps, while the other sources are far under theirs. The fractional figure is the modulator's
quantization through the loop; it misses its stretch figure of 50 ps at fast, where the unity gain is
1.30 MHz against 0.76 MHz at slow. Against the first estimate on 325ab10, with R 20 kΩ and C1 31 pF, the
pump's share rose from about 0.7% to 2%, and the unity gain at tt from 0.95 to 1.15 MHz.

The phase noise at slow by source is in ``doc/plots/phase_noise_slow.png``, drawn by
``kedss.plots.phase_noise`` from the slow run above.

Repeats at slow on the netlists of an earlier tree, with the kicks falling at other phases, gave 13.3 to
13.6 ps, so the fit of the sensitivity adds about ±1.5%. The lock point is the model's, on curves measured
with the core's wire loads, so the ring runs within 0.13% of 960 MHz; L(1 MHz) is given at 960 MHz.

CPU time
--------

The estimate cost 59 to 61 CPU seconds a corner in the run above, and 60 to 74 in the first estimate, of
which the kick transient took 32 to 46. It is sized by
step counts: 200 steps a cycle over 45 kicks a cycle apart with four cycles before them, 100 steps a cycle
for the divider up to its first rising edge after six cycles, and 5 ps steps over 2.5 ns for the reference
edge, which take 7 to 8 and about 4 seconds. The ``.noise`` runs take 15 to 17 seconds together.

Fault
-----

``tests/faults/filter_zero_resistor_half.patch`` draws the filter's zero resistor R1 at half its length
(12 µm in place of 24 µm), a slip of one number in the schematic. In the model bench at slow on a copy of
8995ccd with the patch, R fell from 29.0 to 15.0 kΩ, the normal pump's unity gain from 0.76 to 0.54 MHz and its phase
margin from 61.0° to 40.3°, and ``jitter_integer_ps`` rose from 13.27 to 18.30, past the row's 15 ps, the
ring's share from 13.05 to 18.16 ps: the narrower loop suppresses less of the ring's noise. The same run also missed lock_time (9.05 µs) and phase_margin_normal. The
``[[fault]]`` entry holds that the row fails with the patch.

Shorter mirrors in the ring do not make a usable fault. Drawn at minimum length with W/L kept, Mnref alone
or Mcopy alone make the ring faster, so the lock moves to a lower band with lower Kvco and the estimate falls
(10.9 and 12.1 ps). The whole nfet mirror, Mnref alone with its width kept, Mref alone or the whole pfet
mirror make it slower, and at slow band 15 then stops short of 960 MHz (909 to 939 MHz, 799 MHz for Mref),
so the bench fails for range before any noise is read.
