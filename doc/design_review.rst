.. ==============================================================================
.. design_review.rst : findings of the plan's design reviews
.. ==============================================================================

Design review
=============

1. Scope
--------

The plan of the lane was reviewed before design work by reviewers who had
only the specification and the plan. Each finding below gives the failing case
they worked through, its severity, the fix taken into the design, and the test
or run that covers it. Where the part that a finding concerns is not built,
the run is marked "not yet run" with its reason, and the part stands in the
pending list of the sign-off configuration. No limit was eased.

2. First review
---------------

The first review found the ten faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one-sigma offset of the low-pass pair (about 7.5 mV) reaches the ADC
       three to five times larger. Comparator cal shorted the summer, so
       nothing removed it, and 30 mV of offset left about 1 LSB of eye.
     - serious
     - Offset DAC in ctle_sum (os[5:0]), offset cal with the pad pair shorted
       by rx_term (zero_en) and nulled on comparator 3, then a slow background
       loop. Mismatch on every front-end device in the lane and the model.
     - rx_offset runs the offset cal and the background loop, and bench
       logic's offset_fail and lf_offset cases cover it. The mismatch draw is
       built; the lane and the model run without it (pending row
       lane-mismatch).
   * - R2
     - Trim at zero differential nulls the comparator offset only. The
       reference pair's gain error leaves 6 to 15 mV at the outer thresholds,
       over the 12 mV row.
     - serious
     - In cal the ladder stays on and each comparator's inputs switch onto its
       own taps (cal_en), so the trim nulls the error at the real threshold.
       The cal switches match the signal switches, and a servo holds the
       ladder's midpoint on the ADC input's common mode, since the trim holds
       only where both were equal.
     - make adc-bench (schematic, ten seeds a corner, outside the sign-off
       run): worst trimmed error 5.49, 5.96, 9.67, 4.40 and 3.98 mV at tt,
       ss_hot, ss_cold, ff_cold and ff_hot; pending rows adc_offset_trimmed
       and adc_seeds for the sign-off run.
   * - R3
     - Trim codes trained on the model did not fit the lane, because ngspice
       draws its random values in parse order and the same seed gave the lane
       other offsets.
     - serious
     - Project code draws delvtrand for every device from the seed, keyed by
       instance path, into one include read by the adc bench, the model and
       the lane. A device without a value fails the deck.
     - tests/test_mismatch.py (same seed repeats, keys unique, a missing
       device fails, sigma by fin count). The kickback and adc benches read
       the draw, and the adc bench ran ten seeds at every corner on it; the lane's
       check of its comparators' offsets against the model's exists behind
       --mismatch and has not run, so the lane runs without mismatch
       (pending row lane-mismatch).
   * - R4
     - The FFE +1 tap, updated on cursor 2 by the plain sign-sign rule, has
       positive feedback because h1 is negative, and runs to its limit.
     - serious
     - The +1 tap's update is multiplied by -sign(h1) and enabled after
       lf_gain and the DFE tap settle.
     - rx_adapt keeps the rule, and ffe_post adapts only while lf_gain rests
       at an end (F4 below). Bench logic's lf_start cases and the model
       stage's training of the logic at every corner (training_time).
   * - R5
     - Meeting the PRBS row first on behavioural stand-ins would make it a
       met row that the first transistor lane could then fail for good, and a
       stand-in figure would be labelled as schematic.
     - moderate
     - Stand-ins only behind a make target outside the sign-off
       configuration. The PRBS rows stayed pending until the transistor lane
       passed.
     - tests/test_netlist_rules.py fails any listed cell or parent that holds
       B, E, F, G, H, V or I sources, ideal switches, XSPICE models or
       MOSFETs off the kit's models, any local net without its cwire
       capacitor, and any R or C without rfac or cfac (make test).
   * - R6
     - With the outer level at 100 mV and a 12 mV threshold error, the tail
       at 1e-12 crosses a threshold and the quantised eye is 1 LSB, and
       nothing held the level.
     - serious
     - Outer level 120 ± 10 mV held by an AGC on pk_gain, tail budget of
       35 mV, the quantised-eye rule, transmitter swing defined into a
       matched load.
     - The model stage prints the eye with its level, tail and noise gain
       (bench model, every corner), with the AGC of rx_adapt in the
       training.
   * - R7
     - Two PRBS7 periods, a long run inside the lane bench and unvectorised
       model work came to more CPU time than the 120-minute limit allows.
     - serious
     - One PRBS7 period behind a short preamble, at most 300 bits a corner.
       The lane bench skips the long run.
     - The lane bench prints its bits simulated (176 at every corner). A
       whole sign-off run took 82 CPU minutes, 922 s of wall time on 8 cores
       (signoff run signoff/lane.toml). make cpu-time times the same run on
       two cores. Not yet run on two cores, where it needs at least 41
       minutes.
   * - R8
     - Compression taken from a dc sweep misses 5 to 23 % compression at
       4 GHz, where Cs bypasses Rs, so the model overstates the level.
     - moderate
     - The front end is characterised by transient pulse responses at the
       bench amplitude, both polarities. ctle_pk is sized for less than 5 %
       compression at the pad's peak.
     - Model stage of the lane bench (pulse responses of both polarities).
       Bench ctle prints pk_compression_pct, held below 5 % by the project
       row pk_compression (2.76 % at the slow corners).
   * - R9
     - The model's best phase was put on the bench clocks, but the
       comparators decide 30 to 60 ps later, which halves the cursor-0 level.
     - serious
     - The block simulations measure the clock-path delay at every corner,
       and the lane bench moves ck0 and ck180 earlier by it.
     - The lane bench prints clock_path_ps and phase_ps at every corner
       (23.9 ps and 1795 ps at tt). The lane meets prbs_corners with it.
   * - R10
     - A trim of ±48 mV is 3.2 sigma at 4 fins: one comparator in six runs
       can't be trimmed, which sends the sequencer to fail.
     - moderate
     - 6 bits at 3 mV, range at least 4.5 sigma of the raw offset at the
       corner with the smallest step.
     - The comparator bench prints trim_range_mv and trim_step_mv (make
       adc-cmp). Bench logic's trim_fail case takes a comparator beyond its
       range to the fail state. Not yet run: the raw offset over seeds
       (adc bench).

