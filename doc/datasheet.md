# noachian-rx datasheet

## 1. Design

noachian-rx is a contactless 8 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.70 V. A plug-in module couples its data through two transmission-line couplers joined by a 10-inch 100-ohm differential stripline. Each coupler differentiates once below its passband, so an isolated bit reaches the pads as a double-peaked pulse.

The front end is a low-frequency-compensating CTLE. A peaking path and a gm-C low-pass path are summed as currents into one load, and the trained gain of the low-pass path lifts the low frequencies by one decade of slope. The ADC therefore sees a first-order response close to the dicode shape 1 - D. A half-rate 3-bit flash ADC of StrongARM comparators digitises it, and the logic resolves the remaining -D memory with a 3-tap FFE and a loop-unrolled 1-tap DFE. The analog part corrects the slope and the logic resolves the dicode memory, which is the technique that sets this design apart.

The logic trains the lane from reset. It trims the fourteen comparators, calibrates the summer's offset, then adapts the peaking gain, the low-pass gain, the data level and the equaliser taps, and keeps the slow loops running while the lane carries data. Every analog code of the lane comes from the logic.

The design is pre-layout. Every figure in this datasheet names the run that made it and says whether it comes from the schematic (transistors in ngspice) or from the model.

## 2. Operating conditions

The corners below are the locked corners of the sign-off configuration. Resistors are ideal and scale with rfac, capacitors are ideal and scale with cfac, and every local net carries cwire. Every device carries junction areas and perimeters from one estimate drawn from the kit's pitches: each fin adds 918 nm² of area and 68 nm of perimeter to its source and to its drain, the 27 nm fin pitch by the 34 nm between 20 nm gates at 54 nm gate pitch. The kit's device cards give no junction capacitance without them.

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

The front end terminates the pads at vcm and splits the signal into two paths whose currents meet on one summing load. The peaking path restores the high frequencies lost in the line, and the low-pass path restores the low frequencies that the couplers took away. The tails of both paths and the filter's loads run on ngm, a current from a constant-gm core that follows 1/R, so each path's gain against the summing load is a ratio of resistors. The summer's output stage, its offset DAC and the ladder run on mirrors of the bench's 20 µA, so the signal and the LSB both scale with rfac once. Every resistor scales with rfac and every capacitor with cfac.

### 4.1 rx_pad and rx_term

rx_pad is 150 fF × cfac. rx_term has 50 ohm × rfac from each pad to vcm and 10 pF on vcm, so the pads stay terminated in every mode. Two 64-fin PMOS switches gated by zero_en carry the pads to the CTLE inputs, 165 to 210 ohm on at the slow corners. With zero_en high they open, a 64-fin PMOS shorts the CTLE inputs and two 8-fin PMOS hold them at vcm, so a module that keeps sending during offset calibration moves the ADC input by at most 0.002 mV (section 4.6). The zero's gates come from an inverter supplied by vcm, since rx_term has no vdd port.

| cell | port | function |
|---|---|---|
| rx_pad | pad, vss | pad node, ground |
| rx_term | inp, inn | pad pair |
| rx_term | outp, outn | CTLE inputs |
| rx_term | vcm | termination common mode from bias |
| rx_term | zero_en | 1 opens the CTLE inputs from the pads and holds them at vcm |
| rx_term | vss | ground |

### 4.2 ctle_pk

The peaking path is eleven identical degenerated slices. Each has a 15-fin pair on two 15-fin tails at 5 µA a fin from ngm (75 µA a slice), and Rs of 14.4 kΩ in parallel with Rz of 3.36 kΩ in series with Cs of 21 fF between the sources. The degeneration is Rs below a shelf from about 0.43 to 2.3 GHz and Rs ‖ Rz above it, so the gain at 4 GHz is 2 RL / (Rs ‖ Rz), RL the summing load, times gm (Rs ‖ Rz) / 2 over 1 + gm (Rs ‖ Rz) / 2. The first factor is a ratio of resistors, and the 1/R-tracking tails hold the second near 0.6. Four slices are always on and pkg switches groups of 1, 2 and 4 by their tail gates, so the gain is proportional to 4 + pkg while the shelf and the boost stay fixed. A slice that is off sends its current through a dump pair, so the summing node's common mode does not move with the code. Its ports are listed below.

| port | function |
|---|---|
| inp, inn | CTLE inputs |
| sump, sumn | currents into the summing node |
| pkg2..pkg0 | gain code |
| ngm | tail bias, 1/R-tracking |
| vdd, vss | supply |

### 4.3 ctle_lpf and ctle_lfvga

The filter is a gm-C stage. A pair of 96 fins a side at 0.63 µA a fin, on 60 µA tails from ngm and degenerated by 7.5 kΩ between its sources, turns the pad voltage into current on two nodes where 96 PMOS load fins a side meet a floating capacitor of 900 fF (1.8 pF a side in the differential mode). At dc every load is a diode, held so by a servo of 400 kΩ and 16 pF, so the loads absorb any offset current. In the signal band only the loads that fc connects as diodes set the pole with the pair's and the loads' output conductance: 5, 15, 37 and 80 fins for fc 3 to 0, 14, 28, 56 and 110 MHz at tt. The loads' current comes from ngm, so the pole follows 1/(R C) as the peaking shelf does. In series with the capacitor, 262 Ω across 1.125 pF lifts the integrator's gain by 1.8 between 0.3 and 0.54 GHz against the line's excess loss there, and 45 Ω puts a zero near 5.7 GHz that lines the low-pass pulse up with the peaking path's. Three ac-coupled differential stages follow (800 fF with 2 MΩ, 100 kHz), each a 32-fin pair on a 40 µA tail from ngm into 5.5 kΩ loads (8.35 kΩ in the last), with their gates at gb, the replica of a stage's output common mode.

The transconductor is made of degenerated slices on one shared pair of gates, ac-coupled from the filter at 0.1 MHz and biased at vcm. A unit is a 4-fin pair on 4-fin tails at 5 µA a fin from ngm with 5 kΩ between its sources, whose gain is about 2 / Rd. Half a unit always drives the summing node and lfg adds 1, 2, 4 and 8 units by their tail gates, so the gain runs from 0.5 to 15.5 units in 15 equal steps, and with the summing load it is a ratio of resistors. A group that is off sends its tail current through a dump pair, so the summing node keeps its current at every code and the shared gates see the same load. The two cells' ports are listed below.

| cell | port | function |
|---|---|---|
| ctle_lpf | inp, inn | CTLE inputs |
| ctle_lpf | lpp, lpn | filtered output |
| ctle_lpf | fc1, fc0 | corner code |
| ctle_lfvga | lpp, lpn | filtered input |
| ctle_lfvga | sump, sumn | currents into the summing node |
| ctle_lfvga | lfg3..lfg0 | gain code |
| ctle_lfvga | vcm | bias of the shared gates |
| both | ngm | tail and load bias, 1/R-tracking |
| both | vdd, vss | supply |

### 4.4 ctle_sum

