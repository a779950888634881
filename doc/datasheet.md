# giro-cross datasheet

giro-cross is the timing channel of an APD readout chip for a time-of-flight PET module, in IHP SG13G2 at 1.2 V. A charge amplifier and a CR-RC shaper make SLOW, a differentiator makes FAST, which crosses zero at SLOW's peak, and a trimmed comparator starts the TAC there. The next STOP edge ends the conversion. The channel trims its comparator each time it wakes.

## Blocks

| block | what it is |
|---|---|
| bias | constant-gm and V/R currents, references and start-up, all gated by EN |
| csa | boosted-cascode charge amplifier with Cf of 0.5 pF and a wake path switched by WAKE |
| shaper | CR-RC shaper of about 100 ns, which makes SLOW |
| differentiator | RC differentiator of about 120 ns, which makes FAST, shorted to VREF_F while MUTE is high |
| comparator | drawn: three resistively loaded pairs, a fourth pair with a swing-limited mirror load, a PMOS decision stage matched to that mirror, an inverter, and a 6-bit trim DAC with a half-LSB cell |
| tac | current source into a 1 pF MIM from the first ZC edge after ARM to the next STOP edge, drawn |
| giro_cal | wake-up and successive-approximation trim logic on the 10 MHz calibration clock |

The specification names three resistively loaded stages and an inverter for the comparator. With those, the
comparator's delay spread too much with the input slope at slow_hot, and the threshold followed VDDD through the
inverter's trip point, so a fourth pair with a mirror load and a decision stage were added. The design notes give
the attempts and their figures.

## Specification

Every figure below comes from the fresh-clone .ci/run of commit 5077f03 (2026-12-24, empty HOME, 74 minutes), whose verdict was SIGNOFF PASS, at each corner (a mismatch row gives the range of its samples). The source is set by the bench that made the figure. The model and model_walk benches are model, the logic bench is RTL in Icarus and the flow is its routed netlist. A bench whose blocks all ran on their extraction is extracted, and one that held the drawn comparator among schematic blocks is schematic with the comparator extracted.

