# noachian-rx datasheet

## 1. Design

noachian-rx is a contactless 8 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.70 V. A plug-in module couples its data through two transmission-line couplers joined by a 10-inch 100-ohm differential stripline. Each coupler differentiates once below its passband, so an isolated bit reaches the pads as a double-peaked pulse.

The front end is a low-frequency-compensating CTLE. A peaking path and a gm-C low-pass path are summed as currents into one load, and the trained gain of the low-pass path lifts the low frequencies by one decade of slope. The ADC therefore sees a first-order response close to the dicode shape 1 - D. A half-rate 3-bit flash ADC of StrongARM comparators digitises it, and the logic resolves the remaining -D memory with a 3-tap FFE and a loop-unrolled 1-tap DFE. The analog part corrects the slope and the logic resolves the dicode memory, which is the technique that sets this design apart.

The design is pre-layout. Every figure in this datasheet names the run that made it and says whether it comes from the schematic (transistors in ngspice) or from the model.

## 2. Operating conditions

The corners below are the locked corners of the sign-off configuration. Resistors are ideal and scale with rfac, capacitors are ideal and scale with cfac, and every local net carries cwire.

| corner | process | vdd (V) | temperature (°C) | rfac | cfac |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1.0 | 1.0 |
| ss_hot | ss | 0.665 | 105 | 1.2 | 1.1 |
| ss_cold | ss | 0.665 | -20 | 1.2 | 1.1 |
| ff_cold | ff | 0.735 | -20 | 0.8 | 0.9 |
| ff_hot | ff | 0.735 | 105 | 0.8 | 0.9 |

The bench supplies the transmitter (1.0 Vppd into a matched 100-ohm load, 20 ps edges), the clocks ck0 and ck180 (4 GHz, 15 ps edges through 50 ohm) and iref (20 µA from vdd into bias.iref).

## 3. Channel

The bench channel is the project's own model of a contactless link, following Non-contact inter-module interface with two-fold transmission-line couplers and a low-frequency-compensating CTLE, section 2. It is a board model, so ideal R, L, C, K and T elements are used.

Each coupler is a backward-wave coupler of two 50-ohm lines, a quarter wave long at 6 GHz, with coupling 0.8075. It is an eight-section RLGC ladder with mutual inductance and capacitance, one skin-loss cell and one dielectric-loss cell a line, and 50-ohm terminations inside. Below its passband it differentiates once. The stripline carries its loss in a short ladder of fitted conductor and dielectric cells whose shunt cells are the duals of the series cells, so the line stays at 50 ohm a side. Its 1.69 ns delay is carried by a lossless line. The two sides are not coupled to each other, so the model serves the differential mode only.

The channel's ports are listed below.

| port | side | termination expected |
|---|---|---|
| txp, txn | transmitter, driven line of the first coupler | 50 ohm a side, dc path to ground inside |
| rxp, rxn | receiver, coupled line of the second coupler | 50 ohm a side, common mode set by the receiver |

The figures below come from `make channel` (bench channel, ngspice ac and transient of the channel model with 100-ohm differential terminations and 150 fF a side at the receive end).

| figure | value |
|---|---|
| channel loss at 4 GHz, couplers included | 14.0 dB |
| line loss at 4 GHz | 9.0 dB |
| one coupler, rise from 100 MHz to 1 GHz | 19.4 dB/decade |
| transient pulse against the inverse FFT of the ac SDD21 | 0.03 % of peak |
| single-bit pulse at the receiver, first and second lobe | +116 mV, -150 mV, 129 ps apart |

The slope of 19.4 dB/decade is that of an ideal coupled line at the coupling of 0.8075 that 2.5 dB at 4 GHz requires. doc/channel_loss.png shows the loss of the channel, the line and one coupler.

## 4. Front end

The front end terminates the pads at vcm and splits the signal into two paths whose currents meet on one summing load. The peaking path restores the high frequencies lost in the line, and the low-pass path restores the low frequencies that the couplers took away. Every tail is a copy of the bench's 20 µA at 5 µA a fin and every resistor scales with rfac, so the output common mode and the ladder midpoint move together.

### 4.1 rx_pad and rx_term

