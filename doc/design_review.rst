Design review
=============

The plan was reviewed before design by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and with small sums of the loop equations, and nothing was simulated at that stage. A second reading of the plan against the specification added cases D1 to D3. The table keeps each failing case, its severity, the fix taken and the test or run that covers it. Where that test belongs to a part not built yet, the part is named and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Band edges alone sized the coverage. At the slow corner band 15 reached only 913 MHz at the preset, so a search for N = 24.0 never fired, and at the fast corner band 0 started above 720 MHz less the spread.
     - blocks range_high, lock_time, spread_depth
     - Band 15 at the preset must reach 970 MHz at slow, and band 0 must reach 713 MHz above 0.5 V at fast.
     - vco bench (band15_vpre_mhz, band0_low_mhz) at every corner. Model cold starts to 24.0 at slow and 18.0 with spread at fast come with the model.
   * - R2
     - A binary bank with frequency as 1/C steps from 3.7% to 7.9%, which breaks the step rule at the top of the range.
     - blocks lock_time
     - Graded bank decoded from band[3:0], steps 5.3 to 5.9%.
     - vco bench (step_max_pct, step_min_pct).
   * - R3
     - With a 15% span at Kvco/N −30%, a target of 18.5 lands below the chosen band, and vctrl leaves the matched range with no recovery.
     - blocks lock_time
     - Span 23% (16% at every corner), Icp 24 µA, steps up to 5.9%, band recovery toward the sign of the phase error, ending in ERROR.
     - Model sweep of N.frac in 1/64 steps with ±1% TVC offsets (model, to come). Logic case with an unreachable target reaching ERROR (logic bench, first cut covers band 15 without a decision).
   * - R4
     - Lock judged on the per-period frequency never passes in fractional mode, because the MASH alone moves it by 2,100 ppm rms.
     - blocks lock_time
     - Frequency compared with a reference model run in exact lock with the same modulator state. The window is judged on the raw phase error.
     - Tests of the lock measurement in the model (to come). The integer loop run uses the plain 40 ppm test.
   * - R5
     - The MASH phase swing (1.71 ns at fast, boosted) plus the reset pulse on the up width exceeded a 1.8 ns window.
     - blocks lock_time in fractional mode
     - The window compares the net phase error (up minus dn), 2.8 ns typical and 2.0 to 4.5 ns at every corner.
     - pfd bench (window_ns, reset_ns) at every corner. Model run at 18.37 at fast (to come).
   * - R6
     - On a retarget the first TVC frame measured the old ratio, and two writes in a row or a depth written in LOCK were lost in the crossing.
     - blocks lock_time and spread_depth
     - Shadow register and hold cross in one handshake, the first frame starts one divided period after the acknowledge, writes queue.
     - cocotb retarget cases against the model (to come).
   * - R7
     - A TARGET write right after reset started SEARCH before the bias and C1 settled, so the part hung in BOOST with no error.
     - hangs the part
     - BIAS always runs its 16 cycles and a write there only updates the register. Preset also shorts R. BOOST gets the 256-cycle recovery.
     - Logic bench (write during BIAS). filter bench (preset_error_mv). Recovery and the cocotb cases come with the rest of the logic.
   * - R8
     - A retarget or loss of lock with the triangle at its bottom let it climb back for 16 µs.
     - blocks lock_time
     - Only a disabled spread stops gracefully; hold, loss of lock, retarget and reset abort the triangle at once.
     - cocotb triangle cases (to come with the triangle).
   * - R9
     - At slow with the doubled pump and Kvco/N +30% the margin fell to 47.7°.
     - blocks phase_margin_boost at slow
     - C1/C2 about 37, pump reference current on res_high_po so that Icp·R tracks, sampled model binds.
     - Model phase-margin sweep (to come). The bias reference on res_high_po is in the bias cell.
   * - R10
     - Settling from the largest search error took up to 3.6 µs against 2.5 µs budgeted.
     - degrades lock_time margin
     - Settling budget 3.4 µs, BIAS 16 cycles, R shorted during preset.
     - Model cold start and retarget timing (to come).
   * - R11
     - Kit flops and buffers took the core to about 700 MOSFETs, so a 3.4 µs loop run took 36 to 43 minutes a corner.
     - the verification plan could not run
     - The loop run starts at the chosen band for 2 µs, the search gets its own run, and the core stays under 600 MOSFETs. The whole transistor run still costs about 27 CPU minutes a corner (41 with its preparation), so CI makes the two stand-in runs of the specification, a settling run with the oscillator and divider behavioural and ten reference cycles on transistors, and the whole run is a make target.
     - loop bench at every corner (devices, iterations_per_us, transistor_run_cpu_min); ``make lock`` and ``make lock-corners`` for the whole run.
   * - D1
     - A band chosen at one temperature leaves little room for drift. With the smallest span, step, converter error and ratio offset use 9.7% of the 10.7% below the preset, so a part that locks cold and then warms to 125 °C with the supply 5% low can need a control voltage outside 0.5 to 1.2 V, and lose lock.
     - loses lock in operation
     - None yet. The ring needs temperature compensation of its starving current, or a wider span per band, and the band plan must budget held-band drift over -40 to 125 °C and ±5% supply.
     - Project row held_band_drift (bench drift): the band chosen at one extreme of temperature and supply, vctrl read at the other. At tt it misses by more than 100 mV both ways, so the row stands open in signoff/pending.
   * - D2
     - After spread is disabled, or after a fractional target, the MASH's first accumulator keeps a residue, so the second keeps overflowing and the ratio dithers between 23 and 25 at an integer target.
     - breaks the integer jitter limit
     - Both accumulators and the carry delay are cleared during hold and whenever NFRAC and the deviation are both zero.
     - Logic bench (tb_mash): a fractional target then 24.0, and a spread residue at 24.0 with and without a hold, each requiring a constant p. The case with the triangle itself comes with SPREAD.
   * - D3
     - LOCK is entered after 16 cycles inside the window, when a loop with a 0.33 µs time constant can still be 1,900 ppm off, so the flag rises before lock by the specification's measure.
     - lock flag wrong for up to 2 µs
     - The in-window count must cover the settling to 40 ppm at every corner, and the model's lock time is taken at the later of the flag and the settling.
     - Model lock-time runs (to come). The rule stands in the sequencer description, and the case is on the pending list.