| row | about | limit | unit | tt | slow_cold | slow_hot | fast_hot | source | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | whole channel at -15 fC: one start, TAC charged from ZC to STOP | min 1 |  | 1 |  |  |  | schematic, comparator, tac extracted | met |
| function | whole channel, events of -5 to -50 fC: one start each, TAC charged from ZC to STOP | min 1 |  | 1 | 1 | 1 | 1 | schematic, comparator, tac extracted | met |
| walk | walk of the zero-cross time from 5 to 50 fC after calibration | max 4 | ns | 1.817 | 3.145 | 1.175 | 1.563 | schematic, comparator, tac extracted | met |
| ready | enable to calibrated-ready | max 20 | us | 11.65 | 11.65 | 11.65 | 11.65 | schematic, comparator, tac extracted | met |
| threshold | comparator threshold referred to FAST after calibration, mismatch run | min -0.5, max 0.5 | mV | -0.0816 to 0.07137 (10 samples) | -0.04085 to 0.1064 (10 samples) | -0.06118 to 0.1128 (10 samples) | -0.01964 to 0.09635 (10 samples) | schematic, comparator extracted | met |
| threshold_precal | comparator threshold referred to FAST before calibration, reported | reported (stretch) | mV | -1.374 to 0.676 (10 samples) | -1.377 to 0.5645 (10 samples) | -1.508 to 0.8399 (10 samples) | -1.415 to 0.8599 (10 samples) | schematic, comparator extracted | not judged |
| jitter | timing jitter at -15 fC, estimated from .noise | max 1.5 (stretch) | ns | 2.448 | 2.615 | 3.034 | 2.178 | schematic, comparator extracted | not judged |
| enc | ENC with 20 pF, from .noise | max 1000 | e rms | 850.4 | 781.7 | 908.4 | 902.2 | schematic, comparator extracted | met |
| enc_stretch | ENC with 20 pF, stretch goal | max 700 (stretch) | e rms | 850.4 | 781.7 | 908.4 | 902.2 | schematic, comparator extracted | not judged |
| tac_inl | TAC integral nonlinearity over 2 to 40 ns | max 1 | % FS | 0.0563 | 0.03222 | 0.04271 | 0.2748 | schematic, tac extracted | met |
| active_power | active power | max 1.2 | mW | 1.119 |  |  |  | schematic, comparator, tac extracted | met |
| powerdown_current | power-down supply current (STOP at 25 MHz with 0.5 ns rise and fall) | max 2 | uA |  |  |  | 1.656 | schematic, comparator, tac extracted | met |
| model_agreement | model zero-cross time against the transistors at -15 fC | max 1 | ns | 0.227 | 0.2887 | 0.2968 | 0.2522 | model | met |
| csa_stability | charge amplifier loop phase margin with 20 pF | min 60 | deg | 81.45 | 80.41 | 81.29 | 82.47 | schematic, comparator extracted | met |
| boost_stability | cascode boost loop phase margin | min 45 | deg | 83.2 | 83.28 | 85.15 | 83.09 | schematic, comparator extracted | met |
| shaper_stability | shaper amplifier loop phase margin | min 60 | deg | 94.98 | 95.75 | 99.43 | 94.4 | schematic, comparator extracted | met |
| follower_stability | VREF_F follower loop phase margin, the worse of MUTE low and MUTE high | min 60 | deg | 78.89 | 87.59 | 82.04 | 76.51 | schematic, comparator extracted | met |
| bias_startup | beta multiplier start-up, enable to 1 % of final current | max 2 | us | 0.4065 | 0.7325 | 0.5204 | 0.2627 | schematic | met |
| logic_bench | self-checking calibration bench around the model | max 0 |  | 0 |  |  |  | RTL in Icarus | met |
| logic_reset | unknown outputs after reset | max 0 |  | 0 |  |  |  | RTL in Icarus | met |
| flow_routed | routing violations of the calibration logic | max 0 |  | 0 |  |  |  | routed netlist | met |
| flow_setup_slow | setup slack at the slow corner with 5 % derate | min 0 | ns | 78.13 |  |  |  | routed netlist | met |
| flow_hold_slow | hold slack at the slow corner with 5 % derate | min 0 | ns | 0.292 |  |  |  | routed netlist | met |
| flow_setup_fast | setup slack at the fast corner with 5 % derate | min 0 | ns | 79.23 |  |  |  | routed netlist | met |
| flow_hold_fast | hold slack at the fast corner with 5 % derate | min 0 | ns | 0.123 |  |  |  | routed netlist | met |
| function_noise_corners | whole channel at -15 fC with seeded front-end noise, at every corner | min 1 |  | 1 | 1 | 1 | 1 | schematic, comparator, tac extracted | met |
| fast_quiet_level | FAST against VREF_F over 250 ns before each event of the channel bench, after calibration | min -0.1, max 0.1 | mV | -0.007481 to -0.001215 (5 samples) | -0.01875 to -0.002198 (5 samples) | -0.0161 to 0.0007907 (5 samples) | -0.005213 to 0.005392 (5 samples) | schematic, comparator, tac extracted | met |
| model_walk | walk of the model's zero-cross time over ten charges from 5 to 50 fC after the model's own noiseless calibration, held to the specification's walk limit | max 4 | ns | 1.864 | 3.173 | 1.224 | 1.667 | model | met |
| powerdown_corners | power-down supply current with the logic at transistor level and the clocks running, at every corner (STOP at 25 MHz with 0.5 ns rise and fall) | max 2 | uA | 0.7391 | 0.604 | 0.7011 | 1.656 | schematic, comparator, tac extracted | met |
| pileup_shift | ZC time of a 5 fC event 1.5 us and one 2.5 us after a 50 fC event, the worse of the two, against a lone 5 fC event | min -1, max 1 | ns | -0.5034 | -0.5677 | -0.5181 | -0.472 | schematic, comparator, tac extracted | met |
| pileup_double | ZC time of a 5 fC event 1.5 us after the second of two 50 fC events 1.5 us apart, against a lone 5 fC event | min -1, max 1 | ns | -0.7345 | -0.2183 | 0.01103 | -0.5339 | schematic, comparator, tac extracted | met |
| overload_shift | ZC time of a 5 fC event 5 us after a 500 fC overload, against a lone 5 fC event | min -1, max 1 | ns | -0.194 | -0.5745 | -0.4608 | 0.1765 | schematic, comparator, tac extracted | met |
| events_works | at most one TAC start in every ARM window of the events bench, the overload's included, and exactly one, from ZC to STOP, for every in-range event | min 1 |  | 1 | 1 | 1 | 1 | schematic, comparator, tac extracted | met |
| tp_error | ZC time of a 15 fC test pulse (0.3 V fall in 1 ns on TP) against a 15 fC detector charge delivered in 1 ns, each from its charge's midpoint | min -1, max 1 | ns | 0.006376 | -0.04856 | -0.03856 | 0.06952 | schematic, comparator, tac extracted | met |
| core_walk_budget | comparator alone, on its extraction as in every bench here: spread over 5 to 50 fC of the delay from FAST crossing the comparator's static threshold to COMP, held to the comparator's share of the walk budget | max 2 | ns | 0.554 | 0.731 | 0.716 | 0.574 | extracted | met |
| supply_step_shift | shift of the trimmed threshold referred to FAST for a 20 mV step of VDDD with VDDA held | max 0.1 | mV |  |  | 0.007751 |  | extracted | met |
| frontend_sink_margin | charge amplifier's current sink, Vds above Vdsat, quiet and with OUT 100 mV up | min 50 | mV | 145 | 226 | 142 | 75.78 | schematic, comparator extracted | met |
| frontend_cascode_margin | charge amplifier's cascode, Vds above Vdsat, with OUT 100 mV above its quiet level | min 50 | mV | 202.7 | 218.6 | 141.1 | 169.9 | schematic, comparator extracted | met |
| offset_systematic | comparator offset referred to FAST at mid-code without mismatch, the systematic part that the trim range must also absorb | min -0.2, max 0.2 | mV | -0.04265 | -0.1034 | -0.0928 | 0.0211 | extracted | met |
| trim_range_high | largest positive offset at mid-code that the trim corrects, against the mean plus 4.5 sigma of a 300-sample run | min 4.2 | mV | 5.568 | 4.766 | 6.147 | 6.32 | extracted | met |
| trim_range_low | largest negative offset at mid-code that the trim corrects, against the mean minus 4.5 sigma of a 300-sample run | max -4.2 | mV | -5.418 | -4.643 | -5.983 | -6.144 | extracted | met |
| trim_lsb | trim step referred to FAST, so that the residual after the half-LSB correction stays within 0.11 mV | max 0.21 | mV | 0.1744 | 0.1493 | 0.1925 | 0.1978 | extracted | met |

