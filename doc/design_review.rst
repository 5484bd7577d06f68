Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan. Each finding below names the failing case, how bad it is, what we changed, and the test or run that covers it now. "Not yet run" means no test of this project covers it yet, and the item is on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TX stopped the forwarded clock about 1.4 word clocks after idle, before the RX had frozen and reset its dividers, so div2 could miss its reset and never wake.
     - high
     - The TX keeps the clock 16 word clocks after idle. The RX freezes and resets its dividers on a word boundary within 8, then gates tails. Exit needs no RX logic clock.
     - Not yet run (idle logic and model)
   * - R2
     - Dividers released on any of 8 edges at power-up but a fixed edge at wake, so most trainings came back rotated by 2k bits.
     - high
     - Power-up takes the wake path: held in reset while the clock is parked, released on the 2nd rising edge, the TX starting on a word boundary.
     - ``div2`` bench rows (8 releases over an input cycle, 2nd edge at tt, ss and ff); logic bench case training_release_start (8 release positions, a start phase in every quadrant, words compared at the trained latency); the wake path itself waits for the idle logic
   * - R3
     - vref and the clock receiver were slower to return at wake than the wake wait, so the first edges were missed.
     - medium
     - rx_bias stays on in idle, only tails are gated, and training and wake wait the same count.
     - ``idle`` bench at ss prints tail_enable_to_swing_ps (3805 ps on the old rx_bias, whose loop recovered in 3.7 ns; rx_bias now recovers in about 1 ns, doc/notes/rx_bias-replica.md); not yet in the model, which has no idle yet
   * - R4
     - Clock line energy was counted at data activity, and 0.9 pF was misread as 0.9 pJ, which put the total at 2.07 pJ/bit.
     - high
     - Line capacitance set by the channel fit; each clock line counted at half a cycle a bit. Budget 1.54 pJ/bit.
     - Lane prints energy by block; ``make channel-test`` states the fitted capacitance
   * - R5
     - The trim covered 3.1 to 3.6 sigma of offset, not 4.5, so a 32-seed run would miss the 15 mV row.
     - medium
     - 32-fin slicer pairs, latch 3 mV, amplifier output 5 mV, trim of 2.7 mV steps from -43 to +40 mV.
     - ``offset`` bench rows residual_mv and rail_hits at tt, ss and ff; logic bench cases calibration_failure_high and calibration_failure_low
   * - R6
     - The UI budget did not add up and left out quantisation, skew and uneven steps, and CDR dither was 3 codes.
     - medium
     - Budget rewritten with every term, duty and skew targets of 1 ps, integral gain 1/4096, votes before the gearbox.
     - ``duty`` bench rows; the model's margin_ui and bathtub (doc/plots/margin_scan_tt.png); CDR dither printed by the logic bench
   * - R7
     - The offset scan moved the data samples the phase detector uses, so the edge code drifted and could slip a bit.
     - high
     - Tracking gain after acquisition, and the edge code held through the scan and alignment.
     - Logic bench cases scan_centre_synthetic and scan_centre_tt; scan_centre_ss and scan_centre_ff are listed misses until their table sets are committed
   * - R8
     - The margin agreement row compared a noisy model figure with a noiseless transistor one.
     - high
     - The model prints a clean margin on the lane's pattern and codes for agreement.
     - margin_agreement row (the lane's margin at its own instants against the model's clean margin)
   * - R9
     - The model's timing left out the slicer's decision instant, the neighbours' crosstalk and the amplifier's delay, each larger than the agreement allows.
     - high
     - Model tables add them, and the lane prints the edge slicers' vote balance.
     - eye_agreement and margin_agreement rows; the model's tables (pulse responses with both neighbours, slicer decision instant, amplifier delay and pole); vote_balance at each corner
   * - R10
     - Half rate drove div2 at 4 GHz, outside its range, and the model had no half-rate tables.
     - medium
     - div2 range 3.5 to 10 GHz, half-rate tables at every corner.
     - interp bench at half rate (4 GHz forwarded clock, div2's and pi's half bits): interp_half_monotonic, interp_half_inl, pi_swing_half at ss; the model's half-rate tables and half_rate_errors wait for the half-rate mode
   * - R11
     - An alignment range of 0 to 15 could not follow a code wrap near its ends.
     - low
     - rx_gearbox keeps two words and aligns over 0 to 31, trained into 8 to 23.
     - Logic bench cases wrap_earlier and wrap_later, both listed misses (no elastic stage yet)
   * - R12
     - The offset bench's CPU time was not costed.
     - medium
     - Parallel seeds with short searches; CPU per bench tabled.
     - ``.ci/run`` prints its CPU and wall time; the README's CPU table

