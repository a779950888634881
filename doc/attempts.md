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
- Attempt 3 keeps the class-AB element of attempt 2, its overload path and its replica, and cuts the element's noise at IN (commit c703bee). Branch feedback3, which held this attempt, was not kept when its session ended, so the commits named for it here and in the design failures (7a75c26, b17992c, c703bee and cfa86ed) are not in the repository. Attempt 4 rebuilt the element from this record. We first ran .noise on the noise bench's netlist at tt and slow_cold and summed each device's share at SLOW (our own deck in the run folder, with the noise bench's peak per electron). Most of attempt 2's rise came from noise that reaches IN through the a side alone, so no common-mode path cancels it: the two-unit reference on 0.6 by 2 um fingers, copied 4:1 into the tails, the subtraction and tail units, and the three-device sink chain, each once in the amplifier and once more in the replica. The changes are listed below.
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

  With the events bench at slow_cold run through, every event row is met at tt, slow_cold and fast_hot, and only slow_hot misses (+2.24 and +1.95 ns). Attempt 3 is not taken, because the frontend and stability benches, which hold locked rows, find no operating point at slow_cold, and the model bench, the powerdown bench and the events bench at the other corners with the shunt were not run on it. Main kept the charge amplifier of attempt 1 until attempt 4 below. The three attempts are recorded, and the rows stay on the pending list with attempt 3's figures as the best.

