Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan, and a second
set of cases was found later by reading the plan against the specification. Each finding below was checked against
the plan's own numbers. The table keeps the failing case, its severity, the fix, and the test or run that covers it
now. A finding whose part is not built yet names the later work and stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In lock fref meets a phase-0 crossing, so a bench that counts phase-0 edges per reference cycle reads N-1 and
       N+1 by turns and never reports settling.
     - Serious
     - The loop bench counts phase-4 edges, which lie half a DCO period from fref in lock.
     - ``tests/test_measure.py`` (fref 2 ps either side of a phase-0 edge in a synthetic locked waveform must count
       N in every cycle) and the loop run at tt (row ``lock_counts``).
   * - 2
     - A latch on its own tail slows the ring as its current rises, so frequency fell with fine code and mode 3
       ran to a rail.
     - Serious
     - The fine DAC splits a fixed current between a source beside the pair's tail and the latch tail, so a higher
       code moves current into the pair at a fixed load current and swing.
     - DCO bench at every corner (row ``fine_rises``: frequency at fine 127 above fine 0 in every band). The logic
       bench case with a negative DCO gain that must end in cal_fail comes with gain normalisation.
   * - 3
     - GAIN reset to 0 and was read-only, so in mode 3 the filter scaled both gains by zero.
     - Serious
     - GAIN is preset on write, resets to 82 and is clamped to 41..164.
     - RTL bench cases in mode 3 with GAIN written, and with GAIN written as 0 (bounded gains), run by
       ``tests/test_rtl.py``. The loop run writes the measured GAIN.
   * - 4
     - At ss a 0.35 V swing leaves the cascoded tail in triode, so pushing approaches that of a plain tail.
     - Serious
     - Swing of 0.2 to 0.3 V, the cascode gate set by a replica of the whole stack, and the enable on the bias gates.
     - DCO bench at every corner (rows ``tail_margin`` and ``cascode_margin`` at the crossing, band 31, fine 127).
       The cell itself pushes by 0.02 GHz/V at ss (``bench/pushing.py``), so the cascoded tail holds there.
   * - 5
     - A one-sided band search leaves the lock code up to a band step above 64, and a temperature ramp then drives
       it to the rail.
     - Serious
     - Count with the fraction and end with one trial of the neighbouring band.
     - Logic bench cases ``band_edge_drift`` (model, N = 14 with the target 0.1 % below a band boundary, locked at
       -20 C and ramped to 110 C) and ``calibrate_n14``, ``calibrate_n16``, ``calibrate_n19`` (model and
       ``tb/cal_tb.sv``), which check that the band nearer fine 64 is kept.
   * - 6
     - Mode 3 from the reset presets sits at a rail with no lock, no loss and no failure.
     - Serious
     - Tracking that has not locked within 512 cycles sets cal_fail, both band ends are checked, the integrator is
       clamped while the output saturates, and the phase error saturates.
     - Logic bench cases ``mode3_presets_n14`` and ``mode3_presets_n16`` (cal_fail exactly 512 cycles after tracking
       began) and ``band0_above_3g5`` (a model DCO whose band 0 lies above 3.5 GHz), in the bench around the model
       and in ``tb/cal_tb.sv``.
   * - 7
     - TRIM and DIV writes bypassed calibration.
     - Serious
     - A change of DIV or TRIM makes calibration stale.
     - Logic bench cases ``trim_after_lock``, ``div_change_in_hold`` and ``reset_during_norm``, around the model and
       in ``tb/cal_tb.sv``.
   * - 8
     - Entering tracking after a long hold kept a stale phase error.
     - Serious
     - Every entry into tracking re-aligns the loop.
     - Logic bench cases ``hold_10000`` and ``power_down_1000`` (code within 8 LSB after, no loss), around the model
       and in ``tb/cal_tb.sv``, and the RTL entry cases (``tests/test_rtl.py``).
   * - 9
     - Integer-N lock inside one TDC bin is a dead zone of about 33 ps peak to peak.
     - Serious
     - Lock on the boundary between fraction codes 3 and 4, and a first-order sigma-delta on the fine code.
     - Loop run at tt on transistors with the logic co-simulated (row ``lock_boundary``: mean error within half a TDC
       step of the boundary) and the RTL entry cases. The 20 us model runs come with the model.
   * - 10
     - Phase spacing needs about 12 parallel instances per crossing-setting device, which triples the loop deck.
     - Serious
     - Parallel instances, merged into one device for runs without mismatch, dummy converters reduced to their input
       stage, and a timed slice before each loop run.
     - ``tests/test_merge.py`` (merged and plain ring within 0.1 % in frequency) and the loop bench's CPU print. The
       mismatch bench comes later.
   * - 11
     - dco_clk lags phase 4 by the converter delay, so the retimer's ambiguous window sits after the wrap.
     - Minor
     - fref reaches the retimer through a delay matched to cml2cmos, and the decoder corrects reads within two steps of
       the wrap.
     - TDC bench sweeping fref across DCO periods at tt, ss and ff (``decode_errors``).
   * - 12
     - The stage-delay budget contradicted the 3.0 to 5.4 GHz plan.
     - Minor
     - 23 to 42 ps over 39 to 70 band units, 29 to 95 units across trim.
     - DCO bench at ss and ff with its trim search.
   * - 13
     - Rewriting DIV with its own value dropped lock.
     - Minor
     - Only a change restarts calibration.
     - Logic bench case ``div_same_value`` (lock kept), around the model and in ``tb/cal_tb.sv``, and ``div_refused``
       for DIV written 0, 13, 20 and 31.
   * - 14
     - The noise bandwidth and the fine DAC term were understated.
     - Minor
     - Each budget term is taken from the discrete loop with its latency.
     - Later work (the budget).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loading the reference accumulator with the whole measured phase plus the lock offset makes the first error
       exactly zero at any fraction, so the loop holds the fraction it entered with and wanders across a 31 ps bin.
     - Serious
     - Re-alignment loads only the whole-cycle part (8 times the count), so the first error is 7 minus twice the
       fraction in half steps and the loop always pulls to the 3/4 boundary.
     - RTL bench entering tracking from each of the eight fractions (``tests/test_rtl.py``), and the loop run at tt
       (row ``lock_boundary``).
   * - R2
     - In lock the TDC acts as a bang-bang detector, so a bench that modulates by several TDC steps measures a
       bandwidth and peaking that the locked loop never has.
     - Serious
     - Measure bandwidth and peaking in lock with a 1 to 2 ps modulation and the estimated noise present, and add
       lock-state gains or dither where needed.
     - Rows ``bandwidth`` and ``peaking`` of the model bench, measured in lock with 2 ps of reference phase
       modulation and the corner's measured DCO noise present, worst over N = 14, 16 and 19.
   * - R3
     - One static pushing figure stands for supply pushing at 100 MHz, where the reference op-amp has little gain
       left, and the TDC pushing bench is missing.
     - Serious
     - Take pushing from a transient with the 5 mV, 100 MHz sine on the ring, buffers and all bias blocks together,
       and likewise for the TDC path, and feed both to the model.
     - The case holds, though not for the reason given. ``bench/pushing.py`` on transistors gives 8.2, 8.6 and 8.0 ps
       of open-loop supply-induced jitter at tt, ss and ff, and the pushing at 100 MHz is only 6 to 12 % above the
       static 1.9 to 2.1 GHz/V. The ring and buffers push by less than 0.06 GHz/V. About 86 % comes from the band
       and fine DACs, whose PMOS sources have no cascode, and the rest from the reference. The TDC path moves by
       0.06 to 0.21 ps peak to peak and is negligible. The DAC cascodes are now built (finding 16), and the row
       ``supply_jitter`` of the model bench carries the case, fed by the pushing at DC and at 100 MHz measured at
       the corner.