3. Second review
----------------

A second reading of the plan against the specification found the four cases
below. Nothing was simulated for them before the design work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - An AGC that switches Rs moves the 4 GHz gain by only about 1.1 dB over
       the codes that keep 6 dB of boost, because Cs bypasses Rs there. The
       termination's spread alone moves the pad signal by 1.8 dB, so the AGC
       rails or gives up the peaking.
     - serious
     - ctle_pk keeps Rs and Cs fixed and sets its gain by the number of
       identical degenerated slices switched on (4 + pk_gain), so the boost
       does not move with the code.
     - Bench ctle prints peak_boost_db as the worst over all eight pk_gain
       codes (row peaking_boost) and pk_range_4g_db, the 4 GHz gain span
       over the codes, held by the project row pk_gain_range (at least
       6 dB at the slow corners).
   * - S2
     - The allowed outer level of 110 mV leaves 30 mV between the level and
       the next threshold, less than the 34 mV tail, so the eye falls to
       1 LSB at an amplitude between corners.
     - serious
     - The AGC of rx_adapt starts at 0 and steps pk_gain up while more than
       half of the transitions read inside the outer thresholds, so it
       settles on the lowest code that lifts the outer level onto them (F1
       below).
     - Bench logic, cases agc_ss_hot and agc_tt_comparator6, every pk_gain
       code visited with its eye.
   * - S3
     - Offset cal runs at the starting lf_gain, adaptation then raises the
       low-pass gain and with it the uncorrected offset. The AGC sets signal
       plus offset to 120 mV, and once the offset loop removes the offset in
       run the outer levels sit 12 mV from the thresholds.
     - serious
     - The offset loop runs during adaptation and settles after the last
       lf_gain change, before pk_gain freezes. A training case with large
       low-pass offsets of both signs.
     - Bench logic, cases lf_offset_plus and lf_offset_minus (a low-pass
       offset of plus and minus 4 mV a code).
   * - S4
     - Codes trained at -20 °C are frozen while the board warms to 105 °C.
       gm falls with temperature at a fixed iref, the outer level drops to
       about 100 mV and the eye to 1 LSB. Every row trains afresh at its own
       temperature, so none shows it.
     - moderate
     - The AGC and the adaptation loops keep running slowly in run. A model
       case trains at one end of the temperature range and checks the eye at
       the other without a reset.
     - Bench logic, case temperature: trained on the ss_cold plant, then
       the ss_hot plant swapped in without a reset.