The summing load is 155 Ω × rfac to vdd. It carries the 1/R-tracking currents of both paths, so its drop holds over rfac, 0.23 V at ss devices, 105 °C and 0.665 V (section 4.6). The sum is ac-coupled at 0.8 MHz into a pseudo-differential output stage (80 fins a side, 500 Ω loads) whose output common mode is vdd - 0.4 mA × 500 Ω. The offset DAC works on the outputs with 2.5 µA units. For each bit it puts a PMOS unit into one side and takes an NMOS unit out of the other, so outp - outn rises with the code and the DAC adds no common-mode current. A code moves outp - outn by 4.36 mV at tt and by 3.75 mV at ff_cold to 4.85 mV at ss_hot over the five locked corners, the step from code 32 to code 48 that the model stage takes (bench model with the lane seed's mismatch, schematic, section 7, in the clean-clone .ci/run of section 11 made on the present machine). The benches do not measure the span of codes 0 to 63. The output stage and the DAC are mirrors of nb. The ports are listed below.

| port | function |
|---|---|
| sump, sumn | summing node |
| outp, outn | ADC input |
| os5..os0 | offset code, rising |
| nb | bias of the output stage and the DAC |
| vdd, vss | supply |

### 4.5 bias and adc_ladder

The bench's 20 µA flows from vdd into iref. A PMOS mirror makes nb (80 µA into 16 fins) and ib (40 µA into 8 fins). A constant-gm core makes the 1/R-tracking current. It is a beta multiplier: a 16-fin replica and a 128-fin device carry equal currents, and the larger one's source resistor of 12.4 kΩ × rfac takes the difference of their gate voltages. Both run in weak inversion, so the current is near n kT/q ln 8 over the resistor and sets the replica's transconductance to a fixed multiple of its conductance. Every PMOS of the core's mirror has a cascode, so the copies hold over rfac, and a start-up device fed from the iref mirror pulls the core out of its zero-current state and turns off once it runs. The core feeds ngm (80 µA at tt into a 16-fin diode whose drain stands at vsr, where the peaking tails' drains stand) and vcm, a replica of a peaking device at 5 µA a fin on 16 kΩ × rfac, so the tails' drains hold 0.17 to 0.19 V over rfac at ss devices and 105 °C (section 4.6). The current rises when hot, so gm holds over temperature as well.

The ladder is two equal strings, each 810 Ω followed by six 100 Ω steps, so refp[k] equals refn[6-k]. A two-stage servo sets the sinks' gate so that the strings' midpoint equals the ADC input's common mode, which two 50 kΩ resistors sense from the summer's outputs. The midpoint drop therefore equals the summer's, 0.4 mA × 500 Ω, and a step is that drop over 11.1, 20 mV at tt, so the LSB (two steps) is the specification's 40 mV at tt and 35 to 46 mV over the corners, from the common modes that `make common-mode` printed. The servo exists because the comparator's trim holds only at the common mode where it was found: in cal both input pairs sit on the taps, and in mission an outer threshold moves by about 1 mV for each mV between the signal's and the taps' common modes. Mirrored from iref separately, the two common modes differed by up to 34 mV with mismatch. The first stage compares the two midpoint taps, on 64-fin halves, with the sensed common mode on 128 fins, into 128-fin PMOS loads, so that its offset is 2.7 mV sigma by the mismatch draw's 15 mV / sqrt(nfin). A 256-fin PMOS drives the sinks' gate against a 10 µA sink, and 1 pF with 10 kΩ in series closes the loop over the second stage. The two common modes agree within 2.1 mV without mismatch at every locked and crossed corner (`make common-mode`), and within 4.20 mV over seeds 1 to 10 at tt (the ADC bench's common_gap_mv, table in section 5.4). A step of 10 µA into both summer outputs moves the ADC input's common mode by about 5 mV, and 2 ns after the step the gap is back within 1.20 mV of its rest at every locked corner (`make servo-step`, schematic, no mismatch). Every tap carries 150 fF × cfac to vss against the comparators' kickback. A tap's time constant with the 0.81 to 1.41 kΩ above it is then 122 to 212 ps at tt and up to 279 ps at rfac 1.2 and cfac 1.1, about one 250 ps cycle of a phase, and the charge of one edge comes back at the next reset. Capacitors across each tap pair did worse, since the kick's common part meets unequal resistances above the two taps of a pair. That common part also reaches the servo: as the clocks start, the taps' common mode falls, the servo lowers the sinks' current, and every pair's difference changes by that change times the resistance between its taps, most on the outer pairs. More capacitance on every tap lowers the kick and both of its effects.

The kickback figures come from the kickback bench (`make kickback CORNER=<corner>`, schematic, trim 32, no mismatch), whose deck the comparator bench also runs at its end. It drives both slices through clk_buf from the summer's output stage with a signal that toggles every comparator, runs each mode with the clocks running and with both held low, and prints the largest difference of a tap pair between the two decks at the decision instants, in mission and in cal. A tap move d moves the threshold by g·d in mission, g the reference pair's gain against the signal pair's, so the printed move bounds the threshold's. The moves of the present comparator on the ladder with 150 fF a tap are given below, all within the 2 mV budget.

| corner | mission (mV) | cal (mV) |
|---|---|---|
| tt | 0.90 | 1.19 |
| ss_hot | 0.59 | 0.66 |
| ss_cold | 0.92 | 1.13 |
| ff_cold | 1.21 | 1.76 |
| ff_hot | 0.67 | 0.83 |

With 100 fF a tap the same comparator gave 0.55 to 1.67 mV at the other corners but 2.27 mV in cal at ff_cold, and the changes tried against that miss are recorded in the failure note "ADC: kickback in cal over 2 mV at ff_cold on the faster comparator", section 2.

Before the taps were decoupled the moves were 11.95 to 13.31 mV in mission and 1.73 to 3.19 mV in cal at tt, ss_cold and ff_hot, on the comparator with capacitor trim. On the varactor cell, mismatch seeds 1 to 3 at tt gave moves within 0.62 and 0.78 mV, and cwire 0.30 fF within 0.56 and 0.68 mV. On the present comparator and ladder, seed 3 has run at every locked corner, seeds 1 and 2 at ff_cold, and cwire 0.30 fF at ff_cold without mismatch (python3 -m benches.kickback --corner <corner> --seed N, and the same with SIGNOFF_CWIRE=0.30e-15), with the figures below. Seed 3 misses the budget in cal at ff_cold (bold), and the miss stands in signoff/pending.

| run | mission (mV) | cal (mV) |
|---|---|---|
| tt, seed 3 | 1.28 | 1.74 |
| ss_hot, seed 3 | 0.71 | 0.93 |
| ss_cold, seed 3 | 1.35 | 1.66 |
| ff_cold, seed 1 | 1.28 | 1.94 |
| ff_cold, seed 2 | 0.91 | 1.33 |
| ff_cold, seed 3 | 1.81 | **2.41** |
| ff_hot, seed 3 | 0.79 | 1.11 |
| ff_cold, cwire 0.30 fF, no mismatch | 1.16 | 1.75 |

The ports of bias and adc_ladder are given below.

| cell | port | function |
|---|---|---|
| bias | iref | 20 µA in, from a source on vdd |
| bias | nb, ib | gate bias at 5 µA a fin from iref |
| bias | ngm | gate bias at 5 µA a fin at tt, 1/R-tracking |
| bias | vcm | termination common mode, 1/R-tracking |
| adc_ladder | refp6..refp0 | Vmid + (k-3) × step, 20 mV at tt |
| adc_ladder | refn6..refn0 | Vmid - (k-3) × step |
| adc_ladder | inp, inn | ADC input, the servo's sense |
| adc_ladder | ib | servo bias |
| both | vdd, vss | supply |

### 4.6 CTLE figures

The figures below come from `make ctle CORNER=<corner>` (bench ctle, schematic) at pkg 2, fc 3, lfg 7 and os 32, on the cells of the 1/R-tracking bias. The low-pass gain is its largest value from 1 MHz to 1 GHz with the peaking inputs held at vcm, and the low-pass corner is its -3 dB point at each fc code. The boost is the peaking path's gain at 4 GHz over its gain at dc, both at the summing node (sump - sumn over the pad difference), with the low-pass inputs held at vcm and both slices as load, the worst over all eight pkg codes. The path ends at the summing node, and the ADC input is no reference since the sum reaches it through the output stage's 0.8 MHz coupling. Compression is taken through the channel at full swing against ten times the response at a tenth of the swing. The lf_gain step is settled when the summing node and every unit's tail gate lie within 1 mV of their final value after a change from code 7 to code 8, where every bit toggles. The summing node's margin is the worst over every device on sump and sumn that carries current at pkg 7 and lfg 15, and the bench prints each device's vds and vdsat. The start-up figure is the bias cell with its termination load alone, without the channel. It is the ngm diode's current after vdd and iref ramp from 0 V over 1 µs, against the operating point's.

| figure | ss_cold | ss_hot | tt |
|---|---|---|---|
| low-pass gain range (dB) | 29.74 | 29.50 | 29.72 |
| low-pass rising steps, reversals | 15, 0 | 15, 0 | 15, 0 |
| low-pass gain a step at lf_gain 15 (V/V) | 6.86 | 3.12 | 5.55 |
| low-pass corner at fc 0, 1, 2, 3 (MHz) | 81.1, 40.8, 19.5, 9.4 | 82.3, 43.6, 23.1, 13.6 | 109.8, 56.1, 27.6, 14.2 |
| lf_gain step settled, shared gates' move (ns, mV) | 1.86, 20.2 | 1.46, 26.7 | 1.55, 24.3 |
| peaking boost over dc at the summing node, worst pkg code (dB) | 7.13 | 6.06 | 6.98 |
| peaking gain span at 4 GHz over pkg codes (dB) | 8.76 | 8.70 | 8.71 |
| peaking compression at the pad's peak (%) | 2.64 | 2.84 | 1.25 |
| compression at the ADC input (%) | 3.82 | 2.97 | 1.97 |
| summing node, worst margin over vdsat + 50 mV (mV) | 235.2 | 69.6 | 199.3 |
| ngm after a supply ramp, at the operating point (µA) | 55.2, 55.2 | 85.6, 85.6 | 80.2, 80.2 |
| front-end supply, iref included (mA) | 3.44 | 4.36 | 4.44 |
| ADC input moved by live data in offset cal (mV) | 0.0001 | 0.0020 | 0.0001 |
| the same with zero_en low, for scale (mV) | 138.0 | 108.2 | 111.8 |
| one pad's capacitance at 4 GHz (fF) | 182.2 | 182.4 | 168.2 |
| output common mode, ladder midpoint (V) | 0.426, 0.426 | 0.410, 0.410 | 0.478, 0.478 |
| bench CPU time (s) | 878 | 644 | 1072 |

The offset-cal figure is the largest move of the ADC-input difference from its quiet value at any instant while the bench transmitter sends PRBS7 through the channel with zero_en high, a project row of at most 1 mV. The core's current rises from 55 µA at ss_cold to 86 µA at ss_hot, and the low-pass corner at fc 3 from 9.4 to 13.6 MHz, so the pole follows temperature as well as R·C. The boost row comes from the bench's ac part run alone on the present cells (`python3 -m benches.ctle ac`), the worst code being pkg 7 at each corner. The ff corners have not been run on this bench.

The crossed bench (python3 -m benches.crossed gain, ss devices, 105 °C, 0.665 V, pkg 7, fc 3, lfg 15, both paths driven, schematic) gives the front end's gain in LSB over the resistor spread below, the plateau being the largest gain from 1 to 100 MHz. The 4 GHz ratios lie within the project rows' ±15 %, but the plateau ratios miss them, because the low-pass gain stages and transconductor no longer follow their resistors.

| figure | rfac 0.8, cfac 0.9 | rfac 1.0 | rfac 1.2, cfac 1.1 |
|---|---|---|---|
| ladder LSB (mV) | 32.15 | 39.17 | 45.99 |
| gain at 4 GHz over rfac 1.0, in LSB | 0.941 | 1 | 1.046 |
| plateau gain over rfac 1.0, in LSB | **0.785** | 1 | **1.160** |
| summing node and vsr (V) | 0.440, 0.172 | 0.438, 0.181 | 0.438, 0.186 |
| summing node, worst margin over vdsat + 50 mV (mV) | 73.3 | 69.9 | 69.6 |

## 5. ADC

### 5.1 adc_cmp

The comparator is a StrongARM latch with two input pairs on shared integrating nodes, so it decides on the sign of (vip - vin) - (vrp - vrn). It evaluates while clk is high and resets while clk is low. The tail has 14 fins, the signal pair 6 fins a side and the reference pair 3. The cross-coupled latch pairs are super-low-threshold devices, 4 fins NMOS and 2 fins PMOS, so regeneration starts before the outputs have sunk to the lvt PMOS threshold. An inverter on each latch output drives the SR stage, in which each of q and qb has its own pull-up and pull-down set from both sides at once and a minimum inverter pair holds the state through reset, so q rises as soon as qb falls. The set inverters and the SR stage are super-low-threshold devices as well.

The 6-bit trim is redundant: its weights are sub-binary, so the ranges of neighbouring codes overlap and the logic's successive approximation recovers from a bit that weighs more or less than planned. Every set bit raises the threshold. Bits 5 to 3 steer reference devices of 4, 2 and 1 fins with switches of 3, 2 and 1 fins. Bits 2 to 0 set the gates of a one-fin auxiliary pair on the integrating nodes from a static resistor DAC, so the integrating nodes carry two fins of drain for them and no varactor. Each DAC node senses the input's common mode through 2.2 MΩ from vip and from vin, and a set bit lifts auxr and lowers auxl through 20, 36 or 64 MΩ from its bit line, so the steps are ratios of resistors and the auxiliary pair's gain follows the signal pair's over the common-mode range. 2 fF on each DAC node holds it against the integrating nodes' swing. The sensing loads the summer's outputs by 2.2 MΩ a comparator, differentially.

With cal_en = 1, transmission gates move the signal pair's gates onto vrp and vrn, so the trim nulls offset and reference gain error at the comparator's own threshold. The cal gates have two fins, as the signal gates do: the falling tail and drains kick the pair's gates during a decision, and behind one-fin cal gates that kick left every trimmed threshold about 7 % short of its tap (ADC bench at tt, seeds 1 and 2, earlier cell). The operating point starts from the reset state with q = 0, since at -20 °C on slow devices the homotopy otherwise found no operating point in some decks.

| port | direction | function |
|---|---|---|
| vip, vin | input | signal pair, common mode 0.35 to 0.62 V, sensed by the trim DAC |
| vrp, vrn | input | reference taps refp[k], refn[k] |
| clk | input | evaluate while high, reset while low |
| q, qb | output | q = 1 when (vip - vin) > (vrp - vrn) |
| trim5..trim0 | input | trim code, bits raise the threshold, code 33 nearest zero at tt |
| cal_en | input | 1 puts the signal pair on vrp and vrn |
| vdd, vss | supply | |

### 5.2 clk_buf and adc_slice

One clk_buf serves one clock phase. An input inverter of 6 + 6 fins takes the bench clock and drives a 20 + 20-fin inverter for ckc, the clock of one slice's seven comparators (140 fins of clock pin), and an 8 + 8-fin inverter for ckd, the deserialiser's clock. Both outputs have the polarity of ck. The slice, adc_slice, is an include file of the benches that holds seven comparators. Comparator k compares the shared input with refp[k] - refn[k] and takes the trim bits tK_5..tK_0.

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

The figures below come from `make adc-cmp CORNER=<corner>` (bench comparator, schematic, no mismatch, cwire 0.15 fF), which maps the threshold of every trim code, and from its trim part with doubled wire loads (python3 -m benches.comparator --part trim, SIGNOFF_CWIRE=0.30e-15). At ff_cold the bench ran its trim and common-mode parts alone (python3 -m benches.comparator --part trim and --part common_mode), so the sensitivity, power, hold and clock-path figures there were not run. A gap is the largest step between the 64 reachable thresholds in order. The decision time runs from ckc at 50 % to q at 50 % for 1 mV either side of the code-32 threshold, the worst of both polarities and four cycles. The output-valid time runs from ckc at 50 % to the last instant at which q and qb come within 10 % of vdd of their rails, over the same decisions at every common mode. The raw offset's sigma comes from the devices' simulated sensitivities and the mismatch draw's 15 mV / sqrt(nfin), and the range is the shorter side of the thresholds reached. The clock-path delay runs from the bench clock's ideal 50 % point to the decision instant, found by bisection on an input step. The CPU times come from runs beside other work on the shared machine, three of this bench at once.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decision time for 1 mV at 0.385 to 0.56 V (ps) | 39.68 | 50.94 | 48.05 | 31.81 | 34.40 |
| decision time for 1 mV at 0.35 to 0.62 V (ps) | 43.44 | 55.22 | 55.84 | 35.68 | 37.26 |
| SR latch output valid, 1 mV (ps) | 47.49 | 59.62 | 58.99 | 38.79 | 40.07 |
| earliest output change after the clock (ps) | 21.88 | 29.04 | 26.16 | not run | 19.14 |
| largest trim gap at cwire 0.15 fF (mV) | 4.13 | 3.75 | 4.38 | 4.50 | 5.12 |
| largest trim gap at cwire 0.30 fF (mV) | 4.12 | 3.75 | 4.38 | 4.13 | 4.13 |
| thresholds reached at 0.15 fF, low and high (mV) | -75.1, 76.6 | -74.3, 77.2 | -66.7, 67.8 | -75.1, 76.6 | -84.7, 86.2 |
| thresholds reached at 0.30 fF, low and high (mV) | -69.1, 70.2 | -67.2, 69.3 | -60.8, 62.2 | -70.4, 70.7 | -77.9, 78.7 |
| bit 0 to bit 5 mean steps at 0.15 fF (mV) | 3.8, 7.0, 12.8, 17.3, 39.0, 73.1 | 3.5, 6.7, 11.8, 16.8, 39.5, 73.8 | 3.8, 6.2, 11.6, 15.5, 34.0, 63.2 | 4.2, 7.5, 13.8, 17.4, 38.3, 70.9 | 4.4, 7.6, 13.7, 19.5, 43.8, 81.9 |
| bit 0 to bit 5 mean steps at 0.30 fF (mV) | 3.7, 7.0, 12.3, 13.9, 35.0, 68.4 | 3.5, 6.2, 11.4, 12.6, 34.6, 68.9 | 3.5, 6.1, 11.0, 12.2, 30.9, 59.8 | 4.1, 7.4, 13.4, 14.4, 35.0, 66.9 | 4.2, 7.5, 13.2, 15.5, 39.5, 76.8 |
| range in raw offset sigma (sigma in mV) | 5.07 (14.79) | 4.88 (15.22) | 4.81 (13.86) | not run | 5.52 (15.35) |
| search ends from the balance, worst at 0.15 and 0.30 fF (mV) | 2.05, 2.05 | 1.87, 1.87 | 2.18, 2.18 | 2.25, 2.05 | 2.55, 2.53 |
| comparator power at 4 GHz (µW) | 17.4 | 15.8 | 14.5 | not run | 21.9 |
| clk_buf power, one phase (µW) | 40.5 | 33.5 | 32.3 | not run | 52.9 |
| clock-path delay (ps) | 20.2 | 24.6 | 23.5 | not run | 18.2 |
| bench CPU time, whole bench (s) | 3528 | 3034 | 2652 | not run | 5103 |

No single bit lowers the threshold, and each bit is at most the lower bits' sum plus bit 0, at every corner and both wire loads, by a margin of 0.28 mV or more. The search's end comes from a model of the logic's trim rule run on each map. Every cal decision around the zero code agrees with the map at the corners where the whole bench ran. The smallest range, 66.7 mV at ss_cold, is 4.81 sigma of that corner's 13.86 mV raw offset. With doubled wire loads the range there falls to 60.8 mV, 4.39 sigma of the raw offset at 0.15 fF; the sensitivities have not been run at 0.30 fF.

The decision time for 1 mV at each input common mode is given below, at the five corners and at the six crossings of section 10, where the bench ran its common-mode part (python3 -m benches.comparator --part common_mode with the crossing's SIGNOFF_ values). The ADC input's common mode lies between 0.385 and 0.56 V at every locked and crossed corner.

| decision time for 1 mV (ps) | 0.35 V | 0.385 V | 0.47 V | 0.56 V | 0.62 V | output valid |
|---|---|---|---|---|---|---|
| tt | 43.4 | 39.7 | 35.2 | 34.1 | 34.0 | 47.5 |
| ss_hot | 55.2 | 50.9 | 46.5 | 46.2 | 46.8 | 59.6 |
| ss_cold | 55.8 | 48.0 | 40.9 | 39.9 | 40.1 | 59.0 |
| ff_cold | 35.7 | 31.8 | 27.1 | 26.4 | 26.3 | 38.8 |
| ff_hot | 37.3 | 34.4 | 31.2 | 30.3 | 30.5 | 40.1 |
| ss devices, 0.735 V, -20 °C, rhigh | 53.0 | 44.8 | 37.7 | 36.2 | 35.6 | 56.5 |
| ss devices, 0.735 V, -20 °C, rlow | 53.0 | 44.8 | 37.7 | 36.2 | 35.6 | 56.7 |
| ss devices, 0.735 V, 105 °C, rlow | 53.5 | 47.5 | 43.6 | 41.9 | 41.9 | 57.2 |
| ss devices, 0.665 V, 105 °C, rlow | 55.2 | 51.0 | 46.5 | 46.1 | 46.8 | 59.9 |
| ff devices, 0.665 V, 105 °C, rlow | 38.4 | 35.9 | 34.1 | 33.4 | 34.0 | 42.2 |
| ff devices, 0.665 V, 105 °C, rhigh | 38.4 | 35.9 | 34.2 | 33.5 | 33.2 | 41.9 |

The trim part ran at two of the crossings, cwire 0.15 fF. At ff devices, 0.665 V, 105 °C, rlow the largest gap is 4.37 mV, and at ss devices, 0.735 V, 105 °C, rlow it is 5.12 mV, with no bit lowering the threshold and each bit inside the lower bits' sum plus bit 0. The trim map at the other four crossings has not run on the present comparator.

The threshold at code 32 moves by 3.75 to 5.62 mV between common modes of 0.35 and 0.62 V at these corners, so the trim holds at the common mode where it was found, which the ladder's servo shares with the taps (section 4.5). The ADC input and the ladder midpoint stay between 0.388 and 0.558 V at every locked and crossed corner (`make common-mode`, operating points of the lane deck at the start codes, with the ladder's servo), inside the characterised range. The SR latch output changes no sooner than 19.1 to 29.0 ps after its own clock rises, so it holds past the retiming edge of the other phase, 125 ps after sampling.

### 5.4 Mismatch and the ADC bench

Mismatch is a delvtrand value on every device of the lane, drawn by `benches/mismatch.py` from a seed and the device's instance path with a sigma of 15 mV / sqrt(nfin), and written once a seed as one include of alter lines. A device keeps its value in every deck that holds it, and a deck that holds a device the draw lacks fails. Stand-in bench loads of the deserialiser's pins are exempt.

The ADC bench (`make adc-bench CORNER=<corner>`, python3 -m benches.adc) drives both slices through clk_buf from the summer's output stage and the real ladder, at the lane's instance paths, with a seed's mismatch on every device. In cal it runs the logic's trim for all 14 comparators at once: six trials of successive approximation, one decision each, and a seventh cycle on each comparator's other candidate code. The candidate whose latch difference lies nearer zero is kept, the latch difference being outr less outl of the StrongARM latch, read every 2 ps from 20 to 110 ps after the slice's bench edge. Trim bits 2 to 0 set the auxiliary pair's gates through a resistor DAC whose time constant is near 2 ns, so a trial that moves them is held 40 cycles first, and so are the kept codes before mission. The logic waits 16 words before each vote (section 6.3). Without the holds the bench read the DAC unsettled (failure note "ADC: trim decisions taken before the trim DAC settles").

In mission the bench finds each comparator's threshold at its kept code from about two decisions that straddle it. The first is taken at the cal threshold moved by the shift that the comparators already done show. The next lies past the threshold that the last latch readings estimate. The nearest decisions either side are interpolated at the latest instant where both latch readings lie within 0.3 vdd, and a pair wider than 6 mV takes more decisions first. Both slices work on the same comparator at a time, from the middle tap out, so the shared input moves by a few mV between half cycles. The bench prints for every comparator and seed the error against the comparator's own tap, the decision error against comparator 3 and the raw error at code 32. It runs at a largest step of 2 ps with KLU. `make adc-step-check CORNER=tt` ran once end to end, at the start code with no trim, seed 1: against 1 ps without KLU the thresholds of comparators 3 to 5 moved by up to 0.475 mV, against the check's 0.2 mV, and the check failed. Its two runs' searches took 70 and 65 cycles, and a threshold moves by a few tenths of a mV with the comparator's recent decisions, so the check does not part the step's error from the history's (pending adc-step-check). An earlier check after a trim gave 0.16 mV at 2 ps and 1 mV at 5 ps.

The results at tt over seeds 1 to 10 are given below (run: `make adc-bench CORNER=tt`, schematic, latch readout with the holds, five seeds at once on the shared machine). They are the worst of 140 comparators. The other corners have not run with the holds.

| figure | tt |
|---|---|
| worst trimmed error against the own tap (mV) | 11.30 |
| mean trimmed error (mV) | 0.01 (3.16 rms) |
| worst decision error against comparator 3 (mV) | 13.57 |
| worst raw error at code 32 (mV) | 42.88 |
| ADC input less ladder midpoint, worst seed (mV) | 4.09 |
| cycles a seed | 229 to 235 |
| ngspice CPU a seed (s) | 700 to 766 |

Every trimmed error of seeds 1 to 10 is within the specification's 12 mV at tt, and 3 of the 140 exceed 8 mV. On another draw of the same mismatch a trimmed error at tt exceeds 12 mV, so the row is not met at tt. The bench stays outside the sign-off run. The holds make a seed cost about 240 cycles, against the plan's 80 CPU s a seed, so ten seeds at five corners would take some 33,000 CPU s, beyond the whole run's 200 CPU minutes. The rows adc_offset_trimmed and adc_seeds therefore stand open in signoff/pending with these figures. A trim DAC that settles within a cycle would bring the bench back to some 40 cycles a seed.

Before the holds, the bench with one decision a trim step (python3 -m benches.adc --settle 0) was compared once with the bisection that preceded it (`make adc-bisection`) on the same seeds, and `make adc-compare` gives the agreement below. Both read the trim DAC unsettled, the bisection because it switched between the candidate codes inside mission, and that sets most of the disagreement and the large errors. The same comparator's threshold also moved by up to 2 mV between schedules, from its recent history.

| figure | tt, seeds 1 to 10 | ss_cold, seeds 1 to 8 |
|---|---|---|
| comparators on the same code | 81 of 140 | 66 of 112 |
| threshold difference on the same code, mean and rms (mV) | 0.90, 4.97 | -0.12, 4.92 |
| threshold difference on the same code, largest (mV) | 17.13 | 19.54 |
| worst trimmed error, latch readout and bisection (mV) | 28.44, 25.53 | 24.30, 20.04 |
| cycles a seed, latch readout and bisection | 36 to 41, 139 to 165 | 36 to 41, 157 to 172 |
| ngspice CPU a seed, latch readout and bisection (s) | 101 to 138, 449 to 525 | 122 to 143, 503 to 579 |

The model and lane benches characterise the lane seed's comparators on the same rig (section 7). They take each comparator's threshold at the start code, which the operating point leaves settled, in about 32 cycles and 110 CPU s.

## 6. Logic

The receiver logic is synthesisable SystemVerilog in rtl/, one module a file. rx_top holds rx_deser, which runs on the buffered 4 GHz clocks, and rx_core, which runs everything else on the 500 MHz word clock. rx_deser retimes each slice's thermometer outputs on the opposite clock phase 125 ps after sampling, shifts them 1:8 on ck0 and loads a 112-bit word each word clock. rx_core encodes each sample as its count of ones, applies the FFE y[n] = 16 x[n] + ffe_pre x[n+1] + ffe_post x[n-1] with x = 2 code - 7, and resolves the DFE d[n] = (y[n] - dfe_tap s[n-1] ≥ 0) through a loop-unrolled select chain. A PRBS7 checker seeds itself, drops lock on a burst of errors and counts errors and checked bits. A signal detect watches the raw codes' amplitude. Around this datapath, the sequencer trains every analog code and every tap from reset.

### 6.1 Ports

The ports of rx_top are listed below. Every analog code of the front end and the ADC comes from the logic.

| port | direction | width | function |
|---|---|---|---|
| ck0, ck180 | in | 1 | 4 GHz clocks of slice 0 (even samples) and slice 1 (odd samples) |
| rst_n | in | 1 | reset, asserted at once, released through synchronisers on ck0 and the word clock |
| therm0, therm1 | in | 7 | slice outputs q6..q0 |
| reg_addr, reg_wdata, reg_write | in | 8, 16, 1 | register port on the word clock |
| reg_rdata | out | 16 | read data of reg_addr, combinational |
| word_clock | out | 1 | 500 MHz, ck0 / 8 |
| pk_gain, lf_corner, lf_gain, offset | out | 3, 2, 4, 6 | ctle_pk gain, ctle_lpf corner, ctle_lfvga gain, ctle_sum offset DAC |
| trim | out | 14 × 6 | trim[7 s + k] of comparator k in slice s |
| cal_en, zero_en | out | 1 | comparator cal, offset cal |
| trained, failed | out | 1 | sequence in run, sequence in fail |
| decisions | out | 16 | decided bits, bit 0 the earliest |
| prbs_errors, prbs_bits | out | 32 | error and checked-bit counters, saturating, cleared on restart and on entering run |
| prbs_lock | out | 1 | checker locked |

### 6.2 Registers

The register map is given below. Every address not listed is reserved. A code register reads the code in use; a write lands in the register at any time and drives the code only in manual mode, and leaving manual mode hands the register values to the loops and restarts the phase that was paused (section 6.3). A write that doesn't fit (a bit above the field's width, a signed value whose upper bits don't copy its sign, a dfe_tap above 0, a level of 0, a reserved or read-only address) is refused, leaves the register unchanged and sets status.write_error, which stays set until an accepted control write clears it.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0x00 | control | [0] manual, [1] restart (reads 0), [2] run_loops, [3] clear_error (reads 0) | 0x0004 | rw |
| 0x01 | status | [2:0] state (0 reset, 1 trim, 2 offset, 3 adapt, 4 run, 5 fail), [3] trim_fail, [4] offset_fail, [5] adapt_fail, [6] write_error, [7] gain_short, [8] no_signal, [9] eye_lost | 0x0100 | r |
| 0x02 | train_words | words from reset release or restart to run, saturating | 0 | r |
| 0x03 | trim_fail_mask | [13:0] comparators whose trim failed | 0 | r |
| 0x04 | events | [7:0] losses of signal, [15:8] losses of eye, each since reset and saturating at 255 | 0 | r |
| 0x10 | pk_gain | [2:0] | 0 | rw |
| 0x11 | lf_corner | [1:0] | 3 | rw |
| 0x12 | lf_gain | [3:0] | 8 | rw |
| 0x13 | lf_start | [3:0], lf_gain at reset and restart | 8 | rw |
| 0x14 | offset | [5:0] | 32 | rw |
| 0x15 | level | [6:0], 1 to 127 | 32 | rw |
| 0x16 | dfe_tap | 8-bit two's complement, -128 to 0 | 0 | rw |
| 0x17, 0x18 | ffe_pre, ffe_post | 6-bit two's complement | 0 | rw |
| 0x20 to 0x2D | trim0 to trim13 | [5:0] | 32 | rw |
| 0x30 to 0x33 | prbs_errors, prbs_bits | low and high halves | 0 | r |
| 0x34 | prbs_lock | [0] | 0 | r |

The flags of status behave as listed below.

| flag | set | cleared |
|---|---|---|
| trim_fail, offset_fail, adapt_fail | on entering fail from trim, offset or adapt (adapt_fail at the time-out) | on restart |
| gain_short | on entering fail from adapt with pk_gain at 7 and outer codes still rare | on restart |
| no_signal | from reset, and while the signal detect sees no data | by a window with data |
| eye_lost | on the restart that a loss of eye makes | on a restart by control.restart |
| write_error | on a refused write | by an accepted control write with clear_error |

### 6.3 Sequence

rx_seq steps through the phases below after reset release, and again after a write of control.restart. With the channel on the pads, vcm must first charge the channel's dc-blocking capacitors through the termination, which takes milliseconds after power-up, and rst_n must be held until the front end is biased. Each phase ends in the fail state with its flag set and the codes held when it doesn't finish in time, so training never hangs. The word counts include the phase's first word.

| state | what runs | ends | time-out (words) |
|---|---|---|---|
| trim | cal_en = 1, successive approximation of all 14 trims at once, 16 words to settle and 128 words of votes a step, 7 steps | after 1,009 words, in fail when a comparator never toggles inside its range | 1,536 |
| offset | zero_en = 1, successive approximation of the offset DAC on comparator 3's balance, a first step of 128 words to settle the zero and 128 words of votes, then 6 steps of 32 and 128 words | after 1,217 words, in fail when the balance lies beyond the DAC | 1,536 |
| adapt | the loops of section 6.4 at their training rates | in run when every loop and the offset loop have settled and the eye is open; in fail with gain_short when pk_gain is at 7 and outer codes stay rare | 17,500 words with signal |
| run | the offset loop, the AGC and lf_gain at their slow rates, the taps and the level as well while control.run_loops is set | on a loss of eye, by a restart | |
| fail | codes held, status flags set | on restart or reset | |

Training from reset therefore ends within 1 + 1,009 + 1,217 + 17,500 = 19,727 words of signal, inside the specification's 20,000. status.state and the flags are read at address 0x01, and train_words counts the words from reset release or restart to run. Adapt ends in run only with an open eye: the outer level at or above the outer threshold (96 in y, +120 mV) and the decisions toggling on at least one sample in four over the last AGC window. gain_short comes from three AGC windows in a row at pk_gain 7 that still ask for a step.

The signal detect (rx_signal) counts the raw codes at 2 or less and 5 or more, beyond ±40 mV, over windows of 32 words. Noise never reaches 40 mV, while data reaches 48 to 80 mV at the ADC at pk_gain 0, so comparator 3, which toggles on noise after offset cal, plays no part. A window with at least 16 such samples of its 512 finds the signal, and two windows in a row with fewer lose it. It measures in adapt, run and fail and holds its verdict through reset, trim and offset cal, where the ADC reads the taps or the zero. While there is no signal every loop holds its code, the AGC and adapt's time-out pause and status.no_signal is set. When data returns every loop's interval starts afresh from the held codes, so a module that starts sending late, or stops and returns, trains without a restart.

In run, an outer level under its floor (64 in y, one ADC code under the outer threshold) for 4,096 words in a row with signal is a loss of eye. It sets status.eye_lost, counts in events and restarts training from reset. Words without signal or in manual mode count for nothing.

In manual mode every phase pauses and no time-out runs. Leaving manual mode restarts the phase that was paused: trim and offset cal start their search again from its first step and their watchdog from 0, and adapt starts its time-out again from 0 with the loops on the register codes and every settling count cleared.

### 6.4 Loops

Each loop owns one cursor of the FFE output, so no two loops follow the same gradient. Every vote is sign-sign: a loop sums the signs of its error products over its interval and steps one code when the sum clears its dead zone. The error is e = z - level s[n], with z = y - model_tap s[n-1], and the decisions are those of the DFE. The loops are listed below with their intervals and dead zones in training and in run.

| code | cursor | rule | interval (words) | dead zone (votes) |
|---|---|---|---|---|
| level | 0 | the transitions' level against the outer threshold; level = outer level - \|model_tap\| | 32, 256 | 96, 384 |
| model_tap | 1 of the error | sign-sign LMS on the 0 level; rests toward dfe_tap while its vote lies within half the dead zone | 32, 256 | 64, 256 |
| dfe_tap | 1 of the decisions | centres the threshold between the inner edges of the clouds after a 0 and after a 1, held at or below 0; steps toward zero from beyond -32 while fewer than 3 decisions in 8 toggle | 32, 256 | 2 in z |
| ffe_pre | -1 | steps against its vote once both taps have settled | 64, 512 | 160, 640 |
| lf_gain | 2 | a positive cursor 2 asks for more gain; once settled in training it turns back only on a vote stronger than the one that brought it, never onto an end | 256, 4,096 | 192, 768 |
| ffe_post | 2, through h1 | held at 0 while lf_gain rests inside its range; adapts when lf_gain rests at an end, on the side of zero that continues lf_gain beyond it, and returns to zero once lf_gain's vote points inward | 64, 1,024 | half a step |
| pk_gain (AGC) | raw codes | starts at 0 and only steps up: at once while the raw codes 0 and 7 are fewer than one sample in 64, and otherwise when more than half of the transitions read inside the outer thresholds, that window judged once lf_gain has reached its null or an end | 128, 2,048 | |
| offset | comparator 3's balance | runs from the offset phase on, counted afresh after every lf_gain step | 64, 1,024 | 48, 192 |

Too little low-frequency gain leaves the doubly differentiated shape, whose cursor 2 is positive, and too much leaves it negative, so cursor 2 has a null inside the lf_gain range. A sign-sign loop at a null between two codes alternates between them, so a loop counts as settled once it has stayed on two adjacent codes for a set number of updates: 16 for the level and both taps, 8 for ffe_pre, 4 for lf_gain and ffe_post, 16 for the offset, and 3 AGC intervals without a step. An update counts only while the decisions toggle on at least one sample in eight over the last 16 words, and an AGC window gives a verdict only while the raw codes' sign changes on at least one sample in eight. A code at a rail is unsettled only while its vote still points past the rail: ffe_pre at -32 or +31 stays unsettled while its vote asks for more, lf_gain at an end counts once ffe_post has settled, and pk_gain resting at 0 with frequent outer codes is settled, while at 7 a window that still asks for a step is not quiet. The model tap counts on two adjacent groups of four codes, an eighth of an ADC code, since near comparator 3 its vote hardly changes over a few steps and the rest toward dfe_tap can cycle it over three or four codes for good. A pk_gain step starts every count again. The AGC judges the raw codes, so while the outer codes are rare it steps without waiting for any other loop. Once they are seen it waits for lf_gain to reach its null or an end, at first and again after each of its own steps, so that the ISI of a far-off lf_gain doesn't lift the level. The ADC has no threshold above +120 mV, so a level of 121 mV and one of 160 mV read alike, which is why the AGC only steps up.

The DFE tap is placed by the eye's edges rather than by LMS, because the eye of the 3-bit decisions is set by the inner edges of the clouds, not by their medians. A cloud that never read the code across its comparator is taken to reach that code, since its 1e-12 tail is too rare to show in training. The ADC codes put y on odd multiples of 16, so a tap between -48 and -80 can make decisions that repeat the last bit and still balance the edges of the wrongly sorted clouds. PRBS data toggles on half its bits, which is why a low toggle count pulls the tap back. lf_gain's rule after settling keeps it on the code of its pair with the weaker vote: every lf_gain step moves the low-pass offset and restarts the offset loop's settling count, so an lf_gain that alternated at its null would keep the offset from settling.

### 6.5 Implementation

The modules are listed below.

| module | function |
|---|---|
| rx_reset_sync | reset that asserts at once and releases on the clock |
| rx_deser | retiming on the opposite phase, 1:8 per slice, word clock, 112-bit word |
| rx_encode | count of ones, so a single bubble moves the code by at most one |
| rx_ffe | 3 taps, main tap 16, one word of history for cursor -1 across the word boundary |
| rx_dfe | both hypotheses per sample, 16-deep select chain, last decision carried across words |
| rx_prbs | PRBS7 checker, self-seeding, lock after 32 good bits, drop of lock and a new seed after 8 errors in 128 checked bits, saturating counters, all cleared on restart and on entering run |
| rx_signal | signal detect by amplitude on the raw codes |
| rx_trim | successive approximation of the 14 trims with a majority vote |
| rx_offset | offset cal of the summer's DAC on comparator 3, then the background loop |
| rx_adapt | level, taps, lf_gain and AGC |
| rx_settle | settling count of one loop's code |
| rx_search | one successive-approximation search with its vote counter |
| rx_seq | sequence, time-outs, gain_short and loss of eye |
| rx_regs | register block |
| rx_core | the word-clock logic |
| rx_top | rx_deser and rx_core |

Latency on the word clock is one word from the samples to the codes, three to the FFE output, four to the decisions and five to the PRBS checker. `make rtl-lint` (Verilator, -Wall) reports no warning, and `make rtl-synth` (Yosys, generic cells) maps rx_top to 28,620 cells, 2,191 of them flip-flops. The flow's timing needs three constraints that the RTL states in its comments: the word clock is generated from ck0 divided by 8, therm0 and therm1 are inputs on ck0 and ck180 with 80 ps maximum and 60 ps minimum input delay, and the hold-to-word register path is a multicycle of 4 ck0 cycles for setup and 3 for hold.

### 6.6 Logic bench and reset test

The logic bench (`make logic`, bench logic) runs rx_top in Verilator under cocotb and closes its loops around a plant, the model's response at one corner saved by the model stage of the lane bench (tests/cases/logic/, made by `make logic-cases`, and the crossing's plant by `make logic-crossing`). Each word the plant turns the codes that rx_top drives into the slices' thermometer outputs with noise and jitter from a fixed seed. The plant of training, checker_run, lf_start, loops and the cases from gain_short to checker_jump sends PRBS7, so the RTL's own checker is judged beside the bench's count of errors. checker_random and the cases from trim_fail on send PRBS31. Plants made from a corner's plant scale its cursors, and a silent plant is the tt plant with every cursor at zero. The corner plants were saved without mismatch, so both slices sample at the same instant. In a plant whose slices sample apart, the bench judges lf_gain against the null of the two slices' mean cursor 2, which the lf_gain loop nulls over both slices' samples, and the residual ISI of the worse slice. The cases are listed below.