- Attempt 4 rebuilds attempt 3 from its record (commits 7751a51 and ba59a3f). The a side's pair runs at about 3.2 to 7.1 uA over the corners (3.75 uA by design) on 75 kOhm, with ten tail units against eight reference units and nine subtraction units, all on 0.6 by 4 um PMOS and 2 by 8 um NMOS fingers. The output units are 1.8 by 12 um, N is about 31, and R_eff is 3.4 to 4.0 MOhm. The sink copies a ten-unit standing copy of the a side on a diode fifteen a-side diodes wide, which puts about 7 to 14 nA in the sink, against the ten diodes of attempt 3: ENC at slow_cold was 792.2 e with ten and 772.4 e with fifteen (noise bench), against 770.3 e on main and the 20 e allowed. The overload path and the four-unit replica are those of attempt 2. The wake feedback has forty sink units (design failures, "The wake-up left OUT 120 mV low"). The events bench sets a 1 TOhm shunt on every node (design failures, "The events bench stopped at FAST's tail crossing at tt").

  A DC sweep of the element (OUT forced against VREF_CSA, IN held at 0.71 V, a deck in the run folder on each corner's netlist of commit 7751a51) gives the incremental current at +180 mV at 95.7 %, 91.5 % and 96.3 % of the linear figure at tt, slow_cold and slow_hot, measured from the resting level, and 100.9 % at fast_hot measured from VREF_CSA. At fast_hot the incremental current lies 3 % above the linear figure at +270 mV and 8 % above at +325 mV, and the overload path is fully on by +400 mV at every corner. The resting level sits 6, 30 and 62 mV below VREF_CSA at slow_cold, tt and fast_hot (copies of the events deck that save OUT), because the subtraction's PMOS units and the tails' NMOS units do not keep their ratio (2.77 against 3.17 uA at slow_cold, 5.85 against 7.13 uA at fast_hot), and the loop moves OUT until the source carries the sink's and the leakage's current.

  The benches gave the following on commit ba59a3f (`signoff sim`, schematic with the comparator and TAC extracted; ENC at fast_hot and slow_hot and the frontend, stability and startup benches on 7751a51, whose only difference is the wake units).

  | bench | row | tt | slow_cold | slow_hot | fast_hot |
  |---|---|---|---|---|---|
  | events | pileup_shift (ns) | -0.78 | -1.73 | +1.02 | -0.51 |
  | events | pileup_double (ns) | -1.13 | -2.18 | +0.37 | -0.67 |
  | events | overload_shift (ns) | -0.34 | -1.05 | -0.77 | +0.10 |
  | events | events_works | 1 | 1 | 1 | 1 |
  | events | tp_error (ns) | +0.003 | -0.059 | -0.015 | +0.061 |
  | noise | ENC (e), main in brackets | 837.8 (851.6) | 771.5 (770.3) | 896.0 (902.6) | 887.0 (917) |
  | channel | walk (ns) | 1.71 | 3.39 | 1.07 | 1.21 |
  | typical, with the shunt (7dc704b) | works, active power (mW) | 1, 1.119 | 1, 0.772 | 1, 0.975 | 1, 1.578 |
  | powerdown | supply current (uA) | 0.73 | 0.61 | 0.70 | 1.65 |
  | model_walk | walk (ns) | 1.85 | 3.34 | 1.14 | 1.33 |
  | frontend | sink, cascode margin (mV) | 145, 203 | 226, 219 | 142, 141 | 76, 169 |
  | stability | CSA, boost, shaper phase margin (deg) | 81, 83, 105 | 80, 83, 105 | 81, 85, 109 | 82, 83, 105 |
  | startup | bias start (us) | | 0.73 | | |

  Attempt 4 meets events_works at every corner, the overload row at tt, slow_hot and fast_hot (and misses it by 0.05 ns at slow_cold), pileup_double at slow_hot and fast_hot, and pileup_shift at tt and fast_hot. Every row of the specification that these benches hold stays met, ENC stays within the 20 e allowed at every corner (up 1.2 e at slow_cold, down at the others), and the active power at tt is 1.119 mW against the 1.12 mW that the plan allows. It is taken: on main it replaces the feedback of attempt 1, whose 5 fC event after 500 fC fired 256 to 331 ns early at three corners.

  What is left of the pile-up rows is not the feedback's. With both the charge amplifier's element and its replica replaced by linear transconductors (1/3.35 MOhm into IN and four times that into the replica's node, a copy of the events deck at slow_cold in the run folder), FAST still stood +1.80 mV above VREF_F 1.5 us after the 50 fC event, against +1.79 mV with the transistor element, and SLOW still rose 2.1 mV above its resting level at 1.1 us. Buffering the b sides' references, the shaper's input pair's reference, the shaper's sink gate, or the replica's output node from their loads (each an ideal unity-gain source in a copy of the deck) changed FAST there by under 0.03 mV. The tail is the shaping chain's own: SLOW's two 100 ns poles and the differentiator's 115 ns pole leave terms of the kind t^n exp(-t/tau), which at 1.5 us, about 12 time constants at slow_cold, still hold 1 to 2 % of FAST's second lobe (106 mV at 0.6 us after 50 fC). They grow steeply as the resistors and capacitors run slow: the quiet level before the 5 fC event 1.5 us after 50 fC is +4.56, +1.70, -0.17 and +0.001 mV at slow_cold, slow_hot, tt and fast_hot. Meeting pileup_shift and pileup_double at the slow corners therefore needs a shorter tail from the shaping chain itself (shorter or staggered time constants, or a baseline restorer on FAST), which changes ENC, jitter and walk and was not attempted here.

  One change was tried on attempt 4 and not kept: a copy of the CSA's own reference filter (500 kOhm, 1 pF) for the replica's b side, in place of its 50 kOhm and 10 pF, so that the b sides' gate charge would move both references alike. It was run together with the fifteen-diode standing copy, and the events bench at slow_cold then gave a quiet level of 4.524 mV before the 5 fC event 1.5 us after 50 fC, against 4.540 mV before both changes, and -1.26 ns on the overload row against -0.91 ns. The filter was taken out, since it did not touch the tail. With the fifteen-diode copy alone and the bench's shunt the overload row at slow_cold gave -1.38 ns, and with the forty wake units -1.05 ns, so that row moves by tenths of a nanosecond with each change at slow_cold.

- Attempt 5 shortens the shaping chain's tail at the slow corners (commits 2e616c7 and f3efee7). The analysis below used the waves that the events bench wrote at each corner in the last signoff run of the working tree before this attempt, whose circuits were those of commit b64a1a8 and whose figures equal CI's and a quick pile-up deck kept in the run folder and not committed: the front end as schematic with the extracted comparator and TAC as its load, started from its operating point with EN high, WAKE, MUTE and ARM low and the trim at mid-code, with 50 fC at 1 us and 5 fC 1.5 us later, or 50 fC at 1 us and at 2.5 us and 5 fC at 4 us, each against the 5 fC event alone. It compares FAST's own upward crossing of VREF_F, not ZC, and takes 20 s a run. On main it gave -0.56, -1.39, +1.30 and -0.53 ns at tt, slow_cold, slow_hot and fast_hot after one 50 fC event and -1.13, -1.77, +0.47 and -0.77 ns after two, against the events bench's -0.78, -1.73, +1.02 and -0.51 ns and -1.13, -2.18, +0.37 and -0.67 ns, so it ranks changes as the bench does.

  - The kit's devices at each corner (an operating point and a 1 MHz AC run of each device alone) put Rd, 0.5 by 9 um of rhigh, at 29.5, 41.4, 33.3 and 20.1 kOhm and Cd at 4.0, 4.4, 4.4 and 3.6 pF at tt, slow_cold, slow_hot and fast_hot, so TAU_D was 118, 182, 146 and 72 ns. The shaper's rppd and MIM time constants run 100, 120, 122 and 82 ns. rhigh's temperature coefficient made the differentiator the slowest pole at slow_cold, and its memory of FAST's second lobe (106 mV) held +1.8 mV 1.5 us after 50 fC.
  - FAST against CR(SLOW), the ideal differentiator's response to the simulated SLOW, agreed within 0.2 mV from 0.6 us on at tt, slow_cold and slow_hot, so the VREF_F return adds nothing that matters and the tail is SLOW's.
  - With the shaper's two stages replaced by an ideal amplifier (a gain of 1e4 in the same feedback) SLOW no longer overshoots by 2.2 mV about 1 us after the event, but its own slow tail then sets FAST, and the shifts grew to -1.14, -2.37, -2.59 and -0.53 ns after one event. The amplifier's overshoot had been cancelling part of the chain's slow tail. An ideal buffer between OUT and the shaper moved the shifts by under 0.3 ns, a detector of 2 pF in place of 20 pF halved OUT's slow component without changing the shifts much, and an ideal copy of vref_quiet for the b sides changed nothing.
  - The quick deck then gave these shifts after one and after two 50 fC events (ns, tt, slow_cold, slow_hot, fast_hot):

  | change | after one | after two |
  |---|---|---|
  | main | -0.56, -1.39, +1.30, -0.53 | -1.13, -1.77, +0.47, -0.77 |
  | Rd on 1 by 116 um of rppd (29.9 kOhm at tt) | -0.69, +0.35, +1.02, -0.59 | -1.05, +0.16, +0.39, -0.88 |
  | that and Cc 0.6 pF | -0.56, +0.01, +0.28, -0.35 | -1.17, -0.40, -0.56, -0.84 |
  | that and Cc 1.0 pF in place of 0.6 pF | -0.84, +1.15, +2.16, -0.46 | -0.99, +0.82, +1.58, -0.81 |
  | rppd Rd and R_z doubled (Cc 0.8 pF) | -0.69, +0.40, +1.35, -0.17 | -1.15, -0.03, +0.48, -0.67 |
  | rppd Rd, Cc 0.6 pF and C_pz 1.4 % larger | -0.45, +0.04, +0.68, -0.08 | -0.59, -0.07, +0.40, -0.62 |
  | rppd Rd, Cc 0.6 pF and C_pz 1.4 % smaller | -0.77, -0.82, -0.29, -0.60 | -1.25, -1.37, -0.91, -1.09 |
  | rppd Rd, Cc 0.6 pF and C_pz 2.1 % larger | -0.15, +0.52, +1.10, -0.18 | -0.38, +0.48, +0.34, -0.18 |
  | rppd Rd, Cc 0.7 pF and C_pz 1.4 % larger | -0.43, +0.43, +0.99, -0.28 | -0.74, +0.21, +0.70, -0.37 |
  | rppd Rd and C_pz 1.4 % larger (Cc 0.8 pF) | -0.48, +1.26, +1.55, -0.14 | -0.73, +1.02, +1.36, -0.49 |

  After 50 fC the replica held SLOW 0.26 to 0.52 mV below its resting level 1 to 1.5 us later while OUT was still 25 to 38 mV up, about 1.4 % of OUT, which a C_pz 1.4 % larger takes out. The overload version of the quick deck (500 fC at 1 us, 5 fC 5 us later) gave -0.32, -0.64, -0.42 and +0.09 ns on main and -0.09, -0.16, -0.30 and +0.04 ns with the last three changes.

  Attempt 5 is Rd of 1 by 116 um of rppd, which keeps TAU_D within the shaper's spread (about 144 ns at the slow corners), Cc of 0.6 pF and C_pz of 2.03 pF. It moved ZC 29 ns earlier at slow_cold, onto a STOP edge of the benches (design failures, "ZC landed on a STOP edge at slow_cold with attempt 5"), so the benches' STOP bursts now start 98 ns after each charge. `signoff sim` of each bench at each corner on commit f3efee7 (schematic with the comparator and TAC extracted; the noise, stability and frontend benches on 2e616c7, whose only difference is the benches' STOP edges) gave:

  | bench | row | tt | slow_cold | slow_hot | fast_hot |
  |---|---|---|---|---|---|
  | events | pileup_shift (ns) | -0.50 | -0.57 | -0.52 | -0.47 |
  | events | pileup_double (ns) | -0.73 | -0.22 | +0.01 | -0.53 |
  | events | overload_shift (ns) | -0.19 | -0.57 | -0.46 | +0.18 |
  | events | events_works | 1 | 1 | 1 | 1 |
  | events | tp_error (ns) | +0.006 | -0.049 | -0.039 | +0.070 |
  | events | quiet level 1.5 us after 50 fC (mV) | +0.105 | +1.92 | +2.30 | -0.013 |
  | noise | ENC (e), before the event-stream work in brackets | 850.4 (851.6) | 781.7 (770.3) | 908.4 (902.6) | 902.2 (917) |
  | noise | jitter (ns), stretch row | 2.45 | 2.62 | 3.03 | 2.18 |
  | channel | walk (ns) | 1.82 | 3.15 | 1.18 | 1.57 |
  | typical | works, active power (mW) | 1, 1.119 | 1, 0.789 | | |
  | stability | CSA, boost, shaper phase margin (deg) | 81, 83, 95 | 80, 83, 96 | 81, 85, 99 | 82, 83, 94 |
  | frontend | sink, cascode margin (mV) | 145, 203 | | | 76, 170 |

  Every events row is met at every corner. ENC rose 11.4 e at slow_cold and 5.8 e at slow_hot against the figures before the event-stream work, within the 20 e allowed, and fell at tt and fast_hot. Walk stays within 4 ns, 0.25 ns better at slow_cold and 0.11 to 0.36 ns worse at the other corners. The jitter stretch row, already missed (2.07 to 2.97 ns), moved to 2.18 to 3.03 ns. The quiet level before the 5 fC event 1.5 us after 50 fC is still 1.9 to 2.3 mV at the slow corners, because it is averaged over the 250 ns before the event. In the quick deck with the 50 fC event alone, FAST's tail crosses VREF_F 1.65 us after it at the slow corners and stands at -0.08 to -0.11 mV 1.85 us after it, where the 5 fC event crosses, which alone would make that event about 0.8 to 1 ns late at a slope of 0.1 mV/ns. The 5 fC event after a 50 fC one also crosses 0.2 to 0.4 ns early by itself at every corner, beyond what the tail explains (the quick deck's shifts against the 50 fC event's tail at the same instant on main), so the rows are met partly because the two cancel. Their margin at the slow corners is therefore about 0.4 ns, not the whole nanosecond.