rx_pad is 150 fF × cfac. rx_term has 50 ohm × rfac from each pad to vcm and 10 pF on vcm. With zero_en high, a 64-fin PMOS, whose gate comes from an inverter supplied by vcm, and a 16-fin NMOS short the pads for offset calibration. rx_term has no vdd port, which is why the short's driver runs from vcm.

| cell | port | function |
|---|---|---|
| rx_pad | pad, vss | pad node, ground |
| rx_term | inp, inn | pad pair |
| rx_term | vcm | termination common mode from bias |
| rx_term | zero_en | 1 shorts the pads |
| rx_term | vss | ground |

### 4.2 ctle_pk

The peaking path is eleven identical degenerated slices. Each has a 9-fin pair at 10 µA a fin, two 18-fin tails and Rs of 9.6 kΩ with Cs of 16 fF between the sources, a zero near 1 GHz. Four slices are always on and pkg switches groups of 1, 2 and 4 by their tail gates. The gain is therefore proportional to 4 + pkg, while Rs, Cs and the boost stay fixed. A slice that is off sends its current through a dump pair, so the summing node's common mode does not move with the code. Switching Rs instead would move the 4 GHz gain by only about 1.1 dB over the codes that keep 6 dB of boost, because Cs bypasses Rs there.

| port | function |
|---|---|
| inp, inn | pad pair |
| sump, sumn | currents into the summing node |
| pkg2..pkg0 | gain code |
| nb | tail bias |
| vdd, vss | supply |

### 4.3 ctle_lpf and ctle_lfvga

The filter is a pair loaded by 4.2 kΩ. Its pole is set by 1, 2, 4 or 8 units of 85 fF, which gives 400, 200, 100 and 50 MHz for fc 0 to 3. The transconductor is made of pseudo-differential 3-fin units, ac-coupled at 1 MHz and biased as mirrors of nb. Four units are always on and lfg adds 1, 2, 4 and 8, so the gain rises in 15 equal steps. A unit that is off is held at vss and a dump device takes its current.

| cell | port | function |
|---|---|---|
| ctle_lpf | inp, inn | pad pair |
| ctle_lpf | lpp, lpn | filtered output |
| ctle_lpf | fc1, fc0 | corner code |
| ctle_lfvga | lpp, lpn | filtered input |
| ctle_lfvga | sump, sumn | currents into the summing node |
| ctle_lfvga | lfg3..lfg0 | gain code |
| both | nb, vdd, vss | bias, supply |

### 4.4 ctle_sum

The summing load is 155 Ω × rfac to vdd, a drop of 0.2 V. The sum is ac-coupled at 0.8 MHz into a pseudo-differential output stage (80 fins a side, 500 Ω loads) whose output common mode is vdd - 0.4 mA × 500 Ω. The offset DAC works on the outputs with 2.5 µA units. For each bit it puts a PMOS unit into one side and takes an NMOS unit out of the other, so outp - outn rises by about 5 mV a code over about ±160 mV and the DAC adds no common-mode current. The port nb is added to the plan's port list because the output stage and the DAC are mirrors of it.

| port | function |
|---|---|
| sump, sumn | summing node |
| outp, outn | ADC input |
| os5..os0 | offset code, rising |
| nb | bias of the output stage and the DAC |
| vdd, vss | supply |

### 4.5 bias and adc_ladder

The bench's 20 µA flows from vdd into iref. A PMOS mirror makes nb (80 µA into 16 fins), ib (40 µA into 8 fins) and vcm, a replica of a peaking device at 10 µA a fin standing on 0.18 V of tail headroom. The ladder is two equal 0.2 mA strings, each 700 Ω followed by six 100 Ω steps of 20 mV, so refp[k] equals refn[6-k] and the midpoint, vdd - 0.2 mA × 1 kΩ, copies the summer's output common mode.

| cell | port | function |
|---|---|---|
| bias | iref | 20 µA in, from a source on vdd |
| bias | nb, ib | gate bias at 5 µA a fin |
| bias | vcm | termination common mode |
| adc_ladder | refp6..refp0 | Vmid + (k-3) × 20 mV |
| adc_ladder | refn6..refn0 | Vmid - (k-3) × 20 mV |
| adc_ladder | ib | ladder bias |
| both | vdd, vss | supply |

### 4.6 CTLE figures