| case | what it checks |
|---|---|
| training | training from reset at tt, then 100,000 words of run with no error |
| offset_drift | the offset code over the same 100,000 words of run |
| checker_run | the RTL's checker over the same run: locked, its errors equal to the bench's count |
| lf_start_seed_1 to 10 | restarts from lf_start 0 and 15, ten seeds each; both end within 2 codes of each other, with residual ISI of 5 mV or less at the codes found |
| loops_seed_1 to 10 | the same trainings against the tt plant's own optimum at the trained pk_gain: lf_gain within one code of the plant's cursor-2 null, residual ISI within 0.5 mV of the plant's best over lf_gain and ffe_pre, eye of 1.5 LSB or more |
| gain_short | the tt plant's cursors times 0.5, too weak for pk_gain 7: fail with gain_short, pk_gain 7, codes held |
| crossing | the plant of ss devices, 105 C, 0.665 V, rfac 0.8 and cfac 0.9: run with an eye of 1.5 LSB or more, or fail with a flag |
| pk_gain_0 | the ss_cold plant's cursors times 1.6, with frequent outer codes at pk_gain 0: run at pk_gain 0 |
| silence | 30,000 words of the silent plant from reset: still in adapt, no_signal set, no fail |
| late_start | the silent plant, then the tt plant from word 6,500: run within 20,000 words of the data's start, eye of 1.5 LSB or more, the checker locked with no error |
| stop_return | trained at tt, then 25,000 silent words in run and 20,000 words with data again: no code moves from 256 words after the stop to the return, no restart, eye of 1.5 LSB or more at the end |
| pause_in_trim | a manual pause of 20 words at word 500, inside trim: every trim within one code of the same seed's unpaused run |
| checker_random | trained at tt on PRBS31, then 4,000 words of run: the checker never locks |
| checker_jump | trained at tt: the checker locks in run, a jump of 5 bits at run word 1,000 drops the lock and it returns before run word 3,000, where a restart reads every counter 0 |
| trim_fail | a comparator offset beyond its trim range: fail state, trim_fail, codes held, no hang |
| offset_fail | a CTLE offset beyond the offset DAC: fail state, offset_fail, codes held |
| lf_offset_plus, lf_offset_minus | a low-pass offset of ±4 mV for every lf_gain code |
| temperature | trained on the ss_cold plant, then run on the ss_hot plant for 40,000 words without a reset |
| agc_ss_hot, agc_tt_comparator6 | every pk_gain code visited from reset and its eye, at ss_hot and at tt with comparator 6 at -8 mV, then 100,000 words of run |
| equaliser | RTL decisions against the model's FFE and DFE bit for bit over a PRBS31 stretch |
| register_writes | every kind of write that doesn't fit refused and flagged, writes in range taken |