Review of the changes after the first loop
------------------------------------------

The first loop on transistors measured the supply pushing, a settling tail, the TDC interface below 4 GHz and a time
step stall at ff. The changed plan was reviewed again by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Lock-state gains chosen by the lock flag alone drop lock on a 6-code frequency step, because outside plus or
       minus half a step the TDC is linear and a fifth of the gains lets the error overshoot past the loss limit.
     - Serious
     - Once locked, lock-state gains only for a reading of plus or minus half a step, acquisition gains for any
       larger reading.
     - Logic bench cases ``frequency_step_6_codes``, ``supply_step_30mv`` and ``gear_shift`` (around the model), and
       the logic fault ``tests/faults/sticky_gear_shift.patch``.
   * - 16
     - The band DAC's NMOS copy of iref into the PMOS diode and the reference at DC kept the supply path open.
     - Serious
     - Cascode the copy with a gate referenced to vss, cascode every PMOS unit source with a gate that follows vdd,
       low-pass the input mirror, and mend the reference's own supply path.
     - ``bench/pushing.py`` split runs of band_dac and fine_dac on the second supply pin and the current of the
       input copy against vdd (doc/pushing.md). The copy itself can't go on its own pin, because its drain is the
       gate of every PMOS unit. The row ``supply_jitter`` of the model bench carries the case once the bench
       completes.
   * - 17
     - A half-step settle criterion would fail the lock rows, while the one-step criterion let a run that was still
       draining count as settled.
     - Serious
     - settle_ns keeps one TDC step, and the loop bench adds the time to half a step (printed) and the drift of the
       mean of the last 16 errors against the 16 before them.
     - ``tests/test_measure.py`` (known answer, a still-moving waveform that must fail, garbled input) and the row
       ``settle_drift`` of the loop bench at every corner.
   * - 18
     - ckr and the count register miss the interface timing below 3.5 GHz, where calibration counts.
     - Serious
     - The 0.65 and 0.70 ns figures hold from 3.5 GHz up, and from band 0 at fine 0 to 3.5 GHz count_reg must be
       valid before the capture edge less setup and 5 % derate. The retimer decides on a delayed clock and its
       second flop and the register's slave drive harder.
     - tdc bench at 3.1, 3.5, 4.0 and 5.4 GHz at every corner (rows ``tdc_decode``, ``ckr_delay``, ``count_valid``
       and ``count_slack_low``).
   * - 19
     - The ff loop deck stalled on a 6e-24 s time step as the samplers fired, and the two-run form did not apply.
     - Serious
     - The stall is a design item with its own short case (``bench/clock_window.py``). It is a NaN that one
       Newton iterate of a rejected step returns, which ngspice then carries into every retry, because it
       evaluates OSDI devices at the previous iterate (``bench/nan_retry.py`` shows it on two elements). No
       circuit change removes it. The loop deck keeps ``chgtol=1e-16`` with trap, which keeps the steps through
       the sampler firing short enough to miss it (doc/failures/loop.md).
     - ``bench/clock_window.py`` at ff and the row ``lock`` at ff, from the two-run form.
   * - 26
     - The whole loop runs took CI past the landing's time on a slower machine.
     - Serious
     - The loop deck starts from preset voltages, and a boot burst clocks the logic's reset, writes and bias wait
       before the first reference edge, so tracking begins on reference edge 4. Every corner takes the two-run
       form, and ss adds a 200 ns transistor step run for the model comparison. CI starts every bench at every
       corner at once with the other benches below the loop's priority. The DCO decks skip gmin stepping, and the
       tdc bench's phases have no breakpoints.
     - The loop bench's CPU prints and CI's time (doc/failures/loop.md).