Second review
-------------

These cases were worked by hand on the plan; none was simulated by the reviewers. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A backward wrap of the data code moves the capture phase from quadrant 0 to 3, so one nibble never reaches the fixed 8-bit bus and four bits are lost before realignment.
     - high
     - An elastic buffer before the fixed-rate bus, written on the data clock, read on the fixed clock, started half full.
     - Logic bench cases wrap_earlier and wrap_later, listed misses: rx_deser has no elastic stage yet (review-code-wrap on signoff/pending)
   * - S2
     - With constant data the integral term keeps moving the phase every word, half a UI in about 2 µs.
     - high
     - The integral is added only in words that carry a vote.
     - Logic bench cases constant_zeros and constant_ones; the planted fault logic_integral_every_word
   * - S3
     - A short idle request restarts the dividers on a running clock, on an arbitrary edge, so word alignment is lost silently.
     - high
     - The TX reports clock parked and restarted, and the controller holds idle high until the first and low until the second.
     - Not yet run (idle logic)
   * - S4
     - Nothing tells the TX when to change from PRBS to the alignment word, so either the alignment times out or the scan counts false errors.
     - medium
     - A pattern-request line from RX training to the TX, carried like idle and synchronised there. The alignment time-out starts after its round trip.
     - Logic bench cases request_round_trip, request_past_round_trip and request_beyond_timeout
   * - S5
     - Margin defined as eye width passes a lane that samples 20 ps late.
     - high
     - Margin is twice the distance from the actual sampling instant to the nearer eye edge, in the model and in the lane, with the lane's instant taken from its own slicer clocks.
     - margin_agreement row; the model's margin tests with the instant moved late and early
   * - S6
     - The 25-75% rule fails correctly trimmed slicers, for example a 2 mV residual with 2 mV rms noise gives 84% ones.
     - medium
     - A slicer fails only when its trim ends at 0 or 31 with decisions still one-sided.
     - Logic bench case trim_between_steps (0 and 2 mV rms noise); calibration_failure_high and calibration_failure_low still fail as they must

Review of the first lane
------------------------