## Comparator core

The drawn comparator alone, from the comparator configuration in the same run (SIGNOFF PASS). Layout checks: drc met, lvs met, pex met.

| row | about | limit | unit | tt | slow_cold | slow_hot | fast_hot | source | status |
|---|---|---|---|---|---|---|---|---|---|
| core_walk | comparator alone on its extracted layout: spread, over FAST inputs of 5 to 50 fC through the differentiator's source impedance, of the delay from FAST crossing the comparator's own static threshold to COMP | max 4 | ns | 0.563 | 0.732 | 0.718 | 0.575 | extracted | met |

## TAC

The drawn TAC alone, from the TAC configuration in the same run (SIGNOFF PASS). Layout checks: drc met, lvs met, pex met.

| row | about | limit | unit | tt | slow_cold | slow_hot | fast_hot | source | status |
|---|---|---|---|---|---|---|---|---|---|
| tac_core_inl | TAC alone on its extracted layout: integral nonlinearity of TAC_OUT against the ZC-to-STOP interval over 2 to 40 ns, in percent of full scale | max 1 | % FS | 0.05545 | 0.02732 | 0.04408 | 0.2572 | extracted | met |

The tac bench's gain and INL with the bias block, on the TAC's schematic (`make tac-compare` on commit 5077f03 (2026-12-24), outside CI) and on its extraction (the fresh-clone .ci/run of commit 5077f03 (2026-12-24, empty HOME, 74 minutes)):