The reset test (`make reset`, bench reset) drives every input of rx_top to a known value in Icarus, asserts reset and checks every output bit once a word for 64 words and reg_rdata at all 256 addresses. In the same words it checks by name every flop of the signal detect, the gain_short and loss-of-eye rules, the checker's window and the event counts, which no output shows whole.

Every bit was known after reset: 0 unknown bits of 24,320 checked (run: `make reset`, Icarus, 0.3 CPU s).

The logic bench's results are given below (run: `make logic`, bench logic, Verilated RTL around the model's corner plants, 198 CPU s). 31 of its 41 cases pass. Each lf_start case trains from both starts to the same codes, pk_gain 3, lf_gain 8 and ffe_post 0, within 6,406 to 8,918 words, and misses for residual ISI alone: the tt plant leaves 5.27 mV at the null, over the 5 mV that the case demands. The loops' own judgement of the same trainings passes at every seed, since 5.27 mV is the plant's best at pk_gain 3.

| case | result | figures |
|---|---|---|
| training | pass | 5,398 words, eye 2.0 LSB, pk_gain 3, lf_gain 8, offset 31, dfe_tap -48, no error in 1,599,488 bits of run |
| offset_drift | pass | trained at 31, visited 31 and 32 over 100,000 words of run, 97 changes |
| checker_run | pass | locked, 0 errors in 1,600,506 checked bits |
| lf_start_seed_1 to 10 | miss | lf_gain 8 and ffe_post 0 from both starts, cursor 2 -0.45 mV, residual ISI 5.27 mV |
| loops_seed_1 to 10 | pass | lf_gain 8 against the plant's null at 7.76, residual ISI 5.27 mV against the plant's best of 5.27 mV, eye 2.0 LSB |
| gain_short | pass | fail at word 3,543 with gain_short at pk_gain 7, no code moved |
| crossing | pass | run in 5,494 words at pk_gain 7 and lf_gain 9, eye 2.0 LSB |
| pk_gain_0 | pass | run in 5,590 words at pk_gain 0 and lf_gain 5, eye 2.0 LSB |
| silence | pass | adapt with no_signal set after 30,000 words, codes at their reset values |
| late_start | pass | run at word 8,824, 2,324 words after the data's start, eye 2.0 LSB, checker locked with 0 errors in 33,276 bits |
| stop_return | pass | no code moved while silent, one loss of signal counted, no restart, eye 2.0 LSB before the stop and after the return |
| pause_in_trim | pass | every trim on the unpaused run's code |
| checker_random | pass | no lock over 4,000 words of run |
| checker_jump | pass | lock at run word 3, dropped at 1,008 after the jump at 1,000, regained at 1,010, every counter 0 after the restart |
| trim_fail | pass | fail at word 1,012, trim_fail set, trim_fail_mask 0x0200, no code moved |
| offset_fail | pass | fail at word 2,229, offset_fail set, no code moved |
| lf_offset_plus, lf_offset_minus | pass | ±4 mV a code, trained in 7,446 and 7,510 words, eye 2.0 LSB, offset 31 and 32 |
| temperature | pass | eye 1.94 LSB trained cold, 0.06 LSB on the hot plant at the cold codes, 2.0 LSB after 40,000 words of run at pk_gain 5 and lf_gain 12 |
| agc_ss_hot | pass | pk_gain 0 to 5 visited, eye 2.0 LSB, no error in 1,599,488 bits |
| agc_tt_comparator6 | pass | pk_gain 0 to 3 visited, eye 2.0 LSB, no error in 1,599,488 bits |
| equaliser | pass | no mismatch in 31,422 bits |
| register_writes | pass | 16 writes refused and flagged, 3 taken |

