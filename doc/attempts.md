# Attempts on unmet rows

Each row of the specification that is not met yet keeps its attempts here, with the run that measured them. A row stays in `signoff/pending` until it is met, or until three recorded attempts and an analysis show it out of reach.

## ENC (`noise.enc_e`, at most 1000 electrons)

Attempt 1, the first cut of the charge amplifier and shaper, measured by the noise bench in the whole `signoff run` of a fresh clone's CI (schematic): 1072 e at tt, 937 e at slow_cold, 1144 e at slow_hot and 1630 e at fast_hot. At fast_hot the cascode booster and its load alone give about 1200 e. At tt the input device gives about 560 e of channel noise and 310 e of induced gate noise, the feedback transconductor about 300 e, R_s about 240 e and the sink's degeneration about 180 e. The kit's PSP model lists the induced gate noise as a separate term, so it may be added without its correlation to the channel noise, and this share may be overstated. The next attempt is a quieter booster (more current and gm, or a narrower boost loop) and a larger R_s.

Attempt 2 widened the sink for a low Vdsat, added an input cascode, referred the booster to the sink's source at 3 uA, filtered the bias and reference lines further, and raised the input device to 2000 um at about 370 uA. The noise bench at the four corners (`signoff sim`, schematic, on the merged blocks) gave 839 e at tt, 755 e at slow_cold, 889 e at slow_hot and 907 e at fast_hot, so the row is met at every corner. The 700 e stretch row is still missed. CI's figures are in the README.

## Walk (`channel.walk_ns`, at most 4 ns)

Attempt 1, with Cd of 2 pF and Rd of 50 kOhm, measured by the channel bench in a whole `signoff run` (schematic): 4.03 ns at tt, 4.93 ns at slow_hot and 1.05 ns at fast_hot (slow_cold did not finish, see below). A front-end run without the comparator showed that the comparator's nonlinear input capacitance (0.22 pF against Cd) moved FAST's own crossing by 1.1 ns between 5 and 50 fC, and the comparator's delay varied by another 2.2 to 2.9 ns with the slope.

Attempt 2 raised Cd to 4 pF with Rd at 28.7 kOhm. In the same front-end run the crossing shift fell from 1.08 ns to 0.29 ns, and the zero-cross time difference from 3.93 to 3.18 ns at the mid-scale trim code. The channel bench, in the whole `signoff run` of a fresh clone's CI, then gave 3.30 ns at tt, 2.94 ns at slow_cold, 4.50 ns at slow_hot and 0.68 ns at fast_hot. What remains at slow_hot is mostly the comparator's delay at the 5 fC slope (0.089 mV/ns there), which grows as the stages must leave saturation after the first lobe. The third attempt is to clamp the stages' swing, so that they recover at once, or to widen the first stage's bandwidth.

The later attempts were measured first on the comparator alone, with the core bench (schematic), as the spread of its delay over 5 to 50 fC at tt, slow_cold, slow_hot and fast_hot. The old comparator gave 0.61, 1.48, 1.10 and 0.38 ns there. The 2.45 ns of the CI run includes the residual threshold, since it was measured from FAST's crossing of VREF_F.

- Attempt 3 gave the third stage a PMOS mirror load, still into an inverter: 0.84, 1.41, 1.22 and 0.61 ns. Walk did not improve.
- Attempt 4 added a matched PMOS decision stage after the mirror stage: 1.44, 1.65, 1.67 and 1.32 ns. The mirror stage's high-impedance output sat about 0.2 V below its balance during the first lobe and recovered slowly.
- Attempt 5 limited that swing with a resistor between the mirror's output and its gate (20 to 100 kOhm gave 1.40 to 1.55 ns at slow_cold) and gave the decision stage a short-channel sink (1.32 ns at slow_cold). A breakdown of each stage's lag showed the walk in the late high-gain stages (2.5 ns of lag at 5 fC against 1.2 ns at 50 fC).
- Attempt 6 put a resistive stage ahead of the mirror stage, four stages in all: 0.88, 0.92, 1.19 and 0.83 ns.
- Attempt 7 ran the decision stage at 30 uA with the same device sizes: 0.63, 0.74, 0.90 and 0.55 ns, and with the wider load switch 0.61, 0.72, 0.83 and 0.54 ns. This is the design that was drawn. The channel bench then gave 1.18 ns of walk at tt and 0.80 ns at slow_hot on the schematic, with the new front end. CI's figures on the extracted core are in the README.

## VREF_F and FAST's return (events bench, the differentiator's share of the pile-up tail)

The target is the share of FAST - VREF_F that VREF_F's own movement leaves at a second event 1.5 us and 2.5 us after a 50 fC event, under 0.03 mV at every corner, and nothing left 5 us after a 500 fC event. We measured it with a pile-up deck kept in the run folder and not committed: the front end with the comparator as its load and the logic's wake sequence through sg13g2_buf_1, as in the model's front-end deck, with a lone 5 fC event at 12.5 us, 50 fC at 16.5 us and 22.5 us, and 5 fC 1.5 us and 2.5 us after them. Two copies of Cd and Rd (kit devices, with a linear 0.2 pF for the comparator) are driven from a copy of SLOW. One returns to a fixed 0.6 V, and the other to a copy of VREF_F. Their difference at the 5 fC arrival, less the same at the lone event, is the share that VREF_F's movement leaves, and it leaves out the charge amplifier's tail and the comparator's own recovery. Every run went through `signoff sim` (schematic, comparator extracted).

