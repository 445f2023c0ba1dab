Loop model
==========

``kedss/model.py`` is a sampled model of the loop that steps from event to event: reference edges, divided
edges, the end of each pump pulse and the logic's falling reference edge. Between two events every quantity
has a closed form, so the model carries no integration error of its own. It takes its parameters from block
runs at the corner (``benches/model.py``, bench ``model``) and answers what a transistor run cannot afford:
lock time over every target and retarget, phase margin, spread depth and the jitter estimate.

Plant
-----

Filter. The pump's current I charges vctrl (v2) through C2 and the node of C1 (v1) through R. With a constant
current over an interval the total charge grows linearly and the voltage across R settles at the pole of
C1 in series with C2:

.. math::

   q(t) = C_1 v_1 + C_2 v_2 + I t, \qquad
   d(t) = v_2 - v_1 = d_\infty + (d_0 - d_\infty)\, e^{-t/\tau}, \qquad
   d_\infty = \frac{I R C_1}{C_1 + C_2}, \qquad
   \tau = \frac{R C_1 C_2}{C_1 + C_2}

   v_2 = \frac{q + C_1 d}{C_1 + C_2}, \qquad v_1 = \frac{q - C_2 d}{C_1 + C_2}

While the preset is closed, v2 and v1 relax to vpre with the preset's time constant, and the pump is off.

Oscillator. Each band has its measured curve f(v), linear between the measured points and along its end
segments beyond them. The oscillator's cycles over an interval are the integral of f(v2(t)), with f taken as
the chord between the interval's end voltages, which is exact where the interval stays within one segment:

