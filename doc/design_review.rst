Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by arithmetic. A second reading of the plan added four cases (S1 to S4), and a review of the
first transistor build added R11 to R19, a review of the logic, model and corners build added
R20 to R28, a review of the loop-gain build added R29 to R35, a review of the pump-gain
build added R36 to R43, and a review of the static offset added R44. Each finding below
holds for the plan as it stood, and the plan carries the fix. The last column says which test or
run covers it and whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2 % band step against 27 MHz of fine tuning leaves adjacent bands 22 % apart instead of
       20 % overlapped, worse at cap-high where the MIM bank grows and the varactor does not.
     - critical
     - 15 steps of about 1.3 to 1.7 % and a varactor swing of at least 1.4 steps at cap-high.
     - Bench ``vco`` rows ``lo_low_edge``, ``lo_high_edge`` and ``band_overlap`` at every corner
       (exists). The crossing runs are recorded in the Corner crossings notes.
   * - R2
     - A binary band search that keeps the lower band can leave the target a whole step above the
       band's mid-tap frequency, which needs ``vctrl`` of about 1.53 V.
     - critical
     - One more count of the neighbouring band, keeping the nearer.
     - Logic bench case ``midway_bands`` and a midway channel in the lock-time set of bench
       ``model`` at every corner (both exist).
   * - R3
     - Waiting for the accumulator state floor(q/2) never ends at 0/4 and 8/20, so 49 of 174 legal
       settings never enter gated mode.
     - critical
     - Compare where the accumulator holds g floor(q/(2g)) with g = gcd(s, q), and g = q for s = 0.
     - ``tb/tb_accum.sv`` at 1/4, 1/20, 0/4, 8/20, 2/6, 7/10, 3/8 and every s < q for q = 4 to 20
       (exists, run by ``tests/test_rtl.py``). Logic bench cases ``gated_0_4``, ``gated_8_20`` and
       ``gated_2_6``, and 0/4 and 8/20 in the lock-time set of bench ``model`` (exist).
   * - R4
     - A divider lagging by more than 5 ns less the pulse width is high when Change opens, so
       ``dn`` runs for up to q reference periods the wrong way.
     - major
     - The linear range of about 2.4 ns is stated, and the first gated comparison with ``wide``
       high returns the loop to ungated mode.
     - Detector bench case with a 3 ns lag printing the wrong-way charge, and logic bench case
       ``gated_fallback`` (exist).
   * - R5
     - Counting LO cycles gives 20.5 counts at the lowest gain, so the trim error reaches 23 %, and
       code 273 overflows 8 bits at q = 20.
     - major
     - Count VCO cycles, put N in the trim, clamp the code at 255.
     - Model rows ``bandwidth_q4``, ``bandwidth_q10`` and ``bandwidth_q20`` and logic bench case
       ``lowest_gain`` (exist; the bandwidth rows miss, see R15).
   * - R6
     - A T/2 delay on the continuous loop gives 52.7 degrees at q = 20 where the sampled loop gives
       63 to 66 degrees, and had forced C1 = 84 pF.
     - major
     - Bandwidth and margin from the exact sampled loop, C1 about 54 pF with the zero at 80 kHz.
     - Model phase-margin rows and unit tests of the sampled-loop code against closed forms
       (exist).
   * - R7
     - With the zero at 51 kHz acquisition takes about 12 µs and the taps can't slew the filter,
       so lock took 27 to 29 µs against 30 µs.
     - major
     - Zero at 80 kHz, 9 µs budgeted for acquisition, the taps buffered onto the filter.
     - Model row ``lock_time`` (exists). The tap buffer's settling is printed by the
       ``filter_bias`` bench (exists).
   * - R8
     - ``measure`` runs in both ``model`` and ``loop`` at every corner, so the CPU budget was a third
       of the real one and ``loop`` at tt overran the default 30 minutes.
     - major
     - Each bench holds its own time, ``loop`` carries its own ``minutes``.
     - The wall time of the bench ``loop`` at tt, taken from the CI sign-off run, in the README's
       results. It is well over the plan's budget, because the whole transistor loop costs about 3 s
       of one core per simulated ns. That figure was stale: the whole transistor loop costs about
       1.2 s of one idle core per simulated ns at tt and about twice that with every core busy.
   * - R9
     - ``CHANNEL`` accepted N outside 17.0 to 17.8, ending as a band end-stop error.
     - minor
     - Settings outside the range are not applied and ``cal_error`` reports a range code.
     - The accumulator holds its state and ``arm`` low for q outside 4 to 20 or s >= q
       (``tb/tb_accum.sv``, exists). Logic bench case ``bad_channels`` writes six settings out of
       range and checks ``cal_error`` 5 (exists).
   * - R10
     - A spur at the -40 dBc limit adds about 2.6 ps of integrated jitter on its own.
     - minor
     - The jitter row is random jitter from the noise estimate, spurs are reported apart.
     - Bench ``model`` prints the jitter estimate at typical and the gated and ungated spurs apart
       (exist).
   * - S1
     - Lock asserted after eight clean gated comparisons while the LO is still about 540 ppm off,
       because the slow closed-loop pole near 105 kHz has not settled.
     - major
     - Lock only after ``wide`` has stayed low for about 6 µs in gated mode, and a model assertion
       that the LO is within 20 ppm whenever ``lock`` is high.
     - The sequencer's settle counts and the model's lock assertion, counted in
       ``model_assertions`` (exist).
   * - S2
     - A ``wide`` flag that is only a pulse clears before the logic samples it at the falling
       reference edge, so errors of 1 to 2.4 ns pass as good comparisons.
     - major
     - ``wide`` holds the result of the latest comparison until the next one ends.
     - Detector bench cases at 1.5 ns lead and lag and at 0.3 ns, sampled at the falling reference
       edge (exist).
   * - S3
     - Offset, spur and bandwidth judged near 0.85 V can pass while channels that lock near 0.4 or
       1.3 V fail, because the pump's currents and the varactor's slope move with ``vctrl``. The
       varactor case holds: in band 8 at tt the local gain at lock is 1.1 to 1.4 times the gain
       between the 0.45 and 1.25 V taps (schematic VCO bench and loop bench preset).
     - major
     - The detector bench runs at 0.4, 0.85 and 1.3 V and reports the worst offset. Bandwidth and
       margin are to be computed with the highest and lowest local Kvco.
     - Detector bench (exists), and the model's bandwidth and margin at the highest and lowest
       local gain over 0.4 to 1.3 V (exist; they miss, see R15).
   * - S4
     - Calibrated cold and warmed to 85 °C, the control voltage runs out within the chosen band and
       reacquisition in the same band ends in ``cal_error``. The case holds: at typical process, band 8
       with the filter preset to 0.85 V runs at 1743.6, 1729.5 and 1718.3 MHz at -40, 27 and 85 °C
       (schematic VCO, ``vco_point`` of the loop bench run at each temperature), a drift of about
       one band step over the range.
     - major
     - After a failed reacquisition the sequencer restarts once from band search, and the VCO
       drift is budgeted from its bench at both temperature ends.
     - Logic bench case ``warm_up``, which calibrates and then warms the model's VCO (exists).
   * - R11
     - The pump's pfet bias ``vbp`` comes from a diode fed through a cascode whose gate ``vcn`` is
       made by a device that ``vbp`` drives, so ``vbp`` at the supply with ``vcn`` low is a stable
       dead state. From a 1 µs supply ramp at tt the pump stayed in it, and the loop runs, which
       started under ``uic``, ran with the source half off.
     - critical
     - A start-up in the pump that pulls ``vbp`` down while a unit copy of the array carries less
       than a fixed share of the reference, and is off at the operating point. The loop runs start
       from an operating point with the dividers' dynamic nodes held, without ``uic``.
     - Bench ``startup`` from a supply ramp at every corner, a row for each bias loop; and in every
       loop run the check of ``vbp``, ``vcn`` and ``iref`` against their operating point at the
       first gated comparison, within 10 mV.
   * - R12
     - Ten cycles from a lag alone passed with the pump's source half dead.
     - major
     - Ten cycles from a 0.5 ns lead and from a 0.5 ns lag, both of the right sign and within a
       factor of 2 of the code times the lags.
     - ``ten_cycles_correction`` at every corner, with both ratios printed (exists). The same
       runs give the pump's gain and fixed charge in the loop, which showed the charge that the
       pump's sum nodes shared with ``cp`` (see the design failures).
   * - R13
     - The bench ``loop`` carried ``minutes = 150`` against CI's limit of 120 minutes, and a second
       alignment pass reran the whole settling run.
     - major
     - Alignment on the short runs only, one settling run with its C1 node preset against the
       loop's slow mode and its length from the loop model, the ten-cycle runs side by side. The
       settling run starts after two probes, beside the ten-cycle runs, and its length allows for
       the static lag that they measure later.
     - The wall time of each bench from signoff's log, in the README. The bench ``loop`` took 23.2
       minutes at tt and 46.6 and 45.8 at ss_hot and ff_cold in the CI run of commit 38b4131, so it
       carries ``minutes = 70`` and the target stays in ``signoff/pending``.
   * - R14
     - ``vctrl`` carries about 0.14 V peak to peak at twice the VCO frequency, coupled from the
       tank through the varactor wells.
     - minor
     - Printed by the bench ``vco``. It is locked to twice the carrier, so it puts no sideband at
       the 5 MHz comparison offset and the spur model leaves it out. A local capacitance at the
       wells was weighed and not added (see the VCO notes).
     - Bench ``vco`` figures ``vctrl_ripple_mv`` and ``vctrl_ripple_harmonic``, and the spur rows of
       bench ``model`` (exist).
   * - R15
     - The trim divides by the gain between the taps, while the loop runs at the local gain where it
       locks, up to 1.4 times higher, so the bandwidth comes out high.
     - major
     - A varactor whose gain is flat between the gain taps (R20), so the tap-to-tap gain is the
       gain at every lock point. The small step about the acquired ``vctrl`` was not built.
     - The loop bench prints the gain at the lock point beside the gain between the taps (exists).
       The model's bandwidth rows at every lock point of q = 4, 10 and 20 (R20, exist).
   * - R16
     - Sampling the 6-bit ripple counter while it counts catches a ripple in flight in about 0.4 %
       of samples, one count error of 64.
     - critical
     - Count the falling edges of ``count_q5`` through its synchronizer and read the six bits only
       after ``count_en`` has fallen.
     - Logic bench case ``count_at_wrap`` and the lock-time set of bench ``model`` (exist).
   * - R17
     - With a negative Kvco the gain count taken as high tap minus low tap is negative, so every
       start ends in ``cal_error``.
     - major
     - The gain count is count(0.45 V) minus count(1.25 V), and Kvco carries its sign everywhere.
     - Logic bench case ``lowest_gain``, the lock-time set of bench ``model``, and the fault
       ``gain_sign`` (exist).
   * - R18
     - Eight quiet gated comparisons come while the LO is still 231 ppm off, and acquisition starts
       at zero phase error, so the gated switch and ``lost`` act on a loop that has not settled.
     - major
     - Settle times from the loop model at the worst corner with ``wide`` low throughout, and
       ``lost`` only after ``lock`` was asserted.
     - The model's ``lock_time`` row and its lock assertion (exist).
   * - R19
     - A temperature drift after calibration or a channel hop of 2.8 steps leaves ``vctrl`` at a
       rail, and reacquisition in the same band times out.
     - major
     - Every channel write restarts from the band search, and a failed reacquisition does too.
     - Logic bench cases ``channel_hop`` and ``warm_up`` (exist).
   * - R20
     - The varactor's gain is bell-shaped, so over the lock points the local gain varies 2 to 2.9
       times while the trim measures a half-range secant, and the loop runs at 240 to 602 kHz.
     - major
     - Five varactor segments a side with their wells on supply taps (gain within 4 to 9 % over
       1.5 band steps), gain taps at 0.25 and 0.639 of the supply that bracket every lock point,
       the trim from the whole tap-to-tap count over 320 cycles, and ``TRIM_A`` set again.
     - Bench ``vco`` figure ``kvco_spread_pct`` and its row ``kvco_flatness``; the bandwidth and
       phase-margin rows of bench ``model`` at the lock point of every channel of q = 4, 10 and
       20, with the worst of all 174 channels printed beside (exist).
   * - R21
     - At ff_cold the tuning curve turns over below about 0.47 V, and acquisition drives ``vctrl``
       there, where the loop's feedback reverses.
     - critical
     - The segments' gates sit on ``vctrl`` with source and drain at vss, so each segment only
       rises in capacitance with ``vctrl`` and the curve falls from 0.05 V to vdd - 0.05 V.
     - Bench ``vco`` figure ``vctrl_monotonic_min_v`` and its row ``kvco_monotonic``; the model's
       curve over 0.05 V to vdd - 0.05 V with ``vco_falling_from_v``; the acquisition case of
       bench ``loop`` at ff_cold from the low tap (exist).
   * - R22
     - The pump delivers 0.56 to 0.90 of its code by corner, and a code step kicks its bias by up
       to 190 mV.
     - major
     - Current steering at the drain between the output path and a dummy path into the dump node,
       saturated output switch pairs, a Miller capacitor sized for the reservoir.
     - Rows ``pump_delivered_fraction`` (bench ``loop``), ``pump_code_step_q4`` and
       ``pump_code_step_q20`` (bench ``detector``) (exist, missed in the CI run of commit 19b1be3).
       Four design attempts are recorded in the design failures; the third and fourth met the code
       step in the detector bench but not the offset margin or the fraction, and were not taken.
   * - R23
     - The transistor loop runs at a code the logic never produces.
     - major
     - The loop bench runs the logic's calibration on its own transistor VCO runs at the corner:
       a copy of the band search on mid-tap runs, the gain counts from runs with the filter held
       at the two gain taps through its force switch, and the code from ``lisfrac_trim`` itself
       in Icarus with ``TRIM_A`` read from the RTL. Every count is followed both ways, and the
       likeliest band and code are used unless they hold half the chance or less. The
       behavioural settling run's length comes from the loop model at that code.
     - The bench ``loop`` prints the band, the counts and the code beside the replay's code and
       fails when they differ (exists). Design runs at commits 7035ace and 444b700: band 7, 11
       and 3, code 17, 16 and 18 at tt, ss_hot and ff_cold, equal to bench ``model``'s, with
       every row of the bench met.
   * - R24
     - Ungated acquisition and the gated switch have never run on transistors.
     - major
     - The ``QUIET`` register (the lock detector's wait, reset 800 cycles) joins ``SETTLE``, so
       every wait of the start-up sequence can be shortened. A start-up deck with the whole
       ``lisfrac_ctrl`` in d_cosim entered ungated acquisition 13 cycles after ``enable`` in a
       design run at tt, but the start wait forces the filter toward the mid tap, and no gated
       switch came within 1.5 µs. In the real-number models the sound ``lock`` from stored
       calibration needs ``QUIET`` of 500 cycles or more and comes at about 7.4 µs (see the
       design failures).
     - Logic bench cases ``preset_1_4``, ``preset_1_4_short`` and ``mid_1_4_short`` (exist; the
       two short ones are listed misses). ``lock_flag_typical`` from a start-up run (not built).
   * - R25
     - Stale ``wide`` samples from ungated comparisons reach the sequencer after the switch.
     - major
     - The sequencer ignores ``wide`` for the synchronizer's two cycles after ``ungated`` falls.
     - Logic bench cases ``stale_wide_1_4`` and ``stale_wide_3_8`` at ff_cold's ``wide`` window
       with a 0.3 ns ungated lag, run with the tt, ss_hot and ff_cold parameter files (exist).
   * - R26
     - The static-offset row is measured with loads the product does not have.
     - major
     - The detector bench drives ``loop_filter`` from the pump and feeds the pump from ``bias``.
     - ``static_phase_offset`` of bench ``detector`` with its 20 mismatch samples (exists).
   * - R27
     - The lock time rests on one release phase a channel and a curve cut at 0.4 V.
     - minor
     - The lock time over four release phases a channel and the hops 1/4 to 13/20 and back, on a
       curve over 0.05 V to vdd - 0.05 V.
     - ``lock_time`` of bench ``model`` (exists).
   * - R28
     - The loop model behind ``model_agreement`` takes the filter and pump line of tt, and CI's
       time has no room for layout and flow.
     - major
     - The loop bench fits the filter at its own corner and takes its own pump line. The settling
       run at tt runs beside the ten-cycle runs, the bench ``loop`` at tt keeps normal priority
       while the other command benches run lower, and the model bench runs three processes. The whole CI run of commit 38b4131 took 72.9
       minutes and about 465 CPU minutes, over the 60 minutes and 400 CPU minutes aimed for.
     - ``model_agreement`` at every corner (exists). The loop model now takes one charge a
       comparison from a curve through six ten-cycle runs, because one averaged gain missed the
       pump's bend at ff_cold. The wall time of each bench in the README.
   * - R29
     - The start-tap rule doesn't do what its comment and the README say, and the nearest tap was
       slower in a patched trial.
     - minor
     - The rule as built is kept, because it is the faster one (worst lock 28.01, 27.06 and
       27.25 µs against 28.40, 28.83 and 28.00 µs for the nearest tap at tt, ss_hot and
       ff_cold, channel set of bench ``model``, real-number models, patched copy): a start fast
       of the target pumps the wrong way first, because the PFD leaves the high-tap count in the
       state a slow VCO gives. The code and the README now say that acquisition starts from the
       mid tap when its count is below the target and from the high tap otherwise.
     - Logic bench cases ``tap_1_4_below``, ``tap_1_4_above``, ``tap_1_20_below`` and
       ``tap_1_20_above``, and ``lock_time`` (exist).
   * - R30
     - The bandwidth rows are met on a pump gain 18 to 25 % below the pump's gain at lock.
     - major
     - Bench ``model`` sweeps gated comparisons through the detector's product deck at the
       lowest, a middle and the highest code its replay gives over the 174 channels, coarse at 0
       and ±50 and ±100 ps and then at five leads about the static lag, and takes the slope and
       fixed charge near the static lag with the corner's iref/5; the loop model and the
       real-number pump interpolate them over the code. ``TRIM_A`` went from 669 to 522, centred
       on that gain over every lock point at the three corners. The pump's bend itself is not
       repaired (five attempts in the design failures).
     - The bandwidth and phase-margin rows of bench ``model`` (exist, met in the CI run of
       commit 968e675 at 338 to 471 kHz over all channels). ``model_agreement`` with a sampled
       pump curve from the loop bench's own ten-cycle runs (exists).
   * - R31
     - The pump's delivered-fraction row divides by a nominal 4 µA that the design never promised.
     - minor
     - The row is the slope within 25 ps of the static lag against code × the corner's iref/5,
       the worse of the lowest and highest swept codes, from the same sweep.
     - ``pump_delivered_fraction`` from bench ``model`` (exists, missed at every corner: 1.213,
       1.117 and 1.355 in the CI run of commit 38b4131).
   * - R32
     - The static-offset row runs at code 175, where the logic's q = 20 codes are 98 to 130.
     - major
     - The detector bench holds the offset and its 20 samples at the lowest q = 20 code of the
       replay at its corner (76, 75 and 83 at tt, ss_hot and ff_cold with ``TRIM_A`` at 522),
       a committed constant, and prints the code-175 figure beside it. Bench ``model`` fails when
       its replay gives a lower q = 20 code than that constant.
     - ``static_phase_offset`` of bench ``detector`` with its 20 samples, and the code check of
       bench ``model`` (exist, met in the CI run of commit 38b4131: 11.1, 35.8 and 7.1 ps at tt,
       ss_hot and ff_cold, and 35.2 ps over the samples).
   * - R33
     - The planned start-up run on transistors can't fit in CI time.
     - critical
     - The ``SETTLE`` register (start wait, acquisition and gated settle counts, reset 100, 500
       and 350 cycles) and a stored-calibration mode: with both overrides the sequencer goes from
       the start wait to ungated acquisition at the stored band and code/q, about 14 cycles after
       ``enable`` at the shortest wait. ``lock`` also waits for 800 cycles without a wide
       comparison, because short counts gave a lock 21 ppm off, so a sound ``lock`` can't come in
       the planned 1.2 µs; the transistor start-up run is not built yet.
     - Logic bench cases ``stored_1_4``, ``stored_1_20``, ``stored_reach`` and their ``_short``
       forms at 8, 40 and 25 cycles; ``stored_lock_us_q4`` and ``_q20`` of bench ``model`` at
       every corner (exist). ``lock_transistors_typical`` and ``lock_flag_typical`` from the
       start-up run (not built).
   * - R34
     - The VCO's tuning data come from runs whose wells have not settled.
     - minor
     - The VCO deck starts the wells and band-switch nodes at twice their operating point less
       their mean over three tank cycles of a 15 ns first run, and the loop's preset deck starts
       the tank and ``top`` at their running means.
     - ``bench/vco_settled.py`` against 1 µs runs in band 8 at 0.40, 0.85 and 1.30 V: within
       165 ppm at every corner (design runs of commit 0bf8a23, not in CI); the figures of bench
       ``vco`` and the model's grid (exist).
   * - R35
     - The channel harness hangs on a refused channel write, and acquisition leans on an
       unmeasured pump compliance.
     - minor
     - Every wait of ``tb/tb_channels.sv`` is bounded in reference cycles and every Icarus run
       has a time-out; bench ``model`` runs the refused hop 1/20 to 19/20. The detector bench
       and the model's parameter runs measure the pump's charge per half with ``cp`` at 0.1 to
       0.4 V, and the real-number pump takes that table.
     - The refused hop in bench ``model``'s channel runs (``cal_error`` 5, 1/20 held, no cycle
       out of lock) and the compliance figures of bench ``detector`` (exist).
   * - R36
     - ``lock`` can assert more than 20 ppm off at register values the logic accepts, because
       the quiet count ran from acquisition.
     - critical
     - ``QUIET`` counts reference cycles from the gated switch, any wide comparison restarts it,
       and ``lock`` waits for it and the gated settle count. ``SETTLE`` and ``QUIET`` refuse
       with ``cal_error`` 6 any count below the least values of ``make lock-minima`` (start wait
       48, acquisition 480, gated settle 300 and ``QUIET`` 300 cycles), the shortest sound over
       the channel set at the three parameter files. ``QUIET`` resets to 350 cycles.
     - Logic bench cases ``minima`` and ``minima_long`` at the three parameter files, and the
       former listed misses and ``_short`` cases, whose counts are now refused (exist);
       ``lock_time`` of bench ``model``; the sweep's table in the README (design runs).
   * - R37
     - Stored calibration outlives its channel, and a stale one is retried until the 64 µs
       time-out.
     - major
     - A start takes the override enables and clears them, so a ``CHANNEL`` write without a new
       ``TRIM`` write calibrates in full. ``TRIM`` [15:14] holds the start tap, read back in
       ``CODE`` [9:8]. A stored start with no lock within 2400 cycles falls back to a full
       calibration.
     - Logic bench cases ``stored_hop``, ``stored_channel``, ``stored_reach`` and
       ``stored_reach_short`` (exist). Bench ``model`` prints ``stored_lock_us``, the worst
       relock from stored calibration over its whole channel set (exists).
   * - R38
     - ``force_ungated`` written while locked keeps ``lock`` through the mode change, and
       clearing it never returns to gated.
     - major
     - Either change while locked drops ``lock`` without setting ``lost`` and goes to ungated
       acquisition or to the gated switch. The forced-ungated loop settles for the same counts
       before ``lock``.
     - Logic bench cases ``ungated_set``, ``ungated_clear`` and ``force_ungated`` (exist).
   * - R39
     - A refused channel written before ``enable`` is forgotten, and the reset channel locks
       with ``cal_error`` 0.
     - major
     - A refusal stands in ``cal_error`` 5 until the next valid ``CHANNEL`` write and holds off
       every start. The channel harness reports a refused cold start as a refusal and names
       the channel the logic holds.
     - Logic bench case ``refused_before_enable`` and the refused cold start of 17/19 in bench
       ``model`` (exist). The bring-up code's cases (not built).
   * - R42
     - The committed tt parameter file was older than the README's tt figures, and the pump
       sweep fitted its slope against the lead set at its sources.
     - minor
     - The sweep fits the static lag, the slope and the fixed charge against the lead measured
       from ``div_g`` to ``ref_g`` at every comparison, which differs from the lead set at the sources by
       -0.57 to +0.87 ps. ``TRIM_A`` went from 522 to 516, centred on the refitted files, and
       the detector's offset codes to 79, 75 and 82 (78, 74 and 81 at today's 509). Each
       committed parameter file names the run that wrote it in its first line.
     - ``tests/test_model_params.py`` checks each file's first line, its swept codes against the
       replay at the ``TRIM_A`` in use, and the offset codes (exists).
   * - R44
     - Offset samples drawn at tt alone, with ``div`` through 300 Ω unloaded, hid a miss at ss_hot.
     - major
     - ``div`` driven and loaded as in lisfrac, offset read at the ports, half a q = 20 period apart.
     - Bench ``detector``, ``static_phase_offset_corners`` (exists). At the crossing ss_rc_low,
       20 samples of ``bench/crossings.py --samples 20``, run by hand outside CI, which miss
       (70.2 ps; pending ``crossings``).
   * - R45
     - The pump's slope was swept at three codes with ``div`` through 300 Ω,
       interpolated across q, and taken as the line over 25 ps.
     - major
     - Sweep each row q's codes and the q = 20 extremes, ``div`` driven as in lisfrac; take the
       slope at the lock point.
     - Bench ``model`` row ``bandwidth_q20`` (exists).