The sign-off run plants two faults in the logic, each in a copy of the project. A DFE select chain that starts from the wrong sample at the word boundary turns the equaliser case, run alone (`python3 -m benches.logic --case equaliser`), which then finds 939 mismatches in 31,422 bits. The lf_gain vote with its sign flipped turns loops_seed_1, run alone (`python3 -m benches.logic --case loops_seed_1`, which also prints lf_start_seed_1): lf_gain ends at 15 from both starts, 7.2 and 3.3 codes from the null, and the eye is -5.06 LSB from lf_gain 0. Neither whole bench can serve as a fault's check while its lf_start cases miss.

## 7. Model

The bit-by-bit model in model/ describes the lane with the logic's own integer equations. It takes every analog parameter from block simulations made at the bench's corner, through the same device models and netlist as the lane, in the model stage of the lane bench. Its inputs are listed below.

| input | source |
|---|---|
| front end | transient pulse at the ADC input from transmitter, channel, pads and rx_afe with both slices as load, a single 1 in 0s and a single 0 in 1s at the bench amplitude, each less its steady background, recorded 120 bits past the pulsed bit |
| remainder | one decaying exponential fitted to each record's last 48 UI, which continues the record past its end; a misfit over 5 % rms of the tail, or a time constant over 240 UI, stops the bench |
| codes | pulses at pk_gain 0 and lf_gain 8 (the reset codes), one step along each gain axis (pk_gain 7, lf_gain 15), others by superposition of the two paths' steps, and the trained codes simulated before the eye is taken |
| record length | pulses at a tenth of the bench amplitude in both polarities, whose odd part's cursors with its remainder must sum to within 0.1 mV of zero with the last inside the record below 5 µV, or the bench stops; the even part's sum is printed |
| offset | ADC-input offset at the operating point with zero_en high, at offset codes 32 and 48 for the DAC's step |
| thresholds | ladder tap differences at the operating point, the mismatch-free comparator's threshold against its trim code from bisection runs of one comparator (codes 0 and each bit alone), and each of the lane seed's 14 comparators at the start code on the ADC bench's rig with the seed's draw, from about two latch readings (section 5.4); a comparator's transfer is the mismatch-free one moved onto its own threshold |
| noise | 2 mV rms at the pads times the noise gain (ADC-input noise over pad-referred noise, 10 MHz to 20 GHz) at the trained codes |
| jitter | 0.02 UI rms through the slope at each sample |
| clock path | bench clock edge to the comparators' decision instant, found by bisection on an input step |
| slice delays | each slice's clk_buf delay on the ADC bench's rig with the lane seed's draw, less the delay on the same rig without it |

