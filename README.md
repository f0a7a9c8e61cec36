# noachian-rx

noachian-rx is a contactless 8 Gb/s NRZ receiver IP on the ASAP7 predictive FinFET kit at 0.70 V. Data from a plug-in module crosses two transmission-line couplers and a 10-inch stripline. A low-frequency-compensating CTLE restores a first-order response, a half-rate 3-bit flash ADC of StrongARM comparators digitises it, and SystemVerilog logic resolves the remaining dicode memory with a 3-tap FFE and a loop-unrolled DFE. A bit-by-bit Python model carries training and long runs. The design is pre-layout: every figure below is from the schematic (transistors) or from the model, never from an extracted layout.

## 1. Block diagram

```
 transmitter   coupler   10-in stripline   coupler   rx_pad x2, rx_term
 1.0 Vppd ────▶ [C] ───── [RLGC + T] ──────▶ [C] ────▶ ──┬──────────────────────────┐
                                                         ├─▶ ctle_pk (pk_gain) ──────┤
                                                         └─▶ ctle_lpf ─▶ ctle_lfvga ─┤
                                                                                     ▼
                                               ctle_sum (offset DAC) ─▶ ADC input
 ADC input ─▶ adc_slice x2 (7 adc_cmp each, trim, SR latch) ◀── adc_ladder
 ck0, ck180 (4 GHz) ─▶ clk_buf x2 ─▶ slices and rx_deser
 rx_deser ─▶ rx_encode ─▶ rx_ffe ─▶ rx_dfe ─▶ rx_prbs         (rx_top, 500 MHz word clock)
 iref (20 uA) ─▶ bias ─▶ tails, termination common mode, ladder current
```

## 2. Results

The table below gives the main figures against the specification's rows. Lane, CTLE and energy figures come from the schematic (transistors in ngspice), the eye, training and long run from the model with the Verilated logic trained around it, and the channel figures from the channel model. The worst corner is given where a row covers several.

| row | limit | figure | source |
|---|---|---|---|
| PRBS7 through the channel, every corner | 0 errors | 0 errors in 127 bits at each of 5 corners (176 bits simulated) | schematic |
| retiming slack at the deserialiser, every corner | ≥ 15 ps (project row) | 45.7 ps (ss_hot) | schematic |
| analog energy at tt | ≤ 1.5 pJ/bit (stretch 1.0) | 0.426 pJ/bit | schematic |
| low-frequency gain range, slow corners | ≥ 10 dB | 29.5 dB (ss_hot) | schematic |
| low-frequency gain steps, slow corners | ≥ 8, monotonic | 15, no reversal | schematic |
| peaking boost at 4 GHz over dc, slow corners | ≥ 6 dB | 6.06 dB (ss_hot, worst pk_gain code) | schematic |
| front-end gain in LSB over rfac 0.8 to 1.2, ss, 105 °C | within ±15 % (project rows) | 4 GHz 0.941 to 1.046, met; plateau 0.785 to 1.160, not met | schematic |
| model against transistors, eye at the ADC input | ≤ 20 % | 15.1 % (ff_cold) | model against schematic |
| equalised eye at 1e-12 | ≥ 1.5 LSB | 2.0 LSB at each of 5 corners | model |
| residual ISI at the trained codes | ≤ 5 mV (project row) | 14.65 mV (ss_cold), not met at tt, ss_hot and ss_cold | model |
| training from reset | ≤ 20,000 word clocks | 8,278 (ff_cold) | model with the logic |
| long run with trained codes | 0 errors in ≥ 10⁶ bits | 0 in 1,000,062 bits at each corner | model |
| logic bench | 0 failures, ≥ 5 cases | 10 of 41 cases miss, each for residual ISI alone; not met | logic around the model |
| reset test | 0 unknown bits | 0 of 16,960 | logic in Icarus |
| comparator decision for 1 mV, every corner and crossing | ≤ 60 ps (plan) | 51.0 ps (ss devices, 0.665 V, 105 °C) | schematic |
| comparator offset after trim | ≤ 12 mV | 11.30 mV over ten seeds at tt, exceeded at tt on another draw; not in the sign-off run, other corners not run | schematic |
| routed logic, slack and violations | ≥ 0 ns, none | not built yet | |
| channel loss at 4 GHz, line alone | 13.5 to 14.5 dB, 8.5 to 9.5 dB | 14.0 dB, 9.0 dB | channel model |

