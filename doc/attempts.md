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