| attempt | circuit | share at 1.5 us, tt (mV) | at 2.5 us, tt (mV) | other corners at 1.5 us (mV) |
|---|---|---|---|---|
| 0 | 30k/30k rhigh divider with 20 pF (commit d4f4e85) | 1.55 | | |
| 1 | five-transistor follower at 20 uA loaded by 15 pF, 5 uA divider | 0.226 | 0.00003 | |
| 2 | two-stage follower, 15 uA output stage, Cc 2.8 pF, 1.74 kOhm in series | -0.058 | -0.0001 | |
| 3 | output stage 20 uA in weak inversion, Cc 1.4 pF, 1.74 kOhm | +0.030 | +0.0001 | |
| 4 | as 3 with 450 Ohm | -0.0035 | -0.00003 | slow_cold +0.037, slow_hot +0.009, fast_hot +0.00003 |
| 5 | as 3 with 300 Ohm (commit b7efc2b) | -0.0068 | -0.00003 | slow_cold +0.0048, slow_hot -0.0122, fast_hot +0.0001 |

Attempt 0's figure is FAST - VREF_F less the fixed-return copy, from the first version of the deck, so it holds the comparator's part too (0.008 mV in attempt 5 at tt). Attempt 1 cut the tail sevenfold, but the follower's 1/gm (3.4 kOhm) is a resistance in series with Rd, and it still lengthened the slow pole from about 120 to 137 ns (see Design failures). A linear model of the network, driven by the deck's SLOW, reproduced attempt 3's +0.030 mV within 0.001 mV and showed the tail at 1.5 us growing with R Cd - L/Rd, where R and L are the return's resistance and inductance. Attempt 2's follower measured 2.2 to 3.2 kOhm and 0.36 mH (an AC current into VREF_F with the differentiator removed), so its inductance overshot. Attempt 3 raised gm2 and the bandwidth, which brought L to 70 uH, and attempts 4 and 5 lowered the series resistor to balance R Cd against L/Rd at the slow corners, where the tail is largest.

After a 500 fC event the share 5 us later is 0.0003 mV at tt (attempt 5, overload version of the deck). In the same run the 5 fC event's ZC came 256 ns early, from the charge amplifier's overload, which is not part of this return.

Attempt 5 was merged, taken out again in commit f125939 for the reason given under Pile-up and overload below, and merged once more after the benches' STOP edges moved. It is the circuit on main.

## Pile-up and overload (events bench, own rows)

The starting point and the budget are in the design notes (Event streams). Every figure here is from `signoff sim` of the events bench, schematic with the comparator extracted.