.. math::

   \Delta\phi = f(v_a)\, t + \frac{f(v_b) - f(v_a)}{v_b - v_a} \left( \int_0^t v_2\, dt' - v_a t \right)

The integral of v2 has a closed form from the filter's equations. The time of a divided edge, where the
cycles since the last one reach the ratio N, is found by Newton's method on the same expression.

Divider and modulator. The divider counts 16 + p cycles from each divided edge, p being the value the logic
registered on that edge. The modulator is ``kedss/modulator.py``, which matches ``kedss_mash`` and
``kedss_triangle`` bit for bit (tests/test_modulator.py compares them through Icarus over 4096 cycles).

Pfd and pump. A tri-state pfd: the reference sets up, the divided clock sets dn, and both clear one reset
pulse after the later of the two. The current is I_up·up − I_dn·dn, with the doubled currents while boost is
set. The phase error of a pair is the divided edge less the reference edge. The pfd's outside level is set
when that error passes the late or the early window, or when up is still set 5 ns after the reference edge,
and late gives its sign.

TVC. The release flop starts both windows on the first reference edge with start set. The reference window
is two reference periods, and the divided window runs from the first divided edge after the release to the
third, which raises done. On the reference edge with compare set the comparator decides faster when

.. math::

   \frac{T_{div} - T_{ref}}{T_{ref}} < \theta

with θ the measured decision point, or when the divided window is still open, as a partly discharged
capacitor reads faster.

Logic. ``Reference`` and ``Divided`` transliterate the RTL register by register: the sequencer, the lock
detector, the register block's handshake on the falling reference edge, and the receive side of the
handshake with the modulator on the divided edge. The logic bench runs the RTL itself against the same plant.

Lock
----

A run is locked from the later of two times. The lock flag must be up and stay up, and from then on the
output frequency averaged over each reference period must stay within 40 ppm of a reference run and the
phase error inside the window. The reference run starts in exact lock on the first reference edge after the
last cycle slip at which the modulator runs, with the modulator in the state that the run had there, and it
replays the run's later loads of the modulator, so that spread resumed after a lock is compared like with
like. An integer target's reference run is a constant.

The lock time of a cold start counts from the release of reset, with C1 and C2 empty and the bias off until
its measured settling time, and that of a retarget from the falling edge that takes the write, from exact
lock at the old target. Each is printed apart as bias, search, acquisition (to the last cycle outside the
window) and settling.

Loop gain
---------

The phase margin comes from the sampled open-loop gain. A phase error e at a reference edge delivers the
charge I_cp·e into the filter, the oscillator runs one period on the filter's response, and the divided edge
moves by T·K_vco/N times the integral of v2. With the filter's state x = (v2, v1), its exact transition Φ over
one period, the integral Γ of its exponential and B = (I_cp/C2, 0):

.. math::

   x_{k+1} = \Phi (x_k + B e_k), \qquad y_k = \frac{T K_{vco}}{N} [1\ 0]\, \Gamma (x_k + B e_k),
   \qquad L(z) = \frac{H(z)}{z - 1}

python-control gives the margin and the unity-gain frequency of L(z). The bench takes the worst over every
band that a locked case used, each at its smallest and largest K_vco/N, with the pump normal and doubled.

Kvco spread and compliance
--------------------------

The extracted ring and the spread of Kvco/N over bands and corners can move each band's gain by ±30%, and the
lock count must hold there too. After its own cases the bench runs the cold starts to every target in 1/8 steps
and the three retargets, each with the decision point moved by ±1%, twice more: once with every band's curve
scaled by 0.7 about its frequency at vpre, and once by 1.3. For each scaling it prints ``lock_us``, the count
that the flag needs (``lock_cycles_needed``), the cases whose flag rose before 40 ppm, and both phase margins,
each with a suffix such as ``_kvco_0p7``. ``flag_before_settling`` counts the nominal and the scaled cases
together, and ``pm_spread_deg`` is the smaller margin of the two scalings. LOCK_CYCLES is set from the largest
count needed over all three.

The pfd is held clear while the pump is disabled, as the cell's ``en`` does, so the first pulse after the
loop closes is the phase error of the first pair of edges.

A doubled pulse lifts or drops vctrl by up to I·R. The bench sweeps the pump's doubled currents from 0.2 to
1.7 V, takes the range over which both stay within 10% of their value at 0.85 V, and prints the lowest and
highest vctrl at the end of any doubled pulse of its nominal cases, with ``boosted_room_mv``, the smaller
distance of the two to that range (``boosted_room_mv_kvco_spread`` for the scaled cases).

Spread
------

The spread depth is fitted, not read at a point: the per-period frequency over two whole triangles from lock
is fitted by a constant less a triangle in step with the divided edges, and the depth is the triangle's
height as a share of the constant.

Parameters
----------

The model bench measures every parameter at its corner, on the corner's transistors, in its own run.

.. list-table::
   :header-rows: 1

   * - parameter
     - how it is measured
   * - band curves
     - every band at vpre, then each band that a target from 18.0 to 24.0 or a band recovery can reach at
       0.5 V and 1.2 V, all in stepped runs of the oscillator with its buffer and the divider's clock input
       as load, each started from the operating point by a short pull on the ring node. The
       middle band is also measured at 0.65, 0.8 and 1.1 V, and every other reachable band takes that shape
       between its own three points
   * - pump currents
     - up and dn, normal and doubled, in a DC run of the pump fed by the bias cell
   * - R, C1, C2
     - fitted to the filter cell's admittance at vctrl from 1 kHz to 10 GHz, preset open
   * - late and early window
     - bisected in runs of the pfd with its kit buffers, loaded by the pump and filter, read at mid-cycle after
       the third reference edge: four halvings of 1.5 to 5.0 ns (0.22 ns) since c25f11d, five of 1 to 6 ns before
   * - reset pulse
     - the shorter of the pfd's up and dn pulses with ref and fb nearly in step
   * - TVC decision point
     - a short run of the tvc cell
   * - bias time, preset time constant
     - one run of the bias cell from its enable and of the preset from 0.5 V and 1.2 V

Jitter
------

``kedss/noise.py`` makes the jitter estimate at each corner from the ring's impulse sensitivity and the blocks'
``.noise``, through the responses of this model (``model.responses``), and ``model.mash_jitter`` adds the
modulator's quantization. The jitter document gives its equations and sources.

Tests
-----

``tests/test_model.py`` holds cases with known answers, among them: one pump pulse into the discrete R, C1 and
C2 network against the closed form; the integral of v2 over a segment; a small phase step decaying at the
rate of the loop's characteristic equation; a step that moves the right way and scales with the pump; a
doubled pump current or Kvco that moves the step response by more than 20%; the TVC deciding faster only past
its decision point; settling that needs every later period inside 40 ppm; a cold start that stops on the
lowest band above the target; a target no band reaches, and a band that fires but cannot hold the target,
both ending in ERROR; a retarget from SPREAD; the margin falling when the loop gain rises far past its design;
the worst band taken in either order; and the spread depth following its code. ``tests/test_modulator.py``
compares the Python modulator with ``kedss_mash`` and ``kedss_triangle`` through Icarus over 4096 cycles.

Results
-------

Run: ``make model-cases`` on commit 6d5ce21 (``signoff sim signoff/kedss.toml model`` at tt, slow and fast,
with the jitter estimate at each), schematic netlists with the kit cells from their extracted layout. Every
figure is from the model on the parameters measured in the same run; the jitter figures are estimates. CI
estimates jitter at slow alone, where jitter_integer is judged, and since that run the window is bisected in
four halvings of 1.5 to 5.0 ns, which at fast moved the windows by up to 0.13 ns and the margins by 0.02°
(model bench at fast on c25f11d); the README gives CI's figures.

=================================  ===============  ===============  ===============
parameter or figure                tt               slow             fast
=================================  ===============  ===============  ===============
vpre (V)                           0.964            0.920            1.003
TVC decision point (%)             −0.13            −0.14            +0.11
window late, early (ns)            3.11, 2.95       4.05, 3.58       2.17, 2.17
reset pulse (ns)                   0.47             0.67             0.35
pump up, dn (µA)                   23.25, 23.17     18.94, 18.90     28.13, 27.97
pump doubled up, dn (µA)           46.51, 46.34     37.87, 37.81     56.25, 55.93
R (kΩ), C1 (pF), C2 (pF)           24.8, 16.5, 0.86 29.0, 18.5, 0.96 21.3, 14.6, 0.75
bias time (µs), preset τ (ns)      0.110, 13.1      0.123, 18.5      0.095, 10.1
bands a target reaches             2 to 12          7 to 15          0 to 7
``lock_us`` (limit 8)              6.35             **7.63**         5.35
  bias, search                     0.40, 2.40       0.40, 3.48       0.40, 1.38
  acquisition, settling            0.78, 2.78       0.98, 2.78       0.80, 2.78
  set by                           cold start to    cold start to    cold start to
                                   23.547, TVC +1%  23.563, TVC +1%  23.609, TVC −1%
cases, unlocked                    776, 0           776, 0           776, 0
flag before settling               0                0                0
cycles the flag needs              71               102              66
``pm_normal_deg`` (limit 50)       62.2 (band 7)    61.0 (band 13)   **60.1** (band 0)
unity gain, normal (MHz)           1.15             0.76             1.30
``pm_boost_deg`` (limit 50)        61.8 (band 8)    61.9 (band 9)    **61.8** (band 0)
unity gain, doubled (MHz)          2.41             1.99             2.72
``spread_depth_pct`` (0.45–0.55)   0.5015           0.5020           0.5013
``jitter_integer_ps`` (limit 15)   10.40            **13.27**        8.37
``jitter_fractional_ps`` (50)      45.7             32.5             **54.1**
ring L(1 MHz) at 960 MHz (dBc/Hz)  −89.5            −89.0            −90.6
model CPU s, measure CPU s         55, 309          68, 300          53, 315
=================================  ===============  ===============  ===============

A case is a cold start to one of the 385 targets from 18.0 to 24.0 in 1/64 steps, or a retarget from 18.0 to
24.0, from 24.0 to 18.0, or from SPREAD, each with the TVC's decision point as measured and moved by +1% and
−1%. The worst lock is a cold start at slow in which the search, with the decision point moved 1% late,
passes band 14 (0.7% above the target at vpre) and steps through every band to band 15: bias 0.4 µs, search
to 3.88 µs, the last cycle outside the window at 4.85 µs and settling at 6.58 µs. The lock flag rises at
7.63 µs, after LOCK_CYCLES (112 in that run) cycles inside the window, so at every corner the lock time is the flag's.
LOCK_CYCLES is 132 since the Kvco spread runs, and the README gives CI's figures with it (7.75 µs at slow).
The case that needs the most cycles before the flag may rise, so that it never rises before 40 ppm, is a cold
start to 20.516 at slow with the decision point 1% early (102, against the 112 counted). Settling, 2.78 µs
at every corner as the worst over cases, is the tail of the loop near its zero (R·C1 is 0.41 µs at tt), and 40 ppm is a drift of 1 ps a reference period. The band that set each
margin is in the table, with its Kvco/N in the bench's output. ``jitter_fractional_ps`` misses its stretch figure of 50 ps at
fast, where the modulator's quantization (53.5 ps) passes the wider loop; it is printed and gates nothing.