Each bit adds half of its own polarity's pulse, so compression in either direction is kept. The remainder adds cursors from the record's end to cursor 256, the longest history that the plant holds, and the last of them carries the exponential's sum from there on, so the tail's whole sum enters the residual ISI, the eye, the long run and the training plant. The model stage saves these figures as a plant, and the Verilated rx_top trains from reset around it under cocotb (section 6.6), with PRBS31 data and noise and jitter from a fixed seed. Slice 0 decides the even samples and slice 1 the odd ones, each at the lane's phase plus its own delay. The plant states both delays and holds each slice's cursors at its own instant, one list for both when the delays are equal, and the FFE of a sample takes its neighbours from the other slice. The eye, the phase sweep, the budget and the long run sample each slice at its own instant in the same way, and the budget reports the worse slice of each figure. With both delays zero every figure equals that of a single sampling instant bit for bit, which the unit tests check on the tt plant and a synthetic pulse. Training runs twice, first at the main cursor's phase and then from reset again at the best phase of the first pass, and the pass with the larger eye is kept. The codes that the logic found, trims included, are the only codes that the eye, the long run and the lane use.

The eye is statistical: each sample's code probabilities at the trimmed thresholds are convolved through the FFE and split by the previous bit, and the eye is the gap in z between the lowest 1 and the highest 0 whose tails lie below 1e-12, in LSB (32 counts of y), over one PRBS11 period. The phase is swept in 2.5 ps steps, and the timing margin is the open range around the best phase. Residual ISI is the sum of every cursor after the FFE but 0 and 1, half of each swing, and the slow tail is its share past cursor 12, the remainder included. The long run sends 10⁶ PRBS31 bits with noise and jitter at the trained codes.

The model's results are given below (run: bench model at each locked corner in the clean-clone sign-off run of section 11, on the present cells and logic, model on schematic block simulations with the lane seed's mismatch on every device, with the logic trained around it; `make model CORNER=<corner>` repeats one corner). The eye and the long run are estimates with 2 mV rms input noise and 0.02 UI rms jitter. train_words is the larger of the two passes, and the kept pass gave 2.0 LSB at every corner. At ss_cold the first pass gave 1.0 LSB and the second, from the first pass's best phase, 2.0. The offset code dithers about 33 in run, and the offset row gives the ADC-input offset at the code read.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| eye after FFE and DFE (LSB) | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| timing margin (UI) | 0.30 | 0.22 | 0.24 | 0.32 | 0.28 |
| training from reset (word clocks) | 8,150 | 6,550 | 7,510 | 8,278 | 6,870 |
| pk_gain, lf_gain, offset | 3, 4, 33 | 4, 7, 33 | 2, 4, 33 | 2, 2, 33 | 5, 5, 33 |
| level, dfe_tap, ffe_pre, ffe_post | 49, -48, 0, 0 | 48, -48, 0, 0 | 49, -48, 0, 0 | 48, -48, 0, 0 | 49, -48, 0, 0 |
| trims, lowest and highest | 21, 41 | 21, 41 | 20, 41 | 20, 43 | 21, 43 |
| outer level (mV) | 140.4 | 149.1 | 149.9 | 113.6 | 121.4 |
| cursor 2 after the FFE (mV) | +0.26 | +0.17 | -0.93 | +0.23 | -0.12 |
| residual ISI (mV) | 6.95 | 11.63 | 14.65 | 4.14 | 4.59 |
| tail at 1e-12 (mV) | 34.05 | 35.37 | 40.33 | 27.94 | 27.33 |
| noise gain | 1.54 | 1.39 | 1.58 | 1.50 | 1.44 |
| worst threshold error after trim (mV) | 3.61 | 3.36 | 2.56 | 2.32 | 2.78 |
| ADC-input offset at the trained code (mV) | -0.09 | +1.69 | -0.19 | -1.47 | +0.48 |
| clock-path delay (ps) | 20.4 | 24.6 | 23.5 | 17.2 | 18.0 |
| slice 0 and slice 1 delay against it (ps) | -0.13, +0.03 | -0.14, +0.02 | -0.17, +0.02 | -0.09, +0.04 | -0.09, +0.04 |
| tenth-amplitude record: odd part's cursor sum (mV), last cursor (µV) | +0.004, 0.47 | +0.037, 0.30 | -0.082, 0.09 | +0.046, 1.28 | +0.010, 0.68 |
| tenth-amplitude record: even part's sum (mV) | 0.150 | 0.045 | 0.338 | 0.275 | 0.032 |
| compression offset at the bench amplitude (mV) | -1.78 | +4.43 | -11.20 | -2.80 | +1.17 |
| superposition error at the trained codes (mV) | 4.95 | 3.18 | 5.45 | 11.90 | 3.07 |
| long run, errors in bits | 0 in 1,000,062 | 0 in 1,000,062 | 0 in 1,000,062 | 0 in 1,000,062 | 0 in 1,000,062 |
| comparators on the ADC rig, cycles and ngspice CPU (s) | 32, 100 | 35, 109 | 35, 118 | 33, 108 | 35, 127 |
| bench CPU time (s) | 554 | 516 | 616 | 513 | 611 |

lf_gain trains to codes 2 to 7 and ffe_post stays at 0. pk_gain trains to 2 to 5, higher when hot, since the signal in LSB carries the output stage's gm over current, which falls when hot. The noise gain of 1.39 to 1.58 misses the plan's 1.5 at tt and ss_cold, and the tail T of 40.33 mV misses the plan's 35 mV at ss_cold and 35.37 mV at ss_hot. The residual ISI misses the specification's 5 mV at tt, ss_hot and ss_cold and most at ss_cold, where the slow tail past cursor 12 reaches 6.25 mV. With the mismatch the front end's common mode falls (failure note "Model: the tenth-amplitude record refused for the front end's even-order product", section 1), and the even-order product shows in the compression offset of -11.20 mV at ss_cold. The superposition error is the largest difference between the pulse that the two paths' steps predict at the trained codes and the one simulated there. doc/training_tt.png plots every code against word clocks for a training at tt without mismatch (run: the model run at tt of the earlier clean-clone run, `make training-plot` on its training.json); it has not been redrawn from the run above.

