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
     - The DAC and the short are in the first-cut cells. Not yet run: the
       mismatch draw, rx_offset and the lane with mismatch are not built.
   * - R2
     - Trim at zero differential nulls the comparator offset only. The
       reference pair's gain error leaves 6 to 15 mV at the outer thresholds,
       over the 12 mV row.
     - serious
     - In cal the ladder stays on and each comparator's inputs switch onto its
       own taps (cal_en), so the trim nulls the error at the real threshold.
     - The cal_en switches are in adc_cmp. Not yet run: the adc bench over
       seeds is not built.
   * - R3
     - Trim codes trained on the model did not fit the lane, because ngspice
       draws its random values in parse order and the same seed gave the lane
       other offsets.
     - serious
     - Project code draws delvtrand for every device from the seed, keyed by
       instance path, into one include read by the adc bench, the model and
       the lane. A device without a value fails the deck.
     - Not yet run: the draw is not built (pending row mismatch-draw). The
       first lane runs without mismatch.
   * - R4
     - The FFE +1 tap, updated on cursor 2 by the plain sign-sign rule, has
       positive feedback because h1 is negative, and runs to its limit.
     - serious
     - The +1 tap's update is multiplied by -sign(h1) and enabled after
       lf_gain and the DFE tap settle.
     - The model's training uses this rule (model stage of the lane bench).
       Not yet run: the RTL loops and the logic bench are not built.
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
       (bench model, every corner). Not yet run: the AGC of rx_adapt.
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
       adc-cmp). Not yet run: the raw offset over seeds (adc bench).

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
     - The AGC settles at the lowest pk_gain whose outer level is at least
       120 mV, every code below 7 voting for more gain, and the eye is
       checked at both ends of one gain step.
     - Not yet run: rx_adapt is not built (pending row agc-outer-level).
   * - S3
     - Offset cal runs at the starting lf_gain, adaptation then raises the
       low-pass gain and with it the uncorrected offset. The AGC sets signal
       plus offset to 120 mV, and once the offset loop removes the offset in
       run the outer levels sit 12 mV from the thresholds.
     - serious
     - The offset loop runs during adaptation and settles after the last
       lf_gain change, before pk_gain freezes. A training case with large
       low-pass offsets of both signs.
     - Not yet run: rx_offset and rx_seq are not built (pending row
       offset-during-adapt).
   * - S4
     - Codes trained at -20 °C are frozen while the board warms to 105 °C.
       gm falls with temperature at a fixed iref, the outer level drops to
       about 100 mV and the eye to 1 LSB. Every row trains afresh at its own
       temperature, so none shows it.
     - moderate
     - The AGC and the adaptation loops keep running slowly in run. A model
       case trains at one end of the temperature range and checks the eye at
       the other without a reset.
     - Not yet run: rx_adapt is not built (pending row loops-in-run).