Found by reading the cells, the lane deck and its waveforms at tt, the measurement code and the signoff configuration, with short simulations of single blocks at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - tx_driver had no impedance control: 33.8, 45.4 and 63.8 Ω at ff, tt and ss, so the ss lane's amplifier eye was 170 mV and 0.42 UI.
     - high
     - Sliced legs with 4-bit pull-up and pull-down codes (22 fixed units and slices of 1, 2, 4 and 8), tx_zcal replica against a reference resistor, zcal logic trained on the model from the corner's impedance table.
     - ``tx`` bench rows driver_impedance_error, driver_step and driver_edge at tt, ss and ff; the model bench's zcal step; logic bench case zcal_synthetic and the corner zcal cases; amp_eye rows at ss
   * - L2
     - Interpolator codes bunched behind div2 (one 38.9 ps step, about ±22° INL at tt), and the old pi bench drove sine sources.
     - high
     - A 12 fF slew bank on div2's outputs into the interpolators; the interp bench runs behind rx_clkrx and div2. A slower output pole lost the 0.30 V swing at ss, so the interpolator is linearised at its pair gates instead: a resistive filter before 48-fin pairs, and a CML buffer after the mixer for the swing (doc/notes/pi-linearity.md; interp bench at ss 5.23 deg, 0.3155 V, code steps 2.7 to 5.9 ps, transistors). The mixer keeps the old loads and filter (15.4 ps at ss with the old pairs); its pole with the 48-fin pairs was not measured.
     - ``interp`` bench rows interp_monotonic, interp_inl and pi_swing at ss; the phase table of every model and lane run
   * - L3
     - div2's release raced its master latch, so the RX clocks came 125 ps apart in decks of one corner.
     - high
     - Two-stage release synchroniser; the force changes only while the master latch is opaque.
     - ``div2`` bench rows div2_start_edge_first, div2_start_edge_last and div2_start_edge_misses at tt, ss and ff; the lane prints the divider's start edge
   * - L4
     - The slicer trim was short at ss: 15 steps of 2.64 mV reached 39.6 mV.
     - medium
     - Trim inverters sized to their varactors, and the step measured at the calibration common mode: 3.09 mV at ss.
     - ``slicer`` table maker at each corner; ``offset`` bench residual_mv and rail_hits
   * - L5
     - The chosen codes missed the eye: the data slicers sampled 8.5-13.5 ps late and the edge slicers voted 66 to 0.
     - high
     - The bench's code choice is gone; codes are trained by the logic on the model from the corner's own tables, and margin is measured at the instant.
     - margin_agreement and eye_agreement rows; vote_balance at each corner
   * - L6
     - The forwarded clock's duty error was 4.4 ps at the TX pad and 3.0 ps at rx_clkrx, a 4.3° quadrature error in div2.
     - medium
     - tx_mux4's balance capacitors, which overloaded ck90 and ck270, replaced by dummy flip-flops and a dummy latch of the same cells.
     - ``duty`` bench rows clkrx_duty_error and div2_quadrature_error at tt, ss and ff
   * - L7
     - The lane cost 2921 CPU-s a corner at tt, and CI took 2066 s with the lane alone.
     - high
     - One stepped clock-path run for all codes (16 steps, four cells a quadrant apart), the bench's eight clock runs and arrival run removed, the lane deck started from zero with vref and nbias from an operating point, the offset bench's decisions from a saved operating point; CPU printed by every model and lane step; table makers shared by the model, lane, tx and interp benches (each table made once a corner); the duty rows measured in the lane, the duty bench out of CI; div2's release deck without the slicers behind its c2c cells; the phase table's TX run once and its forwarded clock replayed at the RX pads. CI took 9372 CPU-s (156 CPU-minutes) on a clean clone of b35e320 and 12085 CPU-s (201) on one of 1f6d6f8 with the same decks, so the plan's 180 is not held with margin (ci-cpu-budget on signoff/pending).
     - ``.ci/run`` prints CPU and wall time; the README's CPU table
   * - L8
     - Measurements passed bad input: compare ignored bits past the sent stream, the slicer deck printed 0 when every decision missed, energy scaled every supply by one vdd, a row cut inside a number parsed.
     - high
     - Each fails with a clear error.
     - tools/measure unit tests (make measure-test); the slicer deck's missed-decision check
   * - L9
     - Block runners wrapped signoff and swapped corner headers with sed.
     - medium
     - Every block bench is a deck or command bench of signoff/acaphi.toml, with corner decks from $SIGNOFF_HEADER only; the runners and the project's corner headers are gone.
     - The signoff run

Review of the revised plan
--------------------------