The figures below come from `make ctle CORNER=<corner>` (bench ctle, schematic) at the first-lane codes pkg 2, fc 2, lfg 5 and os 32. The low-pass gain is its largest value from 1 MHz to 1 GHz with the peaking inputs held at vcm. The boost is the peaking gain at 4 GHz over its gain at 1 MHz with the low-pass inputs held at vcm, the worst over all eight pkg codes. Compression is taken at the summing node, through the channel, at full swing against ten times the response at a tenth of the swing.

| figure | ss_cold | ss_hot | tt |
|---|---|---|---|
| low-pass gain range (dB) | 13.53 | 13.51 | 13.53 |
| low-pass rising steps, reversals | 15, 0 | 15, 0 | 15, 0 |
| peaking boost, worst pkg code (dB) | 8.83 | 7.06 | 8.59 |
| peaking gain span at 4 GHz over pkg codes (dB) | 8.68 | 8.74 | 8.73 |
| peaking compression at the pad's peak (%) | 2.76 | 2.76 | 1.54 |
| compression at the ADC input (%) | 5.21 | 3.88 | 2.85 |
| front-end supply, iref included (mA) | 3.99 | 4.12 | 4.45 |
| output common mode, ladder midpoint (V) | 0.426, 0.434 | 0.410, 0.421 | 0.478, 0.485 |

The output common mode is vdd - 0.4 mA × 500 Ω × rfac from a fixed current, so at ss_hot it sits at 0.410 V, under the 0.42 V aimed for and inside the comparator's range of 0.40 to 0.55 V. The ff corners have not been run on this bench.

## 5. ADC

### 5.1 adc_cmp

The comparator is a StrongARM latch with two input pairs on shared integrating nodes, so it decides on the sign of (vip - vin) - (vrp - vrn). It evaluates while clk is high and resets while clk is low. An inverter on each latch output drives a NOR SR latch, which holds q and qb rail to rail through reset until the next decision. The 6-bit trim raises the threshold by about 3 mV a code over about ±90 mV. Bits 5 to 3 steer binary-weighted reference devices, and bits 2 to 0 ground small capacitors on one integrating node. With cal_en = 1, transmission gates move the signal pair's gates onto vrp and vrn, so the trim nulls offset and reference gain error at the comparator's own threshold.

| port | direction | function |
|---|---|---|
| vip, vin | input | signal pair, common mode 0.40 to 0.55 V |
| vrp, vrn | input | reference taps refp[k], refn[k] |
| clk | input | evaluate while high, reset while low |
| q, qb | output | q = 1 when (vip - vin) > (vrp - vrn) |
| trim5..trim0 | input | trim code, threshold rises with the code, code 31 nearest zero |
| cal_en | input | 1 puts the signal pair on vrp and vrn |
| vdd, vss | supply | |

### 5.2 clk_buf and adc_slice

One clk_buf serves one clock phase. An input inverter of 3 + 3 fins takes the bench clock and drives a 12 + 12-fin inverter for ckc, the clock of one slice's seven comparators, and an 8 + 8-fin inverter for ckd, the deserialiser's clock. Both outputs have the polarity of ck. The slice, adc_slice, is an include file of the benches that holds seven comparators. Comparator k compares the shared input with refp[k] - refn[k] and takes the trim bits tK_5..tK_0.

| cell | port | function |
|---|---|---|
| clk_buf | ck | bench clock, 4 GHz, through 50 ohm |
| clk_buf | ckc, ckd | comparator clock, deserialiser clock |
| adc_slice | vip, vin | shared input |
| adc_slice | refp6..refp0, refn6..refn0 | ladder taps |
| adc_slice | clk | slice clock (ckc) |
| adc_slice | q6..q0, qb6..qb0 | thermometer outputs, q0 the lowest threshold |
| adc_slice | t6_5..t0_0 | trim bits, comparator-major, MSB first |
| both | cal_en, vdd, vss | as adc_cmp |

### 5.3 ADC figures