4. Review of the first lane
---------------------------

The first lane as built was reviewed by reading its netlists, benches, model,
logic and tests, and by a whole sign-off run at its commit. The findings are
below, in the order of the review. Runs named "bench X" are benches of the
sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The lf_gain loop voted on the tail over cursors 3 to 10, which kept one
       sign at every code, so training railed at 15 with 9 to 47 mV of
       residual ISI, and at ff_cold the trained code gave 1.375 LSB where
       code 1 gave 2.0.
     - serious
     - lf_gain adapts on cursor 2 of the equalised output in rx_adapt. The
       low-pass path was redesigned (gm-C filter, steered lf_gain units) and
       its range centred on the cursor-2 null. The +1 FFE tap is held at 0
       while lf_gain rests inside its range.
     - tests/test_loop_training.py (a synthetic null at code 9, trained
       within two codes of it from lf_start 0 and 15). Bench model prints
       lf_gain, cursor2_mv and isi_mv at every corner, held by
       eye_equalised and the project row residual_isi. Bench logic's
       lf_start cases, ten seeds each. make lf-sweep searches the null at
       one corner; it was run at tt.
   * - L2
     - ctle_lpf was a resistor-loaded pair whose pole was R C, not the gm-C
       filter of the specification.
     - serious
     - ctle_lpf is a gm-C filter: the pole is the transconductance of the
       diode-connected loads that fc selects over a fixed capacitance.
     - Bench ctle prints the -3 dB corner at every fc code
       (lpf_corner_fc0_mhz to lpf_corner_fc3_mhz) at every corner it runs.
   * - L3
     - The trim's three LSBs were capacitors below one wire load, the trim
       was not monotonic at ss_cold and left gaps up to 9 mV.
     - serious
     - Redundant trim with sub-binary weights: bits 5 to 3 steer reference
       devices, bits 2 to 0 are varactors of 4 to 6 fins whose steps are fin
       differences, so no element is smaller than a wire load. Gaps 3.25 to
       5.13 mV at cwire 0.15 fF; at 0.30 fF 6.63 mV at ss_hot remains over
       6 mV and ff_cold is not run (pending row comparator-trim).
     - Bench comparator at the five corners, at cwire 0.30 fF and at the six
       crossings (trim_gap_mv, trim_reversals, the trim map),
       tests/test_trim_maps.py on the committed maps with the misses listed.
       With mismatch the adc bench found candidate codes up to 14.85 mV apart
       and five reversals over eighty seed-corners, mostly at the step from code 31 to
       32, yet every trimmed error within 9.67 mV.
   * - L4
     - Comparator figures came from ideal sources and the ladder taps carried
       no decoupling, so kickback moved the outer thresholds by up to 5 mV.
     - serious
     - Every tap carries 100 fF to vss. The ADC bench drives the comparators
       from ctle_sum's output stage and the real ladder, both slices clocked
       through clk_buf.
     - Bench kickback at the five corners, mission and cal: at most 0.84 and
       1.10 mV (ff_hot), from 12 to 13 mV before. make adc-bench at every
       corner over ten seeds each; not in the sign-off run for its CPU
       (pending rows adc_offset_trimmed, adc_seeds, adc-bench-cpu).
   * - L5
     - The offset-cal short measured 132 to 161 ohm, so a module still
       sending during offset cal moves comparator 3's balance.
     - moderate
     - A zero at the CTLE inputs: series PMOS switches from the pads, a short
       of the CTLE inputs and a hold to vcm, all in rx_term.
     - Bench ctle at ss_hot, ss_cold and tt, project row zero_leak: live
       PRBS7 at the pads with zero_en high moves the ADC input by at most
       0.004 mV (ss_hot). The logic-bench case with data during offset cal
       is not built.
   * - L6
     - The statistical eye's FFE path had no known-answer test, so swapping
       the pre and post taps passed every test.
     - serious
     - A test with one nonzero FFE tap on each side.
     - tests/test_model_eye.py, test_ffe_taps_on_both_sides_and_their_swap
       (make test), and tests/test_model_link.py for the equalised cursors.
   * - L7
     - Pulse records ended 22 UI after the main cursor, and their cursors
       summed to +9.7 to +14.6 mV.
     - moderate
     - Records run 100 UI after the pulsed bit, judged by the rule of F5
       below; a shorter record is refused.
     - model/pulse.py check_record and its tests (make test). Bench model
       prints small_sum_mv, small_last_uv and compression_mv at every corner.
   * - L8
     - The interpolation of pulses between lf_gain codes had no test.
     - moderate
     - Pulses over both gain codes are affine in the codes
       (model/pulse.py AffinePulses), and the trained codes are simulated.
     - tests/test_model_pulse.py on pulses that are exact multiples, between,
       below and above the anchors, with a swapped axis caught. Bench model
       prints interpolation_mv, the largest difference between the affine
       estimate and the simulated pulse at the trained codes.
   * - L9
     - The ADC input common mode leaves the comparator's characterised range
       at crossed corners.
     - moderate
     - The comparator is characterised from 0.35 to 0.62 V, where its
       threshold moves by at most 0.75 mV; the common mode stays inside it.
     - make common-mode: 0.388 to 0.558 V over the locked and crossed
       corners, the ADC input and the ladder's midpoint within 2.0 mV of each
       other; make servo-step for the servo's loop. make crossed runs each
       block's shortest bench at six crossings; slow hot devices with low
       resistors close the eye (pending row crossed-rfac-gain).
   * - L10
     - The timing margin (stretch, 0.55 UI) was missed at every corner and
       the datasheet didn't say so.
     - moderate
     - The datasheet states the margin by corner, re-measured after L1.
     - Bench model (margin_ui, stretch row timing_margin), datasheet
       section 7.
   * - L11
     - No device carried junction areas, so every junction capacitance was
       zero.
     - moderate
     - Every device carries asej, adej, psej and pdej from one per-fin
       estimate (918 nm2 and 68 nm a fin on either side).
     - tests/test_netlist_rules.py fails a device without them or off the
       estimate by more than 1 % (make test). Every figure of this datasheet
       was re-run with them.