The lane, CTLE, crossed-gain, energy and model figures come from the clean-clone sign-off run of the present cells, whose lane and model carry the lane seed's mismatch on every device. The peaking boost comes from the ctle bench's ac part once it took the boost over dc at the summing node (datasheet section 4.6), the comparator offset from `make adc-bench CORNER=tt`, the comparator's decision from `make adc-cmp` at every corner and its common-mode part at the crossings (datasheet sections 5.3 and 10).

The datasheet gives every figure by corner, and signoff/pending lists what is not met or not built, with the reason.

## 3. Use

The project needs these tools on the machine: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow's asap7 platform under `$FLOW_HOME` (the lane bench reads the retiming flip-flop's setup from its Liberty), Verilator, Icarus Verilog, Yosys, Python 3.11 with the packages of requirements.txt (cocotb among them), and `signoff`, the project's sign-off command. `signoff run signoff/lane.toml` judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing row stands in `signoff/pending`, the list of rows and parts not met or not built yet.

Two commands do all the set-up on a fresh machine. The first runs the lane at the typical corner and prints its figures, the second runs the tests.

```
make lane-tt
make test
```

Other targets are listed below.

| target | what it runs |
|---|---|
| `make channel` | channel bench (loss, coupler slope, pulse fit) |
| `make channel-plot` | doc/channel_loss.png |
| `make ctle CORNER=ss_cold` | CTLE bench at one corner |
| `make lf-sweep CORNER=tt` | AGC's pk_gain, cursor-2 null and residual ISI against lf_gain at one corner |
| `make adc-cmp CORNER=tt` | comparator and clock buffer bench at one corner |
| `make adc-bench CORNER=tt` | ADC bench: 14 comparators on the summer and ladder, trim and thresholds over ten mismatch seeds from latch readings, outside sign-off |
| `make adc-bisection CORNER=tt` | the same seeds with thresholds by bisection, for `make adc-compare` |
| `make adc-step-check CORNER=tt` | the ADC bench's thresholds at its time step against 1 ps |
| `make kickback CORNER=tt` | ladder taps' move at the decision instants, mission and cal |
| `make common-mode` | ADC input and ladder midpoint at the locked and crossed corners |
| `make servo-step` | the ladder servo's response to a common-mode step at the locked corners |
| `make crossed` | each block's shortest bench at the crossed corners, outside sign-off |
| `make wire-load` | every sign-off bench at cwire 0.30 fF at its rows' corners |
| `make model CORNER=tt` | model stage alone (block simulations, training of the logic, eye, long run) |
| `make lane CORNER=tt` | model stage, then the transistor lane |
| `make logic` | logic bench: the logic's loops closed around the model's corner plants |
| `make reset` | reset test of rx_top in Icarus |
| `make logic-cases` | the corner plants of the logic bench, from the model stage (tests/cases/logic/) |
| `make logic-crossing` | the logic bench's plant of ss devices, 105 C, 0.665 V and rfac 0.8, from the model stage |
| `make lane-standin` | the lane on behavioural stand-ins, outside sign-off |
| `make lane-plot` | doc/eye_tt.png |
| `make training-plot` | doc/training_tt.png, from the last model run at tt |
| `make rtl-lint rtl-synth` | Verilator lint and a Yosys synthesis check of rx_top |
| `make signoff` | prints the pending list, then the whole sign-off run |
| `make cpu-time` | times a whole sign-off run on two cores |

## 4. Documents

The datasheet (doc/datasheet.md) describes every block, its ports and its figures. The design review (doc/design_review.rst) lists the faults found in the plan and what covers each. doc/failures/ keeps one note for each design failure met on the way, with its cause and fix.