- Attempt 1 drives VREF_F from a two-stage follower through 300 Ohm (VREF_F follower section above). On commit e1ed095 the worse pile-up shift is -0.40, -4.61, -0.37 and -0.36 ns at tt, slow_cold, slow_hot and fast_hot, and after two 50 fC events -2.42, -5.04, -3.55 and -0.40 ns. The 5 fC event after 500 fC is still lost at tt and the slow corners. It was merged and then taken out again: it moves FAST's crossing about 9 ns later at tt, which put ZC 2 ns ahead of a STOP edge in the channel and typical benches, and their TAC-rate check failed at tt in the fresh-clone CI run of commit d4dbf3a (9.8 mV/ns read over a 2 ns conversion). The benches' STOP bursts now start 85 ns after each charge instead of 80 ns, which left at least 6 ns from ZC to the next edge in the channel and typical benches at every corner (`signoff sim` on commit 7eb10f8), and the follower is back on main.
- Attempt 2 gave the charge amplifier a degenerated pair at 3.5 uA a side with its standing current taken off the source diode, a constant 20 nA sink, an overload source that a detector on OUT switches on about 325 mV above VREF_CSA, and the same in four units in the shaper's replica (commit 894b3c3, merged and then reverted in ca540ac). With attempt 1 the events bench gave -0.40 to +1.04 ns of pile-up shift, -2.08 ns after two 50 fC events at slow_cold, and -0.85 to +0.15 ns after the overload at every corner. It was not taken: ENC at tt rose from 850 to 936 e against the 20 e allowed, because the output mirror's ratio fell from about 60 to about 23 and the element's own noise reaches IN less attenuated, and the typical bench stopped with "timestep too small" at 11.55 us at tt. The next attempt keeps the wide linear range with a larger mirror ratio.
- Attempt 3 keeps the class-AB element of attempt 2, its overload path and its replica, and cuts the element's noise at IN (commit c703bee). We first ran .noise on the noise bench's netlist at tt and slow_cold and summed each device's share at SLOW (our own deck in the run folder, with the noise bench's peak per electron). Most of attempt 2's rise came from noise that reaches IN through the a side alone, so no common-mode path cancels it: the two-unit reference on 0.6 by 2 um fingers, copied 4:1 into the tails, the subtraction and tail units, and the three-device sink chain, each once in the amplifier and once more in the replica. The changes are listed below.
  - The reference is eight units, copied 10:8 into the tails, on 0.6 by 4 um PMOS and 2 by 8 um NMOS fingers, with wider enable switches.
  - The tails are ten units and the subtraction nine, on a ten-finger pair and 75 kOhm, and the output units are 1.8 um in place of 2.4 um. N rises from about 23 to 32 at about the same R_eff (3.35 MOhm at tt), and the standing current falls to about 15 nA.
  - The sink's copy runs at ten units and the sink takes a tenth of it.

  The summed device shares at tt, in electrons, were as follows. The kit's PSP model adds the induced gate noise without its correlation, so the shares do not add up to the total.

  | element | main | attempt 2 | attempt 3 |
  |---|---|---|---|
  | feedback element in the charge amplifier | 334 | 459 | 291 |
  | replica in the shaper | 178 | 318 | 182 |

  The DC sweep of the element at tt (OUT forced against VREF_CSA, IN held) gives 3.35 MOhm, with the incremental current 95.3 % of the linear figure at +180 mV and 92.7 % at +270 mV (attempt 2: 95.4 % and 93.2 %). The benches gave the following (`signoff sim`, schematic with the comparator extracted, main measured on commit 7eb10f8 in the same way).

  | bench | row | corner | main | attempt 3 |
  |---|---|---|---|---|
  | noise | ENC (e) | tt | 851.6 | 833.9 |
  | noise | ENC (e) | slow_cold | 770.3 | 765.9 |
  | typical | works, active power (mW) | tt | | 1, 1.108 |
  | events | pileup_shift, pileup_double, overload_shift (ns) | tt | | +0.06, -0.01, +0.13 |
  | events | events_works, tp_error (ns) | tt | | 1, -0.006 |
  | events | pileup_shift, pileup_double, overload_shift (ns) | slow_cold | | stopped at 33.39 us |
  | events | pileup_shift, pileup_double, overload_shift (ns) | slow_hot | | +2.24, +1.95, +0.09 |
  | events | events_works, tp_error (ns) | slow_hot | | 1, -0.048 |
  | events | pileup_shift, pileup_double, overload_shift (ns) | fast_hot | | -0.22, -0.25, +0.21 |
  | events | events_works, tp_error (ns) | fast_hot | | 1, +0.064 |
  | channel | function, walk (ns) | tt | | 1, 1.57 |

  At slow_cold the events bench stopped at the comparator's trip for the 5 fC event after two 50 fC events (failures, "The events bench stopped at slow_cold with the third feedback attempt"). Read with the bench's own measuring code from the waves written up to the stop, the 5 fC events 1.5 us and 2.5 us after 50 fC moved by -0.27 and -0.02 ns, against -1.61 ns for attempt 2. That is not a bench figure, and the double-event and overload rows are not measured there.

  Attempt 3 meets the ENC limit at tt and slow_cold with margin, runs the typical bench through at tt within the power limit, and meets every event row at tt and fast_hot. It misses at slow_hot, where the 5 fC event 1.5 us after 50 fC comes 2.24 ns late and the one after two 50 fC events 1.95 ns late, while the 2.5 us and overload rows are met. FAST's quiet level before those two events is +1.87 and +1.92 mV, against -0.03 mV before the event 2.5 us after 50 fC, and its cause at slow_hot is not traced yet. The noise bench was not run at slow_hot and fast_hot, and the typical and channel benches only at tt.

  Further runs of attempt 3 were made with main merged in and the events bench given a 1 TOhm shunt on every node (commit cfa86ed on branch feedback3, `signoff sim`, schematic with the comparator and TAC extracted).

  | bench | corner | figures |
  |---|---|---|
  | events | slow_cold | ran through, -0.27, -0.21 and +0.23 ns, events_works 1, tp_error -0.076 ns |
  | typical | slow_cold, slow_hot, fast_hot | works at each, 0.767, 0.966 and 1.563 mW |
  | channel | slow_cold, slow_hot, fast_hot | met, walk 3.13, 0.96 and 1.28 ns |
  | noise | slow_hot, fast_hot | ENC 890.7 and 886.0 e |
  | frontend, stability | tt, slow_hot, fast_hot | met, margins 145 mV and more, phase margins 81 deg and more |
  | frontend, stability | slow_cold | no operating point (gmin and source stepping failed), rows not measured |
  | startup | all four | met, 0.26 to 0.73 us |

  With the events bench at slow_cold run through, every event row is met at tt, slow_cold and fast_hot, and only slow_hot misses (+2.24 and +1.95 ns). Attempt 3 is not taken, because the frontend and stability benches, which hold locked rows, find no operating point at slow_cold, and the model bench, the powerdown bench and the events bench at the other corners with the shunt were not run on it. Main keeps the charge amplifier of attempt 1. The three attempts are recorded, and the rows stay on the pending list with attempt 3's figures as the best.