5. Review of the changed plan
-----------------------------

One reviewer read the changed parts of the plan against the specification
and the first lane's figures. Each finding is fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With no threshold above +120 mV, a trial at a lower pk_gain closes the
       eye: at ss_hot pk_gain 1 gave 1 LSB, and at tt with comparator 6
       trimmed 8 mV low a trial at pk_gain 0 erred with no noise.
     - serious
     - pk_gain starts at 0 and only steps up, in training and in run.
     - Bench logic, cases agc_ss_hot and agc_tt_comparator6: trained, then
       100,000 words of run, every pk_gain code visited printed with its
       eye.
   * - F2
     - A one-sided trim end, kickback absent in cal and a dithering offset
       DAC add up to 14.9 mV of threshold error.
     - serious
     - The trim and the offset cal end on the code nearer the balance, and
       the offset's background loop has a dead zone. The error as the
       decisions see it, kickback included, is printed by the adc bench for
       every comparator and seed.
     - Bench logic, case offset_drift (the offset code over 100,000 words of
       run) and the directed trim tests (make test). make adc-bench prints
       the decision error of every comparator and seed: at most 5.82, 6.86,
       9.51, 4.65 and 6.03 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot over
       ten seeds each; not in the sign-off run (pending rows
       adc_offset_trimmed, adc_seeds, adc-bench-cpu).
   * - F3
     - The listed benches could not meet the CPU budget on two cores.
     - serious
     - A whole run is held to 200 CPU minutes. The lane's rate and the ADC
       bench's budget belong to the corners' work.
     - Each bench prints its CPU seconds. make cpu-time on 2 cores: 8,881 CPU
       s and 4,958 s wall, with the ctle bench at ss_cold and its fault left
       out by a failure since mended (about 1,100 CPU s). The lane at 1.47 to
       1.54 CPU s a bit and the adc bench at 192 to 418 CPU s a seed missed
       their rates. The lane met its rate later at 1.16 to 1.31 CPU s a bit
       (G3); the adc bench still misses (pending adc-bench-cpu) and is not
       in the sign-off run.
   * - F4
     - One count of the +1 FFE tap moves cursor 2 more than twice as far as
       an lf_gain step, so the tap froze at +-1 and left 6.2 mV of ISI.
     - moderate
     - ffe_post is held at 0 while lf_gain rests inside its range, and
       adapts at an end with a dead zone of half its own step, on the side
       of zero that continues lf_gain beyond that end. It returns to zero
       once lf_gain's vote points inward.
     - Bench logic, cases lf_start_seed_1 to 10: from lf_gain 0 and 15 at
       tt, ffe_post, cursor 2 and the residual ISI printed, a miss on
       ffe_post other than 0 inside the range or ISI over 5 mV.
   * - F5
     - Judging truncation by the cursor sum at the bench amplitude measures
       the front end's compression, so the rule would refuse every record.
     - moderate
     - Truncation is judged on a pulse at a tenth of the bench amplitude
       (sum within 0.1 mV, last cursor under 5 uV), and the full-amplitude
       sum is printed as the compression offset.
     - model/pulse.py check_record and its tests (make test). Bench model
       prints both sums at every corner.

