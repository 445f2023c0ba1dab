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
       0.5 V and 1.2 V, all in stepped runs of the oscillator with its buffer and the divider as load. The
       middle band is also measured at 0.65, 0.8 and 1.1 V, and every other reachable band takes that shape
       between its own three points
   * - pump currents
     - up and dn, normal and doubled, in a DC run of the pump fed by the bias cell
   * - R, C1, C2
     - fitted to the filter cell's admittance at vctrl from 1 kHz to 10 GHz, preset open
   * - late and early window
     - bisected in runs of the pfd with its kit buffers, loaded by the pump and filter
   * - reset pulse
     - the shorter of the pfd's up and dn pulses with ref and fb nearly in step
   * - TVC decision point
     - a short run of the tvc cell
   * - bias time, preset time constant
     - one run of the bias cell from its enable and of the preset from 0.5 V and 1.2 V