Worked by hand on the revised plan; nothing was simulated by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Wake restarted the elastic buffer at the power-up fill, so a later lock code rotated every word after wake.
     - high
     - The logic keeps the unwrapped data phase (code and wrap count) and the last start's fill, and corrects rx_gearbox's alignment by 4 bits for each entry a start moves.
     - Logic bench case lock_restart (all 64 lock codes, restarts after 270 ps each way); unit test test_write_start; wake itself waits for the idle logic
   * - P2
     - CI exceeded its CPU budget on the plan's own figures.
     - high
     - CPU table in the plan and the README; interp at ss only; faults aimed at short benches.
     - ``.ci/run`` prints CPU and wall time
   * - P3
     - The model's pulse responses came from the untrained driver.
     - medium
     - Model bench order: impedance table, zcal on the model, pulse responses at the trained codes, then the rest.
     - benches/model/model (both the model and the lane bench)
   * - P4
     - A mean fill of one entry underflowed on a backward wrap.
     - medium
     - rx_deser's three-entry buffer, started by the write start rule with the model's centring codes, so the start fill sits mid-way in the buffer's room.
     - Logic bench cases wrap_earlier, wrap_later (synthetic set) and wrap_earlier_tt, wrap_later_tt (tt cell's figures); the deser bench's four starts (deser_wrap_errors)
   * - P5
     - A short idle request woke in 47-51 word clocks.
     - medium
     - Wake counted from the withdrawn request; the clock runs about 10 words after idle.
     - Not yet run (idle logic and model)

Review of the corners work
--------------------------

Found by reading the cells, the logic, the model and the benches after the corners work, with short single-block runs. C4 to C8 and C12 were taken up by the clock-path work; C13 belongs to later work and is listed as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The offset scan took the longest straight run, so an eye across offset 0/16 was centred on one side (four codes off at tt with the data clocks skewed).
     - high
     - The scan takes the longest clean run on the circle of 16 offsets, joined across 15/0, and its centre in time from the interpolator's code steps (registers 0x20-0x2F, from the phase table); the bench's reference wraps too.
     - Logic bench skew_sweep and skew_sweep_earlier at tt, ss and ff (skew_sweep_ff listed: edge slicers in rx_deser's retime window); unit test test_training_scan; model row scan_distance
   * - C2
     - The elastic buffer could not sit in RTL on the fixed clock: a decision that moved past the select's window was never captured.
     - high
     - Each slicer output retimed onto dclk in rx_deser, a three-entry buffer written on dclk and read on the fixed clock, started from the fixed domain by the write start rule; sel is gone; rx_gearbox trained into the least-latency half of its window.
     - Logic bench wrap_earlier, wrap_later, wrap_earlier_tt, wrap_later_tt; deser_wrap bench (deser_wrap_errors) at ss and at ss with the passives at 0.8 in CI, tt and ff outside CI (0 of 24 words at each; deser-wrap-tt-ff); the lane at every corner
   * - C3
     - Latency was judged at one assumed divider release with constant RX start, deserialiser and TX delays.
     - medium
     - The TX pipeline from the pulse table's run, the RX start from the release rule that the phase table's run checks, the buffer from deser.figures; the model prints the latency at the circuits' release and the worst of the 8. The logic's line delay, the request trip and ck2's delay in the link are still constants.
     - latency row at every corner; latency_worst_word_clocks printed beside it
   * - C4
     - The clock path's random jitter is about 0.75-0.81 ps rms at ss, above the 0.7 ps the margin row assumes.
     - high
     - A jitter bench: each block's own noise at its crossing (.noise at the balanced point, default solver) over the slope from its own transient, added as a root sum of squares; pi's gates rounded by 96-fin gate capacitors behind 5 kOhm (the 20 kOhm series and 40 kOhm shunt gone); the model bench makes the same estimate at ss and prints margin_ui_measured_jitter beside margin_ui. The total is still above 0.7 ps (TX c2c, tx_mux4 and RX c2c not yet worked on).
     - ``jitter`` bench rows clock_jitter and pi_jitter_share at ss (open on signoff/pending); model bench at ss; doc/notes/jitter.md, pi-rounding.md
   * - C5
     - Tails short of their unit current; div2's swing below 0.30 V at ss with the passives low.
     - high
     - rx_bias's replica stacked as a div2 latch half (24-fin pair on the CML common mode, an 8-fin clock device, the 4-fin tail) and its loop recovering in about 1 ns; div2's latches with slvt clock devices and 48-fin pairs, in saturation. c2c, rx_clkrx, div2's clock converter and pi's buffer tails are still below vdsat.
     - ``tails`` bench rows tail_headroom and tail_headroom_passives_low (open on signoff/pending); ``div2`` bench rows div2_swing and div2_swing_passives_low; doc/notes/tails.md, rx_bias-replica.md, div2-tail-headroom.md
   * - C6
     - c2c draws current when disabled.
     - medium
     - Each c2c amplifier's mirror gates split from its diode by a switch on en and held at vdd when disabled, so no path from vdd reaches the parked sense node and the first inverter has no crowbar (a PMOS holding the mirror node alone still drew 30 µA).
     - ``idle`` bench row c2c_idle_current at ss; the bench also prints each RX block's idle current and the tail enable to full swing time; doc/notes/c2c-idle-current.md, idle.md
   * - C7
     - At half rate the interpolator bunches.
     - medium
     - A half port on pi switches a 7 fF bank onto each pair gate; the interp bench runs both modes at ss.
     - interp rows interp_half_monotonic, interp_half_inl and pi_swing_half at ss, and pi_swing_passives_low; doc/notes/pi-rounding.md
   * - C8
     - Benches share results through benches/tables/shared.
     - medium
     - benches/tables/shared and its store removed: the model, lane, tx and interp benches call each maker into their own run folder. The deser, pulse and phase makers and the offset bench were made cheaper (deser partial cells, pulse without the slicer loads, phases with KLU, offset decisions started at the clock edge and stopped once decided).
     - the signoff run of CI (README, CPU); tests/cases/tables/model_steps; still over the CPU budget (ci-cpu-budget)
   * - C9
     - The model trained on slicers with no offset, so calibration never acted in the loop.
     - medium
     - The model bench measures the eight slicers' thresholds for mismatch seed 1 in its own deck and trains on them; the lane runs the same seed on rx_amp and the slicers.
     - Model and lane benches at every corner (trims off 16 in the training trace); tests/cases/model run_cases
   * - C10
     - The trained data code landed two codes from the widest clean margin on another channel.
     - medium
     - C1's circle and centre in time, the pairing search after the scan (D3), and the landing held against the model's margin scan (doc/notes/scan-circle.md).
     - scan_distance row at every corner; logic bench skew sweeps
   * - C11
     - margin_ui at ss moved 0.290-0.304 UI with the dither record's seed.
     - low
     - The worst of 8 fixed seeds, with the spread printed.
     - Model bench margin_ui, margin_ui_spread; unit test of worst_over_seeds
   * - C12
     - Comments that no longer matched the measured figures.
     - low
     - Comments in pi.sp, div2.sp, c2c.sp and rx_bias.sp state measured figures or went (pi 0.55 mW a cell with its buffer, div2's slew bank edge about 47 ps at ss, c2c's common mode 0.48-0.51 V at ss).
     - the size comments of pi.sp, div2.sp, c2c.sp and rx_bias.sp were read when each cell was reworked, not again whole after the merge; the other cells' comments were not read
   * - C13
     - The eye is not centred on the slicers' threshold.
     - medium
     - Planned after the specification stands (threshold training).
     - Not yet run

Review of the revised plan, second round
----------------------------------------

Worked by hand on the plan revised with C1 to C13; nothing was simulated by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Three entries were too shallow if the write side started only before acquisition.
     - high
     - The write side starts again after the scan and the pair state, at the trained data phase.
     - Logic bench wrap cases and unit test test_training_align (two write starts a training)
   * - D2
     - The data-to-edge spacing moves with the edge code by up to twice the INL.
     - high
     - A quadrant's drift while tracking at every corner's tables; no spacing correction built.
     - Logic bench drift_tt, drift_ss, drift_ff
   * - D3
     - After a circular scan the phase detector could pair an edge sample with the wrong data samples.
     - high
     - After the scan a pair state probes the held edge code 4 codes late and early at up to four positions and keeps the pairing whose votes turn late, then early.
     - Logic bench skew sweeps with tracking compared; unit tests test_training_scan, test_cdr
   * - D4
     - The alignment window moved without its latency.
     - high
     - rx_gearbox trained into 24..39 of its 0..47 reach, which gives the least latency over the 8 divider releases and keeps 2 entries of room above for the start correction (doc/notes/latency-release.md).
     - latency and latency_every_release rows at every corner; logic bench training_release_start, lock_restart
   * - D5
     - The CPU table under-costed half rate and the larger rx_deser.
     - medium
     - Not met: rx_deser has 1876 devices against 926. The deser table maker is 1.6-1.8 times cheaper, a deser_wrap start about half and the lane deck about 30% by its time points, but the clean-clone CI of 8784aac took 308 CPU-minutes.
     - ci-cpu-budget on signoff/pending; .ci/run prints CPU time; every command bench but deser and deser_wrap prints its own (cpu_s_NAME_bench)

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The model sent each TX byte a ck2 cycle early; mended, the worst release reached 6.17 word clocks at ff.
     - medium
     - tx_gearbox puts the low half on serial_data at the registering edge (doc/notes/tx-register-to-line.md).
     - Rows tx_register_to_line, latency_every_release; test_gearboxes