The same runs without mismatch, in the earlier clean-clone run on the cells now in analog/, gave an eye of 2.0 LSB at every corner, residual ISI of 5.12 to 11.31 mV, a noise gain of 1.30 to 1.45 and a tail T of 27.21 to 34.98 mV.

At the crossing of slow hot devices, 0.665 V and resistors at 0.8 (ss, 105 °C, rfac 0.8, cfac 0.9, python3 -m benches.crossed run --bench model --crossing ss_hot_lv_rlow, model on schematic block simulations) the eye is 2.0 LSB after 10,581 word clocks with no error in 1,000,062 bits. The AGC stands at pk_gain 7, its top, with the outer level at 102.0 mV, and the residual ISI is 6.60 mV with 0.38 mV past cursor 12.

### 7.1 Slow tail and the records' remainder

Each pulse record ends 120 UI after the pulsed bit, and the exponential fitted to its last 48 UI continues it. The low-pass pole now lies near 14 MHz at tt and fc 3 (section 4.6), so the tail decays by 32 to 240 UI a neper and part of it lies past the record's end. The plan holds the slow tail past cursor 12 to 0.5 mV. It is not met at any corner with the lane seed's mismatch. The figures are given below (same runs as the table above).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| residual ISI of the record alone (mV) | 6.80 | 11.10 | 11.76 | 4.09 | 4.43 |
| slow tail past cursor 12, remainder included (mV) | 0.79 | 1.62 | 6.25 | 0.75 | 1.06 |
| fitted time constant of the tail (UI) | 59 | 95 | 117 | 32 | 48 |

Without mismatch the slow tail was 0.49 mV at tt and 0.58 to 2.98 mV at the other corners, with fitted time constants of 50 to 240 UI.

A time constant of 240 UI is the slowest decay that the window resolves. A tail window under 10 µV rms that refuses one exponential is continued from its level at the record's end at that decay. The remainder adds 0.04 to 2.89 mV of residual ISI, most at ss_cold.

## 8. Lane bench

The lane bench repeats the model stage without the long run, then simulates the whole transistor lane at the corner. The bench transmitter sends 176 bits of PRBS7 (a 32-bit preamble, one 127-bit period and a 17-bit trailer) through the channel and pads into rx_afe, then into two clk_buf and two adc_slice, at the codes and trims that the logic found on the model and with cal_en low. The bench clocks ck0 and ck180 run at 4 GHz with 15 ps edges through 50 Ω, and their 50 % points lead the model's best phase by the measured clock-path delay. The 20 µA iref comes from the bench, and each analog supply has its own source. From bit 16 on, each slice's outputs are read where rx_deser retimes them, at the rising crossing of the other phase's ckd (ckd1 for slice 0, ckd0 for slice 1) less the setup time of the kit's flip-flop, and written into the capture file, and the Verilated rx_top decodes the capture with the trained codes written into its registers in manual mode. The bench aligns the decisions with the bits sent over the PRBS period and counts errors, and the logic's PRBS checker counts them as well. The eye at the ADC input is compared between transistors and model on the same pattern and phase, each slice at its own instant. The lane runs at a largest time step of 3 ps, and once more at 1.5 ps if ngspice aborts. Every device of the lane carries the lane seed's mismatch (seed 1), the draw from which the model stage characterised the comparators and clock paths, and the bench checks that each of the 994 comparator devices in the lane deck carries the offset of that characterisation.

The model leaves out what its plant does not hold. The pulses superpose the two gain paths' steps, so compression cross terms between the paths are missing. The comparators' kickback on the ladder and the summer, their decision time and their history enter only as the rig measured them at the start code. Each comparator's trim steps are the mismatch-free comparator's, moved onto its own threshold, and its cal threshold is taken equal to its mission threshold, since a cal threshold at another code would need the trim DAC to settle.

The lane's results are given below (run: bench lane in the clean-clone sign-off run of section 11, schematic, with the lane seed's mismatch on every device, at the codes and trims of its own model stage, which trained them as in section 7; `make lane CORNER=<corner>` repeats one corner). A run of 176 bits proves no low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| errors in bits compared | 0 in 127 | 0 in 127 | 0 in 127 | 0 in 127 | 0 in 127 |
| logic's PRBS checker, errors in bits | 0 in 153 | 0 in 153 | 0 in 153 | 0 in 153 | 0 in 153 |
| bits simulated | 176 | 176 | 176 | 176 | 176 |
| eye at the ADC input, transistors (mV) | 114.6 | 118.5 | 116.6 | 89.9 | 107.7 |
| eye at the ADC input, model (mV) | 123.1 | 121.0 | 126.9 | 103.5 | 112.1 |
| model against transistors (%) | 7.4 | 2.1 | 8.8 | 15.1 | 4.1 |
| comparator devices checked against the model's draw, differing | 994, 0 | 994, 0 | 994, 0 | 994, 0 | 994, 0 |
| energy (pJ/bit) | 0.426 | 0.395 | 0.318 | 0.503 | 0.639 |
| largest time step (ps) | 3 | 3 | 3 | 3 | 3 |
| model stage CPU time (s) | 533 | 470 | 545 | 443 | 485 |
| transient CPU time (s) | 247 | 277 | 261 | 261 | 232 |

The model against the transistors stays within the specification's 20 % at every corner with the mismatch, and is widest at ff_cold, 15.1 %. The earlier run without mismatch gave 0.7 to 2.6 %. The transient took 232 to 277 CPU s, 1.32 to 1.57 CPU s a bit against the plan's 1.5, missed at ss_hot, in that run on two cores while other runs used the machine's other six. The run on eight cores of an idle machine (section 11) gave 203 to 228 CPU s, 1.15 to 1.30 CPU s a bit.

doc/eye_tt.png shows the ADC input at tt, folded on the sampling instant (run: the lane run at tt of the earlier clean-clone run, without mismatch, `make lane-plot` on its record); it has not been redrawn with the mismatch.

### 8.1 Retiming slack

The retiming flip-flop is DFFASRHQNx1_ASAP7_75t_R, to which synthesis maps rx_deser's registers, since each has an asynchronous reset. Its setup comes from the RVT NLDM sequential library that the OpenROAD flow's asap7 platform loads by default, the TT library at tt, SS at ss_hot and ss_cold and FF at ff_cold and ff_hot. These are the kit's only characterised corners (TT at 0.70 V and 25 °C, SS at 0.63 V and 100 °C, FF at 0.77 V and 0 °C), so a corner's supply and temperature need not match its library's. The setup is interpolated in the unconditional setup_rising table at the direction of the q edge, at the q edge's own 10 to 90 % time and at the retiming ckd edge's, both measured in the lane run, since those are the slews that the flip-flop's pins see. The lane's waveform file (lane.txt) records ckc0, ckc1, ckd0, ckd1 and every q and qb.

For each decision from bit 16 on, a comparator whose latch changes is valid at the last crossing of vdd/2 by its q or qb after its clock (ckc0 or ckc1 rising through vdd/2) and before that clock's next edge. Its slack runs from there to the retiming edge less the setup time. The plan's 15 ps budget is stated for a 1 mV input, so the slack figure takes only decisions whose ADC input at the decision instant lay at least 1 mV from that comparator's trimmed threshold in the model. The decisions nearer than 1 mV, changed or not, are counted, and the worst slack with them is printed beside it. A slack below zero stops the bench. The figures are given below (run: bench lane in the clean-clone sign-off run of section 11, schematic, with the lane seed's mismatch).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| retiming slack, inputs at least 1 mV from the threshold (ps) | 79.2 | 45.7 | 59.1 | 84.9 | 83.3 |
| retiming slack, the nearer decisions included (ps) | 79.2 | 45.7 | 56.9 | 84.9 | 83.3 |
| comparator decisions nearer than 1 mV | 16 | 11 | 11 | 9 | 13 |
| latest latch output valid after its clock (ps) | 34.5 | 54.7 | 41.1 | 29.5 | 35.3 |
| comparator clock to retiming edge, shortest (ps) | 125.0 | 125.0 | 124.9 | 125.2 | 125.3 |
| largest setup time (ps) | 14.1 | 25.3 | 26.3 | 11.3 | 10.8 |
| ckd edge, mean 10 to 90 % time (ps) | 15.9 | 21.7 | 17.7 | 13.0 | 15.6 |
| latch output, largest 10 to 90 % time (ps) | 9.5 | 12.0 | 10.0 | 7.9 | 10.1 |

The slack meets the plan's 15 ps at every corner, with 45.7 ps at ss_hot, where the slow library's setup is among the largest and the comparator slowest. On the earlier comparator, which decided 1 mV in 81.8 ps at ss_hot, the slack there was -5.3 ps and the bench stopped.

## 9. Energy

Energy counts every analog supply current of the lane and iref × vdd, over 8 Gb/s. The split at tt is given below (run: bench lane at tt in the clean-clone sign-off run of the present cells, schematic).

| supply | mW |
|---|---|
| rx_afe (front end, bias, ladder and its servo) | 3.079 |
| adc_slice, two slices | 0.220 |
| clk_buf, two phases | 0.081 |
| iref × vdd | 0.014 |
| total | 3.394 (0.424 pJ/bit) |

## 10. Crossed corners and wire loads

The crossed corners pair each axis of the specification's ranges against the locked corners' pairing: supply 0.665 or 0.735 V, -20 or 105 °C, and the passives at the end opposite the devices (rlow: rfac 0.8, cfac 0.9; rhigh: rfac 1.2, cfac 1.1). `make crossed` runs each block's shortest bench once at each of them, outside the sign-off run, and writes build/crossed/crossed.md. The table below comes from its clock-path, ctle and model runs on the present cells (`python3 -m benches.crossed run --bench adc_timing --bench ctle --bench model --crossing <name>`, schematic, no mismatch, model on schematic block simulations with the logic trained around it), the ctle rows from the ctle runs made with the boost taken over dc at the summing node. The comparator rows come from the comparator bench's common-mode part at each crossing (section 5.3); its trim part ran at two crossings, and its sensitivities, power and kickback at none. Bold marks a miss of a row or of a plan budget, and a peaking boost under 6 dB, which the row holds at the slow corners alone.