Review of the two-run check, the logic's half cycle and the matching rule
--------------------------------------------------------------------------

The two-run form at every corner, the half-cycle path of the logic and the mismatch bench's figures were reviewed
again. Findings 31, 35 and 39 (the matching rule and CI's budget with the mismatch bench) belong to the matching work
and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The transistor check entered tracking wherever the blocks' delays put it (44.4, -45.2 and 111.7 ps), and a
       retimer change moved the ff entry past half a DCO period.
     - Serious
     - An entry run of the same deck measures the ring up to the entry edge. The fine code and the reference's delay
       then put the first tracking read on the lock point. A square kick holds the ring through the fine bias's sag
       at the start, without which its phase followed the reference.
     - Row ``check_entry`` at every corner (-0.2, 9.4 and -5.0 ps in the loop bench's runs, doc/loop.md), and the
       retimer's wider stage 2 landed with it.
   * - 29
     - The straight loop datapath cannot meet the half cycle.
     - Serious
     - Not landed yet. The restructured path comes back alone, with calibration on a registered copy of the reading,
       after the retimer's CI run.
     - The flow bench in CI's sign-off run (``setup_slack`` stands in ``signoff/pending`` with -2.12 ns).
   * - 30
     - Model agreement was measured at one corner.
     - Serious
     - Every corner's transistor run takes the step and compares 100 ns after it with the model, entered at the
       transistor's read.
     - Row ``model_agreement`` at every corner: 5.6 % at tt and 19.6 % at ff. ss misses (93.8 %), because its
       transistor loop slipped cycles after the step (``signoff/pending``).
   * - 32
     - The settling run's stand-in TDC was not fitted at the corner.
     - Minor
     - The loop bench measures the tdc level's delays at the corner with a short run (``bench/tdc_timing.py``) and
       gives them to the stand-in, whose retimer and register now have a delay each.
     - The loop bench's printed delays at every corner, and ``tests/test_tdc_timing.py``.
   * - 33
     - Benches stood outside CI for a time that CI now has.
     - Serious
     - The flow bench joins CI's sign-off run. The mismatch bench and the model's circuit fault come with the
       matching work.
     - CI's printed time and the README's table of each bench's CPU.
   * - 34
     - The step run grew as long as the whole run.
     - Serious
     - The step comes on the third edge after the entry, and the run ends 100 ns after it (about 134 ns in all), with
       the comparison over those 100 ns on both sides.
     - The loop bench's printed CPU (863 to 1323 s a transistor run) and ``model_agreement`` at every corner.
   * - 36
     - The bias filter's release makes the entry fall out of lock.
     - Serious
     - The deck already takes its fine code from the entry run's frequency. The release move comes with the bias
       filter, which is not built yet.
     - Not covered yet, the bias filter being unbuilt (``signoff/pending``).
   * - 37
     - The sign check after the step could not fail.
     - Serious
     - The error is held by the phase-4 count to the last edge before the step and must fall by half the step within
       ten cycles.
     - Row ``check_correction`` at every corner, and ``tests/test_loop_compare.py``, where a loop of the wrong sign
       fails it.
   * - 38
     - Calibration's registered copy has a cost in the lock budget and in the comparison.
     - Minor
     - Not landed yet, with finding 29.
     - ``lock_time`` and the comparison bench, once the restructured path lands.

Layout
------

Nothing analog is drawn on this kit, so there is no layout to review and no layout fault. Doubled wire loads stand in
for the layout (``make wire2x``, doc/wire2x.md).