The figures below come from `make adc-cmp CORNER=<corner>` (bench comparator, schematic, no mismatch). The decision time is from ckc at 50 % to q at 50 % for 1 mV, the worst over input common modes of 0.40, 0.47 and 0.55 V and both signs. The clock-path delay runs from the bench clock's ideal 50 % point to the decision instant, found by bisection on an input step.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time for 1 mV (ps) | 44.96 | 54.46 | 39.72 |
| shortest clock to q (ps) | 23.71 | 28.47 | 21.14 |
| trim step, smallest, largest, mean (mV) | 2.62, 5.63, 3.03 | -1.13, 3.38, 2.74 | 2.25, 9.75, 3.27 |
| trim range, the smaller side (mV) | 93.56 | 84.56 | 101.06 |
| code nearest zero, its residual (mV) | 31, -0.19 | 32, +0.19 | 31, -2.81 |
| offset without mismatch (mV) | 1.13 | 0.75 | 1.13 |
| threshold error at the ±120 mV taps before trim (mV) | 8.25 | 11.25 | 12.37 |
| comparator power at 4 GHz (µW) | 10.48 | 8.57 | 13.42 |
| clock buffer power, one phase (µW) | 27.72 | 21.80 | 36.95 |
| clock-path delay (ps) | 23.84 | 27.65 | 21.50 |

The trim is not monotonic at ss_cold, where the step from code 31 to 32 is -1.13 mV, and one step at ff_hot reaches 9.75 mV. Bits 2 to 0 are capacitors that scale with cfac while bits 5 to 3 are devices that do not, and the two move apart over the corners. The SR latch output is valid 24 to 29 ps after the comparator clock rises and changes again 21 to 28 ps after the next rise of the same clock, so it holds about 146 ps past the retiming edge of the other phase.

## 6. Logic

The receiver logic is synthesisable SystemVerilog in rtl/. rx_deser retimes each slice's thermometer outputs on the opposite clock phase 125 ps after sampling and shifts them 1:8 on ck0. A hold register is loaded once every eight ck0 cycles, and the 500 MHz word clock (ck0 divided by 8) loads the word register halfway between two such loads. The word-clock pipeline encodes each sample as its count of ones, applies the FFE y[n] = 16 x[n] + ffe_pre x[n+1] + ffe_post x[n-1] with x = 2 code - 7, and resolves the DFE d[n] = (y[n] - dfe_tap s[n-1] ≥ 0) through a loop-unrolled select chain. A PRBS7 checker (x^7 + x^6 + 1) seeds itself, locks after 16 correct bits and counts errors and checked bits. Decisions leave 75 to 90 UI after sampling.

The ports of rx_top are listed below. The codes are plain inputs in this first datapath.

| port | direction | width | function |
|---|---|---|---|
| ck0, ck180 | in | 1 | 4 GHz clocks of slice 0 and slice 1 |
| rst_n | in | 1 | reset, asserted at once, released through synchronisers on ck0 and the word clock |
| therm0, therm1 | in | 7 | slice outputs q6..q0 |
| ffe_pre, ffe_post | in | 6, signed | FFE taps on x[n+1] and x[n-1] |
| dfe_tap | in | 8, signed | DFE tap (-48 for an ideal dicode response) |
| word_clock | out | 1 | 500 MHz, ck0 / 8 |
| decisions | out | 16 | decided bits, bit 0 the earliest |
| prbs_errors, prbs_bits | out | 32 | error and checked-bit counters, saturating |
| prbs_lock | out | 1 | checker locked, held until reset |

The modules are listed below.

| module | function |
|---|---|
| rx_reset_sync | reset that asserts at once and releases on the clock |
| rx_deser | retiming on the opposite phase, 1:8 per slice, word clock, 112-bit word |
| rx_encode | count of ones, so a single bubble moves the code by at most one |
| rx_ffe | 3 taps, main tap 16, one word of history for cursor -1 across the word boundary |
| rx_dfe | both hypotheses per sample, 16-deep select chain, last decision carried across words |
| rx_prbs | PRBS7 checker, self-seeding, saturating counters |
| rx_top | connects the above |

`make rtl-lint` (Verilator, -Wall) reports no warning, and `make rtl-synth` (Yosys, generic cells) maps rx_top to 9411 cells, 703 of them flip-flops. The flow's timing needs three constraints that the RTL states in its comments: the word clock is generated from ck0 divided by 8, therm0 and therm1 are inputs on ck0 and ck180 with 80 ps maximum and 60 ps minimum input delay, and the hold-to-word register path is a multicycle of 4 ck0 cycles for setup and 3 for hold.