| bench | ss_cold_hv_rhigh | ss_cold_hv_rlow | ss_hot_hv_rlow | ss_hot_lv_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|
| devices, supply, temperature, passives | ss, 0.735 V, -20 °C, rhigh | ss, 0.735 V, -20 °C, rlow | ss, 0.735 V, 105 °C, rlow | ss, 0.665 V, 105 °C, rlow | ff, 0.665 V, 105 °C, rlow | ff, 0.665 V, 105 °C, rhigh |
| clock path (ps) | 21.8 | 21.8 | 23.2 | 24.6 | 19.2 | 19.2 |
| peaking boost over dc at the summing node, low-pass range (dB) | 7.30, 29.7 | **5.75**, 29.8 | **4.57**, 29.5 | **3.42**, 29.5 | **5.79**, 29.4 | 7.52, 29.3 |
| low-pass steps, reversals, peaking compression (%) | 15, 0, 2.40 | 15, 0, 1.03 | 15, 0, 1.12 | 15, 0, 1.62 | 15, 0, 1.69 | 15, 0, 3.25 |
| summing node's worst margin over vdsat + 50 mV (mV) | 295.6 | 275.1 | 101.4 | 73.3 | 59.6 | 64.2 |
| start-up, ngm after the ramp against the operating point (%) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| ADC input, ladder common mode (V) | 0.479, 0.479 | 0.558, 0.558 | 0.546, 0.545 | 0.487, 0.487 | 0.473, 0.471 | 0.390, 0.388 |
| model eye (LSB), pk_gain, lf_gain | 2, 3, 9 | 2, 5, 8 | 2, **7**, 9 | 2, **7**, 9 | 2, 6, 9 | 2, 3, 9 |
| training words, long-run errors in 1,000,062 bits | 9,701, 0 | 9,397, 0 | 13,365, 0 | 10,581, 0 | 11,445, 0 | 7,765, 0 |
| residual ISI, tail past cursor 12 (mV) | **9.56**, **1.20** | 3.44, 0.49 | 4.85, **0.57** | **6.60**, 0.38 | **5.27**, **1.33** | **13.38**, **4.42** |
| noise gain, tail T at 1e-12 (mV) | **1.56**, **35.4** | 1.35, 23.9 | 1.19, 23.9 | 1.21, 26.0 | 1.40, 26.4 | 1.46, **37.9** |
| decision time for 1 mV at 0.385 to 0.56 V, output valid (ps) | 44.8, 56.5 | 44.8, 56.7 | 47.5, 57.2 | 51.0, 59.9 | 35.9, 42.2 | 35.9, 41.9 |

Every crossing now trains to an eye of 2 LSB with no error in the long run. At slow hot devices with the resistors at 0.8, where the earlier front end closed the eye (-0.625 LSB at 0.665 V), the AGC reaches pk_gain 7, its top, with the outer level at 100.8 and 102.0 mV against the 120 mV threshold, since the signal in LSB falls with temperature through the output stage's gm over current. The other ctle rows (low-pass range 10 dB, 8 steps, no reversal, compression 5 %, the offset-cal leak 1 mV and the summing node's margin) hold at every crossing, and the 1/R-tracking core starts from a supply ramp at each of them. The peaking boost is under 6 dB at the four crossings with rlow, 3.42 dB at ss devices, 105 °C and 0.665 V. The specification sets that row at the slow corner, where the locked ss_hot and ss_cold carry rhigh, so these figures bind no row. The residual ISI, the slow tail, the noise gain and the tail T miss the plan at the crossings marked, most at ff devices with rhigh, where the slow tail past cursor 12 is 4.42 mV. These stand in signoff/pending under crossed-residual-isi, with pk_gain's top under agc-level.

`make wire-load` runs every sign-off bench that simulates a corner at cwire 0.30 fF, at the corners its rows name, and tables each figure at 0.15 and 0.30 fF (build/wireload/wireload.md). It has run once, whole, on the cells and benches of the sign-off run of section 11. The model and lane benches ran at 0.30 fF with the lane seed's mismatch (`make wire-load`, its runs at 0.30 fF made beside that sign-off run, five at once on the shared machine). The 0.15 fF figures of the model and lane benches come from that sign-off run's report. The ctle bench ran again at both wire loads once the boost was taken over dc at the summing node (`python3 -m benches.wireload run --bench ctle`), and its rows come from that run. The rows' figures are given below, each at the corner with the least margin at 0.30 fF, with the largest move over the corners.

| row's figure | limit | 0.15 fF | 0.30 fF | largest move |
|---|---|---|---|---|
| peaking boost over dc at the summing node (dB) | ≥ 6 | 6.058 at ss_hot | 6.030 at ss_hot | -0.028 dB (-0.5 %), ss_hot |
| peaking gain span at 4 GHz (dB) | ≥ 6 | 8.700 at ss_hot | 8.688 at ss_hot | -0.012 dB |
| low-pass range (dB), steps, reversals | ≥ 10, ≥ 8, 0 | 29.50, 15, 0 | 29.50, 15, 0 | none |
| summing node margin (mV) | ≥ 0 | 69.59 at ss_hot | 69.59 at ss_hot | none |
| peaking path compression (%) | ≤ 5 | 2.838 at ss_hot | 2.869 at ss_hot | +0.03 |
| offset-cal leak (mV) | ≤ 1 | 0.0020 at ss_hot | 0.0019 at ss_hot | below 0.0001 |
| eye after FFE and DFE (LSB) | ≥ 1.5 | 2.0 | 2.0, ff_cold not trained | none where trained |
| training from reset (word clocks) | ≤ 20,000 | 8,278 at ff_cold | 9,078 at ss_cold | +1,568, ss_cold |
| residual ISI (mV) | ≤ 5 | 14.65 at ss_cold | 14.00 at ss_cold | -1.08, tt |
| long run errors in 10⁶ bits | 0 | 0 | 0, ff_cold not trained | none where trained |
| timing margin (UI, stretch) | ≥ 0.55 | 0.22 at ss_hot | 0.10 at ss_hot | -0.12 (-54.5 %), ss_hot |
| lane errors in 127 bits | 0 | 0 | 0, ff_cold not trained | none where trained |
| model against transistors (%) | ≤ 20 | 15.07 at ff_cold | 8.71 at ss_cold | -1.42, tt |
| retiming slack (ps) | ≥ 15 | 45.71 at ss_hot | 39.50 at ss_hot | -12.5 ps (-15.8 %), tt |
| energy (pJ/bit) | ≤ 1.5 | 0.639 at ff_hot | 0.645 at ff_hot | +0.006 |

At ff_cold with 0.30 fF the logic's training ended in fail (adapt_fail) after 20,017 word clocks in both the model and the lane bench, so no figure of those benches stands there; the cause has not been found, and the miss stands in signoff/pending under wire-load-ff-cold. Every other row keeps its state at 0.30 fF: the residual ISI misses at 0.15 fF as well, and the timing margin is a stretch goal, whose fall at ss_hot from 0.22 to 0.10 UI is the largest move of the sweep. The comparator's trim gaps at 0.30 fF are in section 5.3.

## 11. Status

The sign-off configuration signoff/lane.toml holds every row of the specification and the project's rows for the peaking gain span, its compression, the offset-cal isolation, the summing node's headroom, the front end's gain in LSB over the resistor spread, the residual ISI and the retiming slack. The ctle bench runs as two sign-off benches, ctle for its ac part and ctle_transient for compression, the offset-cal zero and the lf_gain step, so that the circuit faults rerun the ac part alone.

Four faults are planted, each a patch that the sign-off run applies to a copy. The DFE select taken from the wrong sample turns the logic bench's equaliser case. The lf_gain vote with its sign flipped turns the logic bench's loops_seed_1 case, run alone, where lf_gain ends at 15 from both starts (section 6.6). Group 4's degeneration capacitor in ctle_pk a decade low gives a peaking boost of 4.08 dB at ss_hot and 4.88 dB at ss_cold against 6 dB, where the design reads 6.06 and 7.13 dB. lf_gain's bits wired in reverse in ctle_lfvga turn the row lf_gain_monotonic, with 7 reversals in 8 steps. The figures of ctle_degeneration come from the ctle bench's ac part on a patched copy at ss_hot and ss_cold (`python3 -m benches.ctle ac`), made once the boost was taken over dc at the summing node. The other fault figures come from the fault runs of the sign-off run below, each the ctle bench's ac part or one logic case on a patched copy.

The clean-clone sign-off run of the present cells, the whole of .ci/run with its installs and tests pinned to two cores, ended SIGNOFF OPEN with all four faults caught and 27 of 37 spec items passed, each failing row in signoff/pending. Its model and lane benches carry the lane seed's mismatch. It took 8,582 CPU s (143 CPU minutes) and 4,348 s wall against the 200 CPU minutes that a two-core machine allows, while the wire-load sweep and the ADC bench used the machine's other six cores. A later .ci/run on a clean clone, of a commit that differs from this one in documents only, on all eight cores of an otherwise idle machine, ended the same way with the same figures in 1,322 s wall and 7,808 CPU s (130 CPU minutes). The benches' CPU of both runs is listed below, 8,239 s and 7,430 s in all. The run before the mismatch took 6,034 CPU s in all on two cores. A further clean-clone .ci/run, made on the present machine after the boost moved to the summing node, on all eight of its cores at once, ended SIGNOFF OPEN with all four faults caught, 27 of 37 spec items and 852 tests passed, but took 17,176 CPU s (286 CPU minutes) and about 51 minutes wall, the model, lane and ctle benches 2.2 to 2.4 times their CPU in the eight-core run above and the logic bench 3.2 times, so the 200-minute budget is not shown met on this machine (signoff/pending, signoff-cpu). The characterisation of the 14 comparators, the second tenth-amplitude pulse and the transfer's fifth round add about 200 to 280 CPU s to each model stage.

| bench | CPU on two cores (s) | CPU on eight cores (s) |
|---|---|---|
| model, five corners | 2,810 | 2,536 |
| lane, five corners, model stage | 2,475 | 2,229 |
| lane, five corners, transient | 1,278 | 1,083 |
| ctle_transient, three corners | 931 | 873 |
| ctle, three corners | 237 | 228 |
| logic | 149 | 154 |
| crossed, channel and reset | 13 | 14 |
| faults ctle_degeneration and lf_bit_order, the ctle bench's ac part at two corners each | 339 | 304 |
| faults dfe_select and lf_vote_sign, one logic case each | 7 | 7 |

Every row that is not met yet, and every part of the plan not built or not met yet, stands in signoff/pending with its reason. The rows not met are the residual ISI, the logic bench, whose lf_start cases miss for the same residual ISI, the low-pass plateau's gain over the resistor spread, the two rows of the ADC bench, which stays outside the run for its CPU (section 5.4), and the four flow rows. The plan's budgets missed are the slow tail past cursor 12, the noise gain and the tail T with the mismatch, the AGC's level and its top code at slow hot devices with low resistors, the comparators' kickback in cal at ff_cold with seed 3's mismatch, the lane transient's CPU a bit at ss_hot, the ADC bench's CPU and its step check, and the training at ff_cold with doubled wire loads. The OpenROAD flow and its fault are not built.