6. Review of the corners round
------------------------------

The corners round was reviewed as it landed, by reading its netlists, benches,
logic, model and pending list, by short runs of the comparator, the lane deck
and the logic's training, and by a whole sign-off run at its commit. Findings
C6 to C9 and C11 concern the loops, each now covered by cases of the logic
bench (make logic, Verilated RTL around the model's plants). C10 and C12
concern the mismatch of the lane and the ADC bench's CPU. The lane carries the
mismatch now. The ADC bench's part that is not met stands in the pending list
under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At ss devices, 105 C, 0.665 V and rfac 0.8 the model's eye was -0.625
       LSB and the AGC never stepped: the signal crossed two loads that scale
       with rfac at currents fixed by iref, while the ladder's taps fell only
       once.
     - serious
     - bias gains a constant-gm core whose current tracks 1/R. It feeds the
       peaking tails, the low-pass transconductor, the filter loads and the
       termination replica. The summer's output stage and the ladder stay on
       iref, so the signal and the LSB both scale with rfac once.
     - Bench crossed in the sign-off run, rows crossed_gain_4g_rlow and
       _rhigh, crossed_gain_lf_rlow and _rhigh: at 4 GHz 0.941 and 1.046, met; on the
       plateau 0.785 and 1.160, missed after seven recorded attempts
       (pending crossed_gain_lf_rlow and _rhigh). make crossed, the
       model stage at every crossing: eye 2 LSB at every crossing, with
       pk_gain at its top at slow hot devices with rlow (pending
       crossed-rfac-gain).
   * - C2
     - Residual ISI at the trained codes was 7.2, 5.8 and 5.1 mV at tt,
       ss_hot and ss_cold against 5: the 50 MHz low-pass pole left a slow
       tail, and the pole followed process and temperature while the peaking
       zero followed Rs Cs.
     - serious
     - A pole about four times lower on the 1/R-tracking loads, the zero kept
       near 2.6 GHz, and every pulse record carries its fitted exponential
       remainder.
     - Bench model in the sign-off run prints residual ISI and the tail past
       cursor 12 at every corner: 5.12 to 11.31 mV against 5, missed after
       three recorded attempts (pending residual_isi), and 0.49 to 2.98 mV
       past cursor 12 against 0.5 (pending front-end-slow-tail). The noise
       gain of 1.30 to 1.45 and the tail T of 27.2 to 35.0 mV meet the plan. Bench logic's lf_start cases, ten
       seeds each.
   * - C3
     - The comparator decided 1 mV in 75 to 103 ps at the slow corners
       against 60 ps: its tail discharged integrating nodes loaded by 34 fins
       of varactor gate.
     - serious
     - A 14-fin tail, no varactors, the trim's bits 2 to 0 on a one-fin
       auxiliary pair driven from a static resistor DAC, and a faster latch
       and SR stage.
     - make adc-cmp at every locked corner and the comparator bench's
       common-mode part at the six crossings (schematic, no mismatch): 1 mV
       decided in 31.8 to 50.9 ps at the five corners and 35.9 to 51.0 ps at
       the crossings, at the ADC input's common modes of 0.385 to 0.56 V. Met.
   * - C4
     - The lane bench read the slice outputs at an ideal instant, so a setup
       miss at the deserialiser could never show.
     - serious
     - Each slice is read at the other phase's ckd edge less the setup time
       of the kit's flip-flop, and the lane prints the slack.
     - Bench lane in the sign-off run prints the slack at every corner:
       36.1 to 85.4 ps against 15, met.
   * - C5
     - At the crossing of C1 the termination replica's vsr and the peaking
       tails' drains sat at 0.12 V against the 0.14 V that the tails need,
       and the crossed boost was 6.63 dB.
     - moderate
     - The replica's resistor is fed from the 1/R-tracking current, so its
       drop holds over rfac.
     - Bench crossed: vsr 0.172 to 0.186 V over rfac 0.8 to 1.2 at ss
       devices, 105 C, 0.665 V. make crossed, the ctle bench at every
       crossing: the 1/R-tracking core starts from a supply ramp at each
       crossing, and the boost over dc at the summing node is 3.42 to
       7.52 dB, under 6 dB at the four rlow crossings, where the row
       does not bind. Met.
   * - C6
     - The logic bench's lf_start cases judge the front end's residual ISI,
       not the logic, no fault touches the loops, and the loop bench never
       judges the RTL's PRBS7 checker.
     - serious
     - The logic's own judgement beside those cases, a fault with the
       lf_gain vote's sign flipped, and a plant that sends PRBS7.
     - Bench logic, cases loops_seed_1 to 10: lf_gain 8 from both starts
       against the tt plant's null at 7.76, residual ISI 5.27 mV against the
       plant's best of 5.27 mV at pk_gain 3, eye 2.0 LSB. Fault lf_vote_sign,
       caught by loops_seed_1 alone: lf_gain 15 from both starts, eye -5.06
       LSB from lf_gain 0. Case checker_run: the RTL's checker locked with 0
       errors over the 100,000 words of run on the PRBS7 plant.
   * - C7
     - A plant too weak for the top pk_gain enters run with the eye closed
       and no flag, since the top code and a window without transitions
       count as quiet.
     - serious
     - The AGC judges raw codes, a window with too few transitions is no
       verdict, pk_gain at its top with rare outer codes ends in fail with
       gain_short, and run requires the outer level at its threshold.
     - Bench logic, case gain_short: the tt plant's cursors times 0.5 end in
       fail with gain_short at word 3,543, pk_gain 7, no code moved. Case
       crossing: the plant of ss devices, 105 C, 0.665 V and rfac 0.8 (make
       logic-crossing) trains to run in 5,494 words at pk_gain 7, eye 2.0
       LSB.
   * - C8
     - A silent input in run walks the codes, and when data returns the eye
       is closed while the state stays run.
     - serious
     - A loss-of-signal count that holds every code, and a loss-of-eye rule
       that restarts training.
     - Bench logic, case stop_return: 25,000 silent words in run move no
       code, one loss of signal is counted, and the eye is 2.0 LSB after the
       data returns, with no restart. Case late_start: data from word 6,500
       trains to run 2,324 words later. The loss-of-eye restart is checked
       in rx_seq's own testbench (make rtl-test).
   * - C9
     - The PRBS7 checker locked on PRBS31 data and never dropped lock.
     - serious
     - Lock after 32 good bits, drop and reseed after 8 errors in 128, clear
       on restart and on entering run.
     - Bench logic, case checker_random: no lock over 4,000 words of run on
       PRBS31. Case checker_jump: lock 3 words into run, a jump of 5 bits
       drops it 8 words later and it returns 2 words after that, and a
       restart reads every counter 0. Case late_start: lock with 0 errors.
   * - C10
     - The lane and model benches run without mismatch, and the model's plant
       gives all 14 comparators one transfer.
     - serious
     - The lane seed's comparators characterised on the ADC bench's rig
       inside the model and lane benches, each with its own threshold.
     - Bench model and bench lane with the lane seed's mismatch in the
       clean-clone .ci/run on two cores of the datasheet, section 11: eye
       2.0 LSB and no error in 10^6 bits of the long run at every corner,
       no lane error in 127 bits, the model within 2.1 to 15.1 % of the
       transistors' eye, and 994 comparator devices of each lane deck on
       the model's draw. Each comparator is characterised at the start
       code on the ADC rig in 32 to 35 cycles, and each slice's clock
       delay from the same rig lies within 0.17 ps of the nominal one.
   * - C11
     - A manual pause inside trim left trims up to 9 codes off with no flag.
     - moderate
     - Leaving manual mode restarts the paused phase.
     - Bench logic, case pause_in_trim: a 20-word pause at word 500 leaves
       every trim on the code of the unpaused run.
   * - C12
     - The ADC bench costs 167 to 418 CPU s a seed and corner against 36, so
       its rows stand outside the sign-off run.
     - serious
     - The same rig at about 24 cycles a seed, budget 80 CPU s a seed and
       corner.
     - Not met inside the run. With one decision a trim step the latch
       readout took 36 to 41 cycles and 101 to 143 CPU s a seed at tt and
       ss_cold, but it read the trim DAC unsettled, as did the bisection
       (failure note "ADC: trim decisions taken before the trim DAC
       settles"). Held as the logic waits, a seed takes about 240 cycles:
       make adc-bench CORNER=tt gives a worst trimmed error of 11.30 mV over
       ten seeds at 229 to 235 cycles and 700 to 766 CPU s a seed. The bench
       stays outside the run (pending adc-bench-cpu, adc_offset_trimmed,
       adc_seeds).

7. Review of the changed plan, corners round
--------------------------------------------

One reviewer read the changed parts of the plan against the specification and
findings C1 to C12. Each finding is fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - After offset cal a silent input toggles the decisions on noise, so the
       AGC would climb to its top and fail, and a module that starts late
       would never train.
     - serious
     - Signal detected by amplitude and watched in every state. No signal
       holds the codes and pauses the AGC and adapt's time-out.
     - Bench logic, case silence: 30,000 silent words from reset end in
       adapt with no_signal set and no fail. Cases late_start and
       stop_return (C8).
   * - G2
     - "A code held at a rail is not settled" would fail good trainings that
       rest at a rail.
     - serious
     - A code at a rail is unsettled only while its vote points past the
       rail.
     - Bench logic, case pk_gain_0: the ss_cold plant's cursors times 1.6
       train to run at pk_gain 0 in 5,590 words, eye 2.0 LSB.
   * - G3
     - The CPU budget did not close once the new benches, seeds and faults
       were added.
     - serious
     - Every bench's CPU on two cores tabled and summed against 200 minutes,
       the model stage made cheaper, faults on short benches.
     - .ci/run on a clean clone pinned to 2 cores, with the lane seed's
       mismatch in the model and lane benches: 8,582 CPU s (143 CPU
       minutes) and 4,348 s wall, SIGNOFF OPEN with all four faults
       caught. On eight cores of an idle machine it took 7,808 CPU s and
       1,322 s wall, and the run before the mismatch 6,034 CPU s. Both circuit
       faults rerun the ctle bench's ac part alone, lf_bit_order on the row
       lf_gain_monotonic. The model stage was not made cheaper: it takes 513
       to 616 CPU s a corner with the mismatch, against 323 to 360 without.
       The ADC bench stays outside the run (C12).
   * - G4
     - Fine trim by current steering could not meet the 6 mV gap without
       raising kickback and power.
     - serious
     - The small bits on a one-fin auxiliary pair from a static resistor
       DAC, kickback and power re-budgeted on the resized comparator.
     - make adc-cmp at every locked corner (schematic, no mismatch):
       largest gaps 3.75 to 5.12 mV at cwire 0.15 fF and 3.75 to 4.38 mV at
       0.30 fF, power 14.5 to 21.9 uW, kickback 0.59 to 1.76 mV with
       150 fF a ladder tap (make kickback), but 2.41 mV in cal at ff_cold
       with seed 3's mismatch (pending comparator-kickback-mismatch). The
       adc bench with mismatch has not run on this comparator (pending
       comparator-trim).
   * - G5
     - A constant-gm current at slow hot devices and low resistors could
       push the summing node's devices out of saturation, which the 4 GHz
       gain alone would not show.
     - serious
     - The drain voltage of every device on the summing node budgeted at
       every corner and crossing at the top codes.
     - Bench crossed prints the summing node's headroom at rfac 0.8 to
       1.2, and bench ctle's project row summing_headroom holds it at the
       slow corners and tt: margins of 73.3, 69.9 and 69.6 mV at rfac 0.8, 1.0 and
       1.2 on the crossed bench, and 59.6 mV or more at every crossing in
       make crossed. Met.
   * - G6
     - A pole near 12 MHz decays over about 100 UI, so a 120-UI record drops
       part of the slow tail.
     - moderate
     - Every record carries its fitted exponential remainder.
     - Bench model prints the tail past cursor 12 with the remainder at
       every corner: 0.49 to 2.98 mV against 0.5, met at
       tt only (pending front-end-slow-tail).

8. Findings after the reviews
-----------------------------

The three findings below came after the reviews. Each changed a measurement
or a statement, not a circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The boost's reference, 1 MHz at the ADC input, lay on the output
       stage's 0.8 MHz coupling slope and added 0.65 to 1.57 dB at the
       slow corners and tt.
     - serious
     - Reference at dc on the summing node.
     - Bench ctle: 6.06 dB at ss_hot and 7.13 dB at ss_cold, met.
   * - P2
     - The datasheet gave a 5 mV offset step over ±160 mV, and let rst_n go
       before the channel's blocking capacitors had charged vcm.
     - moderate
     - The model stage's step, and rst_n held until the front end is biased.
     - Bench model at tt: 4.36 mV a code. Datasheet sections 4.4 and 6.3.
   * - P3
     - On another draw of the same mismatch, a comparator at tt trimmed
       beyond 12 mV. That run, outside the project's benches, traced it to
       the ladder's common-mode shift, unseen by a trim on the taps.
     - serious
     - Row stated as not met at tt.
     - No project bench. Datasheet section 5.4 and the pending row.