### 6.1 Planned loops

The register block, the sequencer and the loops are not built yet. The sequence will be reset, comparator trim with cal_en = 1, offset cal with zero_en = 1, adaptation, then run, and each phase will end in a fail state with its flag set on a time-out. The loops will keep these rules, each drawn from a failing case of the design review.

- Each loop owns one cursor of the FFE output. The DFE tap takes cursor 1, the FFE taps cursors -1 and 2, lf_gain the tail beyond cursor 2 and the data level cursor 0. The +1 FFE tap reaches cursor 2 through the negative h1, so its update is the plain sign-sign step on cursor 2 multiplied by sign(h1), as in the model's training (section 7). Both FFE taps are enabled after lf_gain and the DFE tap settle, and the DFE tap is held at or below zero, because it can otherwise settle on an inverted solution.
- The AGC on pk_gain settles at the lowest code whose outer level is at least 120 mV, and every code below 7 votes for more gain, so the level never rests at the low edge of its band.
- The offset loop runs during adaptation and must settle after the last lf_gain change and before pk_gain freezes.
- The AGC and the adaptation loops keep running slowly in run, so that the codes follow temperature without a reset.

## 7. Model

The bit-by-bit model in model/ describes the lane with the logic's own integer equations. It takes every analog parameter from block simulations made at the bench's corner, through the same device models and netlist as the lane, in the model stage of the lane bench. Its inputs are listed below.

| input | source |
|---|---|
| front end | transient pulse at the ADC input from transmitter, channel, pads and rx_afe with both slices as load, a single 1 in 0s and a single 0 in 1s at the bench amplitude, each less its steady background |
| lf_gain | codes four steps either side of the first-lane code simulated, others interpolated linearly, the trained code simulated before use |
| thresholds | ladder tap differences at the operating point |
| noise | 2 mV rms at the pads times the noise gain (ADC-input noise over pad-referred noise, 10 MHz to 20 GHz) |
| jitter | 0.02 UI rms through the slope at each sample |
| clock path | bench clock edge to the comparators' decision instant, found by bisection on an input step |

Each bit adds half of its own polarity's pulse, so compression in either direction is kept. Training is decision-directed sign-sign LMS over 3000 words of PRBS31 from a fixed seed, with the error e = z - level s[n] and z = y - dfe_tap s[n-1]. Each loop owns one cursor, as the table below shows.

| code | cursor | step each word | active |
|---|---|---|---|
| level | 0 | + sign Σ sign(e) s[n] | from reset |
| dfe_tap, held at or below 0 | 1 | + sign Σ sign(e) s[n-1] | from reset |
| lf_gain | 3 to 10 | + sign of the votes over 64 words, beyond two sigmas | from reset |
| ffe_pre | -1 | - sign Σ sign(e) s[n+1] | after 1500 words |
| ffe_post | 2 | - sign(h1) sign Σ sign(e) s[n-2] | after 1500 words |

The kept codes are the means over the last quarter of the words. The eye is statistical: each sample's code probabilities at the thresholds are convolved through the FFE and split by the previous bit, and the eye is the gap in z between the lowest 1 and the highest 0 whose tails lie below 1e-12, in LSB (32 counts of y), over one PRBS11 period. The phase is swept in 2.5 ps steps, and the timing margin is the open range around the best phase. The long run sends 10⁶ PRBS31 bits with noise and jitter at the trained codes. pk_gain, fc and os stay at the first-lane codes (2, 2 and 32), since the AGC and the offset loop are not built yet.

The model's results are given below (run: signoff run signoff/lane.toml, bench model, model on schematic block simulations). The eye and the long run are estimates with 2 mV rms input noise and 0.02 UI rms jitter.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| eye after FFE and DFE (LSB) | 1.875 | 1.9375 | 2.125 | 1.375 | 0.5625 |
| timing margin (UI) | 0.18 | 0.46 | 0.38 | 0.28 | 0.30 |
| outer level (mV) | 137.9 | 131.3 | 183.3 | 119.7 | 87.5 |
| residual ISI (mV) | 22.4 | 9.3 | 18.5 | 46.8 | 15.4 |
| tail at 1e-12 (mV) | 46.6 | 45.3 | 52.6 | 71.8 | 28.6 |
| noise gain | 1.25 | 1.01 | 1.49 | 1.29 | 0.89 |
| worst ladder threshold error (mV) | 9.1 | 26.2 | 18.5 | 7.7 | 0.3 |
| clock-path delay (ps) | 23.9 | 29.3 | 27.8 | 20.0 | 21.5 |
| lf_gain, dfe_tap, ffe_pre, ffe_post | 15, -50, 0, 0 | 15, -47, 0, 0 | 15, -50, 0, 0 | 15, -65, 0, -7 | 15, -42, 0, -3 |
| long run, errors in bits | 0 in 1,000,146 | 0 in 1,000,146 | 0 in 1,000,146 | 0 in 1,000,146 | 0 in 1,000,146 |

