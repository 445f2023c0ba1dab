Design review
=============

The plan was reviewed before design by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and with small sums of the loop equations, and nothing was simulated at that stage. A second reading of the plan against the specification added cases D1 to D3, a review after the first loop locked on transistors added L1 to L12, a review after the loop model and the complete logic added M1 to M5, and a reading of the plan as changed by it added N1 to N5. A review after the pfd, the divider and the first compensated ring added V1 to V4, and a reading of the plan as changed by it added W1 to W8. The table keeps each failing case, its severity, the fix taken and the test or run that covers it. Where that test belongs to a part not built yet, the part is named and the item stands in signoff/pending.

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
     - vco bench (band15_vpre_mhz, band0_low_mhz) at every corner. Logic bench against the model: cold start to 24.0 at slow and to 18.0 with spread at fast.
   * - R2
     - A binary bank with frequency as 1/C steps from 3.7% to 7.9%, which breaks the step rule at the top of the range.
     - blocks lock_time
     - Graded bank decoded from band[3:0], steps 5.3 to 5.9%.
     - vco bench (step_max_pct, step_min_pct).
   * - R3
     - With a 15% span at Kvco/N −30%, a target of 18.5 lands below the chosen band, and vctrl leaves the matched range with no recovery.
     - blocks lock_time
     - Span 23% (16% at every corner), Icp 24 µA, steps up to 5.9%, band recovery toward the sign of the phase error, ending in ERROR.
     - Model bench: cold starts to every N.frac from 18.0 to 24.0 in 1/64 steps with the TVC's decision point moved by ±1%, at every corner (lock_time). Logic bench against the model: a band that fires but cannot hold the target, and a target that no band reaches, each ending in ERROR.
   * - R4
     - Lock judged on the per-period frequency never passes in fractional mode, because the MASH alone moves it by 2,100 ppm rms.
     - blocks lock_time
     - Frequency compared with a reference model run in exact lock with the same modulator state. The window is judged on the raw phase error.
     - Model tests (tests/test_model.py): a fractional run started in lock is locked at once, the same 60 ppm off is not, and an integer target gives the same time with and without the reference run. The integer loop run uses the plain 40 ppm test.
   * - R5
     - The MASH phase swing (1.71 ns at fast, boosted) plus the reset pulse on the up width exceeded a 1.8 ns window.
     - blocks lock_time in fractional mode
     - The window compares the net phase error (up minus dn), 2.8 ns typical and 2.0 to 4.5 ns at every corner.
     - pfd bench (window_ns, reset_ns) at every corner, on the kit cells' extracted layout. The model bench's sweep takes every fractional target at every corner with the measured window, and the lock time requires the phase inside it.
   * - R6
     - On a retarget the first TVC frame measured the old ratio, and two writes in a row or a depth written in LOCK were lost in the crossing.
     - blocks lock_time and spread_depth
     - Shadow register and hold cross in one handshake, the first frame starts one divided period after the acknowledge, writes queue.
     - Logic bench against the model: retargets 18.0 to 24.0 and back at fast with the divider ratio checked at the first release, and writes 1 to 8 cycles apart with a slow divided clock.
   * - R7
     - A TARGET write right after reset started SEARCH before the bias and C1 settled, so the part hung in BOOST with no error.
     - hangs the part
     - BIAS always runs its 16 cycles and a write there only updates the register. Preset also shorts R. BOOST gets the 256-cycle recovery.
     - Logic bench: TARGET written in cycles 1 and 31 after reset, and band recovery. filter bench (project row preset_error). Model bench: cold starts from empty capacitors with the measured bias time.
   * - R8
     - A retarget or loss of lock with the triangle at its bottom let it climb back for 16 µs.
     - blocks lock_time
     - Only a disabled spread stops gracefully; hold, loss of lock, retarget and reset abort the triangle at once.
     - Logic bench against the model: the triangle at its bottom, then a retarget and a forced loss of lock, the deviation at zero within 2 divided cycles. Model bench: the retarget from SPREAD.
   * - R9
     - At slow with the doubled pump and Kvco/N +30% the margin fell to 47.7°.
     - blocks phase_margin_boost at slow
     - C1/C2 about 37, pump reference current on res_high_po so that Icp·R tracks, sampled model binds.
     - Model bench: phase margin from the sampled open-loop gain with R, C1 and C2 fitted at each corner, pump normal and doubled, over the bands used (phase_margin_normal, phase_margin_boost).
   * - R10
     - Settling from the largest search error took up to 3.6 µs against 2.5 µs budgeted.
     - degrades lock_time margin
     - Settling budget 3.4 µs, BIAS 16 cycles, R shorted during preset.
     - Model bench prints the worst lock time apart as bias, search, acquisition and settling at every corner.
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
     - Logic bench: a fractional target then 24.0, a spread residue at 24.0 with and without a hold, and spread on then off at 24.0 against the model, each requiring a constant p.
   * - D3
     - LOCK is entered after 16 cycles inside the window, when a loop with a 0.33 µs time constant can still be 1,900 ppm off, so the flag rises before lock by the specification's measure.
     - lock flag wrong for up to 2 µs
     - LOCK_CYCLES is set from the model: it was 112 against a slowest settling to 40 ppm after the last cycle outside the window of 104 cycles at slow, and is 132 since M1. The model's lock time is the later of the flag and the settling.
     - Model bench: flag_before_settling over every case at every corner (project row lock_flag_settled). Logic bench against the model: the flag against the plant's per-period frequency at each corner.
   * - L1
     - The ring's reference current comes through a resistor from vdd, so supply and temperature move a held band by more than its span and held_band_drift misses by more than 100 mV at every corner.
     - breaks lock in operation (D1)
     - Starving current from a supply-independent reference with a PTAT share, drift at most 4%, span at least 22%, pump scaled with Kvco. It comes with the compensated and drawn ring.
     - held_band_drift (locked row, pending until the compensated ring); the vco bench will print the drift and the supply pushing.
   * - L2
     - The pump's replica matched up and dn only near 0.83 V, so at zero phase error it delivered +11.8 fC at 0.5 V and −13.8 fC at 1.2 V.
     - degrades lock_phase in fractional mode, spur
     - Idle nodes of every steering switch held at vctrl by a complementary buffer, a replica loop that trims the sink bias, the boost half's drives gated by boost.
     - pump bench: charge at zero phase error and the spur at 0.5 V, the lock point and 1.2 V at every corner (project row pump_static_charge, reference_spur takes the worst).
   * - L3
     - In the core the TVC read about 2.5% off, against the 1% the band plan allows, so at slow and fast the search stopped one band high.
     - degrades lock_time margin
     - Four causes, each mended where it arose: the search deck ran with device bypass, which skipped the converter's switches (now off); the bands were judged on the oscillator's bench, not the core's (the search bench now counts them in its own run); the sink mirror was still settling after a cold start (now 1:1, settled in 300 ns); and the comparator carried the last frame's history (its inner nodes are cleared while ref is low). The tvc document gives the traces that found them.
     - tvc bench prints each sample's trip point; search bench holds the chosen band to the lowest above the target (project row).
   * - L4
     - The class-A vpre follower sank about 65 µA at slow, so the filter bench left 50.3 mV after 200 ns.
     - degrades lock_time, search
     - Push-pull vpre buffer (a flipped follower sinks beside the follower) and transmission-gate preset switches.
     - filter bench: the preset error from 0, 0.5 and 1.2 V at a retarget and after reset at every corner (project row preset_error).
   * - L5
     - The ring's V-to-I is in weak inversion at the bottom of the range, so Kvco at 0.5 V is a third of its value at vpre.
     - degrades phase margin and lock time
     - V-to-I in strong inversion over 0.5 to 1.2 V, with the compensated ring. Until then the model takes each band's measured curve, and the lock points near the ends are in its sweep.
     - Model bench at every corner on the measured curves; the vco bench will print Kvco at 0.5 V, 0.6 V, vpre and 1.2 V with the compensated ring.
   * - L6
     - The kit's standard-cell SPICE has no junction areas, and the pfd's flops, the kit buffers and the reference clkbuf were simulated from it.
     - degrades lock_phase margin
     - Every kit cell is simulated from its extracted layout (capacitance only) in every bench.
     - pfd bench and the loop bench's window at every corner on the extracted cells; a test checks that the extracted views are the ones simulated.
   * - L7
     - The lock detector compared counts of fixed width, so raising LOCK_CYCLES to 64 made 5'(64) = 0 and lock never rose.
     - hangs the part after the D3 repair
     - Counters sized from their constants, with an elaboration-time check.
     - Logic bench: LOCK_CYCLES inside cycles give LOCK, at the package's count and at raised ones.
   * - L8
     - The MASH bench checked only the mean and the range of p, so a first-order modulator, a swapped sign and a stage fed the old accumulator all passed.
     - breaks jitter_fractional and spread silently
     - Known-answer p sequences from cleared accumulators, a bounded double sum of (p − word), both extremes reached, and the Python twin compared bit for bit through Icarus.
     - Logic bench, and the logic fault (the second stage fed the stale first accumulator), which the logic bench catches in CI.
   * - L9
     - Register read-back was checked by hierarchy, and a TARGET write with bits [31:25] set was accepted.
     - wrong status to firmware
     - Read-back through rdata; such writes refused.
     - Logic bench: refused writes, the sticky bit and its clearing, all read through rdata.
   * - L10
     - Reset was released without synchronisers.
     - timing hazard the flow will see
     - A reset synchroniser in each domain, asserted at once and released on its own clock.
     - Logic bench (reset test). Recovery and removal are timed with the flow, which is still to come.
   * - L11
     - BOOST left only on lock or a retarget, so a band that fires but cannot hold the target left the part doubled-pumped in BOOST with no error.
     - hangs the part
     - The 256-cycle band recovery, up to two steps toward late, then ERROR.
     - Logic bench against the model: a band that fires but cannot hold the target ends in ERROR in bounded time.
   * - L12
     - Schematics were written by a general sheet writer and carried a line asking not to edit them.
     - style
     - The xschem files are the sources, edited as schematics, with the reason for each size beside its device; the writer is gone.
     - The netlists built before and after were equal, cell by cell.
   * - M1
     - The lock count had no room for the spread of Kvco/N. With every band's curve scaled by 0.7 about vpre the flag rose before 40 ppm in many cold starts and retargets at every corner, because 128 cycles were needed against LOCK_CYCLES = 112. The slow tail after acquisition sets that count.
     - breaks the lock flag (D3) once the extracted ring moves Kvco
     - The model bench reruns its cold starts and retargets in 1/8 steps with every band's Kvco at 0.7 and 1.3, and LOCK_CYCLES is 132 from the largest count those runs need (128, at slow with Kvco at 0.7). Re-choosing the pump and the filter's zero for a shorter tail comes with the compensated ring, and stands in signoff/pending (loop_retune) with lock_us at 7.75 µs at slow and 8.1 µs there with Kvco at 0.7.
     - lock_flag_settled counts the scaled cases at every corner. The bench prints lock_us, the count needed and both margins at each scaling, and the project row phase_margin_kvco_spread holds the margins (48.4° at fast with Kvco at 0.7, pending with the compensated ring).
   * - M2
     - At slow the operating point left the pfd's up flop set, so the settling run opened with a long pump pulse and its model comparison read 52%.
     - degrades the stand-in run; a hazard for any loop closing without a search
     - The pfd's flops are held reset while its new ``en`` port (the pump enable) is low. The cause of the long pulse was that flop, set again by the clearing pulse and released into the pump with it.
     - Project row pfd_start_error: the pfd_start bench raises ``en`` on a falling reference edge from the operating point at every corner and compares the first pulse pair with the phase error (within 0.11 ns). The settling run's model comparison reads 3.0, 2.6 and 3.3% at tt, slow and fast.
   * - M3
     - The divider miscounted 9 of 61 periods at 1.3 GHz at slow where p changed.
     - degrades (a miscount in BOOST near the top of band 15 at slow)
     - The divider counted right. At slow its output lags the clock edge that makes it by 763 to 771 ps against a 769 ps period, so the check, which counted clock edges between output edges, moved one edge into the neighbouring period. The check now takes each output period over the clock period.
     - Project rows divider_count (0 miscounts at 1.3 GHz with p changing) and divider_headroom (at least 10% above the ring's top, band 15 at 1.2 V, measured in the same bench) at every corner.
   * - M4
     - The ring gives 96.7% of the jitter at slow, with L(1 MHz) of −89.0 dBc/Hz against its −91 dBc/Hz budget.
     - degrades jitter_integer margin
     - The compensated ring spends up to 8 mW on its noise. It is not built yet: a first compensated trial on the schematic read −85.6 dBc/Hz at slow, set by its threshold reference, and was not adopted (vco failure notes).
     - Model bench's jitter estimate at slow with each source's share; vco_phase_noise stays in signoff/pending until it is met.
   * - M5
     - CI ran two benches at a time whatever the machine, so eight cores took as long as two.
     - degrades the cost of every change
     - CI runs as many benches at once as ``nproc`` gives, and its total CPU time is held under 140 minutes.
     - ``.ci/run`` prints its wall time, its total CPU time and the cores it ran on.
   * - N1
     - The lock count is part of the lock time. At slow a cold start to 24.0 spends 0.4 µs in bias, up to 3.5 µs searching and 1.0 µs acquiring before the count, so raising the count for Kvco at 0.7 nearly uses the 8 µs.
     - blocks lock_time at slow
     - Band 13 at the preset must reach 970 MHz at slow, so the search takes at most 14 frames, and the re-tuned loop must need under 100 cycles at Kvco ×0.7, both with the compensated ring. Until then LOCK_CYCLES is 132 and lock_us at slow is 7.75 µs (bias 0.4, search 3.28, acquisition 0.8, count 3.28).
     - Model bench at every corner: lock_time, the count needed at each scaling, lock_us at each scaling, and boosted_room_mv, the room between vctrl at the end of every doubled pulse and the pump's doubled compliance measured in the same run (project row boosted_compliance).
   * - N2
     - If ``en`` rose just after a rising reference edge, the released ref flop would miss that edge and a late divided edge would set dn, a first pulse of the wrong sign about 22 ns wide.
     - would break the first correction after M2
     - ``en`` rises on a falling reference edge, as the sequencer drives it. A copy of the pfd_start bench with ``en`` 0.5 ns after a rising edge gave the 23 ns pulse of the wrong sign, which the row catches.
     - pfd_start bench at every corner.
   * - N3
     - A pfd held in reset reads as inside the window, so the lock detector would count the search's cycles as inside.
     - none
     - Does not hold: the lock detector's enable is the pump enable, which clears both counts while it is low. The held pfd's window flags keep their old state, and the sequencer now takes no boost on the edge that enables the pump, so that stale level is never used either.
     - Logic bench: the recovery and lock-flag cases, and no boost on the enabling edge.
   * - N4
     - The extraction adds capacitance that the bank does not switch, which compresses the steps and costs current.
     - blocks range (extracted) or power
     - The bank and the devices are sized against the extracted fixed capacitance before the noise sizing, with the drawn ring.
     - vco bench and the drawn ring's own configuration on the extraction at every corner (with the drawn ring).
   * - N5
     - The whole transistor loop run at tt takes 27 CPU minutes, so CI could not reach 30 minutes on any number of cores.
     - none for CI
     - Does not hold for CI, which runs the two stand-in runs. It holds for ``make lock``, whose whole run is timed by a 0.1 µs slice first.
     - Loop bench prints its projected CPU time before the whole run.
   * - V1
     - The drift, step and pushing budgets were fixed figures derived for a span of 22%. The first compensated trial, with spans of 34 to 47%, was judged against figures that no longer followed from its span, while W1 and W2 show that its drift is in fact too large for the rooms beside its lock points.
     - blocks held_band_drift
     - The drift and step budgets follow from the span and from the rooms read on the measured curve, the drift bench's margins are held at 100 mV on the schematic as room for the extraction, and pushing is printed.
     - Drift bench at every corner (held_band_drift, held_band_worst). The vco bench prints the drift on both diagonals, the pushing with its share of Kvco, Kvco at 0.5 V, 0.6 V, vpre and 1.2 V, every step, the smallest span, the rooms above and below vpre with the drift they allow, and band 13 at vpre. The compensated ring is not adopted yet, so both drift rows stand in signoff/pending.
   * - V2
     - The trial's threshold reference set its phase noise (−85.6 dBc/Hz at 1 MHz at slow), because it moves all three stages at once with only a pole near 70 MHz in between. With the pump scaled to the trial's Kvco the loop narrows again and the ring's share gives about 17.7 ps by hand, over the 15 ps of jitter_integer.
     - blocks jitter_integer once the loop is re-tuned
     - The reference reaches the starvers through a low-pass with its pole under 100 kHz, bypassed after en until it has settled. The sources after it are long, wide and degenerated.
     - Model bench's jitter estimate at slow with each source's share, on the adopted compensated ring (not built yet; vco_phase_noise and vco_compensation in signoff/pending).
   * - V3
     - A ring still settling after a slow filter's bypass misreads the converter's 1% decision in the first search frame.
     - blocks search at a corner
     - The ring is within 0.1% of its final frequency 0.3 µs after en, inside BIAS, at every corner.
     - The vco bench's start_error_pct (the 960 MHz band 0.3 µs after en against a start from the operating point, 0.004% at tt on the present ring in CI's run of 550d56f), and the search bench's rows. The project row vco_start on it comes with the filtered reference (vco_start in signoff/pending).
   * - V4
     - With every band's Kvco at ×0.7 the worst lock at slow is 8.12 µs against 8 µs, spent in the search and the lock count.
     - degrades lock_time once the extracted ring moves Kvco
     - A project row holds lock_us under 8 µs with every band's Kvco at ×0.7 and ×1.3 at every corner. Band 13 at slow and the re-tuned loop's shorter tail pay for it.
     - Model bench at every corner, project row lock_time_kvco_spread with the re-tuned loop (in signoff/pending). The model bench prints both figures beside lock_time now.
   * - W1
     - The room above vpre left out the search-ratio offset. Target 23.49 is searched at ratio 23, and with the converter 1% early the band fires at 910.8 MHz at vpre, so lock lies 3.2% above vpre (3.8% at 18.49). The drift bench locked at 960 MHz with the band chosen exactly and missed it.
     - blocks holding lock over temperature
     - The highest lock point lies 3.8% above vpre and the lowest the largest step and 4.3% below. Both rooms are read on the measured curve, and vpre is placed where they balance.
     - Locked row held_band_worst: the drift bench's search picks the band at 910.8 MHz for target 23.49 and at 969.6 MHz for target 23.5 with 0.5% down-spread (935.3 MHz), and finds vctrl for each held target. On the present ring it reads −100 mV at tt and stands in signoff/pending.
   * - W2
     - The drift bench ran one diagonal, (−40 °C, 1.89 V) to (125 °C, 1.71 V), where the trial's pushing cancels part of its heating. On the other diagonal both add, about 16% at slow by hand.
     - blocks holding lock over temperature
     - The held-band drift is the largest change from either end of temperature with the supply at either end to the other end, so pushing counts on both diagonals.
     - held_band_worst runs all 16 cases: four starts, two holds each at the other end of temperature, two lock points. The vco bench prints the drift on both diagonals.
   * - W3
     - The end rules were set at the slow and fast corners, the extremes only for a ring that runs slowest hot. The trial runs about 12.8% slower at ss, −40 °C and 1.71 V than at slow, so the search can end in ERROR there, and band 0 at ff, 125 °C and 1.71 V can miss range_low.
     - blocks range and search at a crossing
     - Band 13's rule at the slowest end of ss and band 0's at the fastest end of ff.
     - ``make crossings``, with the vco bench printing band 13 and band 15 at vpre and band 0 at 0.5 V, recorded in the vco document. It is run with the compensated ring.
   * - W4
     - A filter given by its pole alone can add more noise than it removes. With its pole at 100 kHz on 5 pF its own output noise at 125 °C is 8.4 nV/√Hz at 1 MHz, more than the plan allows the whole ring.
     - blocks jitter_integer
     - The filter's own output noise, its resistor included, is at most 4 nV/√Hz at 1 MHz at slow (fp/C at most 4.3 kHz/pF). The bypass passes its start charge within 0.3 µs and the switch's injection stays under 0.2 mV.
     - Jitter estimate at slow with each source's share, the filter's resistor named, and the vco_start row, with the compensated ring (in signoff/pending).
   * - W5
     - With the pump scaled to about 0.55 of its current, the ±2 fC allowed at zero phase error is a static phase offset of 0.19 ns, not the 0.1 ns that the window budget assumes.
     - degrades the lock_phase margin
     - The offset in time, the charge over the normal pump current, stays under 0.1 ns.
     - Pump bench prints ``offset_max_ns`` beside the charge, held by the project row pump_static_offset at every corner (0.014 ns at tt on the present pump).
   * - W6
     - A start row that compares with the run's own final value passes a ring whose filtered node is still 0.5% off, because with a time constant over 1.6 µs the final value is not reached in a short run.
     - degrades the search's decision point
     - Compare with a short run started from the operating point with the filtered node at the reference.
     - The vco bench's start_error_pct, whose reference run starts from the operating point, where the filtered node sits at the reference. The project row vco_start on it comes with the filtered reference (in signoff/pending).
   * - W7
     - Long, wide sources after the filter would lengthen the starvers, which already failed on the trial: at 1.2 µm and twice the width the ring ran 70% faster and the span fell to 9.6%.
     - would break the span
     - Length and degeneration go on the devices that copy the filtered reference, and the starvers stay short.
     - vco bench spans (span_min_pct) at every corner.
   * - W8
     - The loop assumed at most 10% of frequency error at loop closing, and the trial's 6.7% step at slow already gives 10.7%.
     - degrades the acquisition budget
     - The initial error follows the step rule, the largest step and 4.8%.
     - Model bench's cold starts at slow, which close the loop from the band the search picks at the corner's own steps.