| corner | gain, schematic (mV/ns) | gain, extracted (mV/ns) | INL, schematic (% FS) | INL, extracted (% FS) |
|---|---|---|---|---|
| tt | 14.34 | 14.23 | 0.057 | 0.056 |
| slow_cold | 10.94 | 10.87 | 0.034 | 0.032 |
| slow_hot | 10.99 | 10.91 | 0.021 | 0.043 |
| fast_hot | 18.81 | 18.66 | 0.289 | 0.275 |

## Walk with test pulses

Test pulses of 5 to 50 fC on TP after calibration (`make tpwalk` on commit 5077f03 (2026-12-24), outside CI, schematic with both drawn blocks extracted), beside the channel bench's walk over detector charges from the fresh-clone .ci/run of commit 5077f03 (2026-12-24, empty HOME, 74 minutes):

| corner | walk, detector charges (ns) | walk, test pulses (ns) | every test pulse started the TAC |
|---|---|---|---|
| tt | 1.82 | 1.98 | yes |
| slow_cold | 3.15 | 3.15 | yes |
| slow_hot | 1.18 | 1.34 | yes |
| fast_hot | 1.56 | 1.70 | yes |

## Model records

These figures are all from the real-number model, in make model 2026-12-24 commit 8ebf9f9 on a clean tree, with the parameters fitted at each corner. Walk is over 5 to 50 fC in 1 fC steps, the TAC's INL is over its fitted range, the STOP phase is swept over one 40 ns period, and the residual threshold is taken over seeded calibrations drawn from the 300-sample offset spread with the comparator's noise. The model has no term for the latches' minimum interval, so its records are kept inside the TAC's fitted range.

| corner | walk, 5 to 50 fC (ns) | TAC INL (% FS) | ZC to STOP over the STOP phase (ns) | calibrations | residual threshold, filled bins (mV) |
|---|---|---|---|---|---|
| tt | 1.86 | 0.110 | 1.2 to 39.3 | 1000 | -0.20 to +0.18 |
| slow_cold | 3.16 | 0.105 | 1.2 to 39.3 | 1000 | -0.16 to +0.18 |
| slow_hot | 1.21 | 0.117 | 1.2 to 39.3 | 1000 | -0.26 to +0.24 |
| fast_hot | 1.66 | 0.297 | 1.2 to 39.3 | 1000 | -0.22 to +0.22 |

## Plots

Drawn by `doc/plots.py` from the fresh-clone .ci/run of commit 5077f03 (2026-12-24, empty HOME, 74 minutes) and the model records above.

![walk](walk.png)

ZC time against charge at each corner, against the time at 50 fC. Lines are the model's walk record (model), circles the channel bench's events (schematic, comparator extracted).

![fast_waves](fast_waves.png)

FAST at 5, 15 and 50 fC at tt, from the model bench's front-end run (schematic, comparator extracted).

![tac](tac.png)

The TAC's transfer and INL at each corner. Lines are the model's record (model), circles the tac bench's conversions against their best line (schematic bias, TAC extracted).

![threshold](threshold.png)

Threshold referred to FAST before and after calibration, 10 mismatch samples a corner (threshold bench, schematic, comparator extracted).

![noise](noise.png)

SLOW's output noise density with 20 pF at each corner (noise bench, .noise, schematic, comparator extracted).

![comparator_layout](comparator_layout.png)

The comparator and its trim DAC as drawn (layout).

![tac_layout](tac_layout.png)

The TAC as drawn (layout).

![giro_cal_layout](giro_cal_layout.png)

The calibration logic as routed by the OpenROAD flow (routed layout).