The eye misses 1.5 LSB at ff_hot, where the outer level is 87 mV, and at ff_cold, where the residual ISI is 47 mV. lf_gain rails at 15 at every corner. The ladder steps scale with rfac, as the CTLE's swing does, so the threshold error against the nominal taps reaches 26 mV at ss_hot.

## 8. Lane bench

The lane bench repeats the model stage without the long run, then simulates the whole transistor lane at the corner. The bench transmitter sends 176 bits of PRBS7 (a 32-bit preamble, one 127-bit period and a 17-bit trailer) through the channel and pads into rx_afe at the trained codes, then into two clk_buf and two adc_slice with every trim at code 31 and cal_en low. The bench clocks ck0 and ck180 run at 4 GHz with 15 ps edges through 50 Ω, and their 50 % points lead the model's best phase by the measured clock-path delay. The 20 µA iref comes from the bench, and each analog supply has its own source. Each slice's outputs are read 125 ps after its decision and written into the capture file, and the Verilated rx_top decodes the capture with the trained taps. The bench aligns the decisions with the bits sent over the PRBS period and counts errors, and the logic's PRBS checker counts them as well. The eye at the ADC input is compared between transistors and model on the same pattern and phase. The lane runs at a largest time step of 3 ps, and once more at 1.5 ps if ngspice aborts. The lane carries no mismatch yet.

The lane's results are given below (run: signoff run signoff/lane.toml, bench lane, schematic). A run of 176 bits proves no low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| errors in bits compared | 0 in 127 | 0 in 127 | 0 in 127 | 0 in 127 | 0 in 127 |
| logic's PRBS checker, errors in bits | 0 in 155 | 0 in 155 | 0 in 155 | 0 in 155 | 0 in 155 |
| bits simulated | 176 | 176 | 176 | 176 | 176 |
| eye at the ADC input, transistors (mV) | 110.3 | 114.7 | 160.7 | 65.2 | 67.5 |
| eye at the ADC input, model (mV) | 118.9 | 114.9 | 169.7 | 74.8 | 71.2 |
| model against transistors (%) | 7.8 | 0.2 | 5.7 | 14.7 | 5.5 |
| energy (pJ/bit) | 0.411 | 0.360 | 0.347 | 0.468 | 0.497 |
| largest time step (ps) | 3 | 3 | 3 | 1.5 | 3 |

doc/eye_tt.png shows the ADC input at tt, folded on the sampling instant (run: the same lane run at tt, `python3 -m model.plot_eye` on its record).

## 9. Energy

Energy counts every analog supply current of the lane and iref × vdd, over 8 Gb/s. The split at tt is given below (run: signoff run signoff/lane.toml, bench lane at tt, schematic).

| supply | mW |
|---|---|
| rx_afe (front end, bias and ladder) | 3.089 |
| adc_slice, two slices | 0.127 |
| clk_buf, two phases | 0.055 |
| iref × vdd | 0.014 |
| total | 3.285 (0.411 pJ/bit) |

## 10. Status

The sign-off configuration signoff/lane.toml holds every row of the specification. A whole run on this machine (8 cores) took 922 s of wall time and 4934 s of CPU time, about 82 CPU minutes. `make cpu-time` times the same run on two cores and has not been run. Every row that is not met yet, and every part of the plan not built yet, stands in signoff/pending with its reason. The parts not yet built are the adc bench over mismatch seeds and the mismatch draw, the register block, sequencer and loops, the logic bench, the Icarus reset test, the OpenROAD flow, the four planned faults and the wire-load sweep.
