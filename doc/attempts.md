# Attempts on unmet rows

Each row of the specification that is not met yet keeps its attempts here, with the run that measured them. A row stays in `signoff/pending` until it is met, or until three recorded attempts and an analysis show it out of reach.

## ENC (`noise.enc_e`, at most 1000 electrons)

Attempt 1, the first cut of the charge amplifier and shaper, measured by the noise bench in the whole `signoff run` of a fresh clone's CI (schematic): 1072 e at tt, 937 e at slow_cold, 1144 e at slow_hot and 1630 e at fast_hot. At fast_hot the cascode booster and its load alone give about 1200 e. At tt the input device gives about 560 e of channel noise and 310 e of induced gate noise, the feedback transconductor about 300 e, R_s about 240 e and the sink's degeneration about 180 e. The kit's PSP model lists the induced gate noise as a separate term, so it may be added without its correlation to the channel noise, and this share may be overstated. The next attempt is a quieter booster (more current and gm, or a narrower boost loop) and a larger R_s.

## Walk (`channel.walk_ns`, at most 4 ns)

Attempt 1, with Cd of 2 pF and Rd of 50 kOhm, measured by the channel bench in a whole `signoff run` (schematic): 4.03 ns at tt, 4.93 ns at slow_hot and 1.05 ns at fast_hot (slow_cold did not finish, see below). A front-end run without the comparator showed that the comparator's nonlinear input capacitance (0.22 pF against Cd) moved FAST's own crossing by 1.1 ns between 5 and 50 fC, and the comparator's delay varied by another 2.2 to 2.9 ns with the slope.

Attempt 2 raised Cd to 4 pF with Rd at 28.7 kOhm. In the same front-end run the crossing shift fell from 1.08 ns to 0.29 ns, and the zero-cross time difference from 3.93 to 3.18 ns at the mid-scale trim code. The channel bench, in the whole `signoff run` of a fresh clone's CI, then gave 3.30 ns at tt, 2.94 ns at slow_cold, 4.50 ns at slow_hot and 0.68 ns at fast_hot. What remains at slow_hot is mostly the comparator's delay at the 5 fC slope (0.089 mV/ns there), which grows as the stages must leave saturation after the first lobe. The third attempt is to clamp the stages' swing, so that they recover at once, or to widen the first stage's bandwidth.
