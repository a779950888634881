# giro-cross design notes

These notes describe the channel as it stands in `circuits/` and `rtl/`. Every block is a hand-written SPICE subcircuit of kit devices. The levels and currents in the two tables below come from schematic runs at tt of the block benches made while designing, which are not part of CI. The figures of the specification's rows are in the README and in `doc/datasheet.md`, from CI's signoff run.

## Signal path

Negative charge from the APD (20 pF, 5 nA leakage) makes the charge amplifier's output OUT rise by Q/0.5 pF. The shaper inverts and shapes it into SLOW, a CR-RC pulse with about 100 ns shaping that falls from VREF_SH. The differentiator turns SLOW into FAST, which swings below VREF_F first and crosses upwards at SLOW's minimum. The comparator raises COMP there, and ZC = ARM and COMP starts the TAC, which the next STOP edge ends.

FAST rests on VREF_F through Rd, and the comparator takes VREF_F as its reference, so the comparator sees the differentiator's own output. Rd returns FAST's current into VREF_F, and VREF_F must take that current without keeping any of it, or FAST - VREF_F carries a tail into the next event. VREF_F is therefore driven by a follower with a low output impedance (see VREF_F below). The MUTE gate shorts FAST to VREF_F, the level that FAST rests on, so the follower's offset moves both comparator inputs together and needs no trim.

| node | quiet level (tt) | at -15 fC |
|---|---|---|
| OUT | VREF_CSA, 0.70 V | steps up about 27 mV |
| SLOW | VREF_SH, 0.80 V | falls about 137 mV, minimum near 200 ns |
| FAST | VREF_F, 0.60 V | first lobe about 60 mV, crossing near 300 ns |

## Blocks

| block | what it is | current (tt) |
|---|---|---|
| bias | Constant-gm beta multiplier on rppd (10 uA outputs to the amplifier and shaper), a V/R source that forces VDDA/6 across 40 kOhm of rppd (10 uA outputs to the comparator and TAC), a start-up that is off once NB rises, a 24-unit rhigh divider for VDIV, VREF_CSA and VREF_SH, and for VREF_F a 5 uA rhigh divider with 5 pF, copied by a two-stage follower (5 uA pair, 20 uA output stage) through 300 Ohm of rppd | about 50 uA of its own |
| csa | PMOS-input folded cascode (2000 um input device with its own cascode, a wide degenerated sink) with a one-transistor cascode booster referred to the sink's source, Cf of 0.5 pF, and a feedback element: an NMOS pair at 3.75 uA a side on 75 kOhm, linear to past +180 mV, whose a side drives a source into IN through a 1:31 mirror after nine of its ten tail units are taken off, with a constant sink from a standing copy (R_eff about 3.4 MOhm), and an overload path that switches 0.5 uA into IN once OUT is 0.33 to 0.4 V up. WAKE switches in a PMOS diode from OUT to IN and ten source and forty sink units. EN low clamps IN to VSSA. | about 405 uA |
| shaper | Two-stage Miller amplifier (Cc 0.6 pF) with R_s in series with C_pz (2.03 pF) at the input, C_pz shunted by a four-unit replica of the amplifier's feedback element and overload path, and R_sh with C_sh in feedback | about 135 uA |
| differentiator | Cd of 4 pF from SLOW to FAST and Rd of 30 kOhm of rppd to VREF_F, and a transmission gate that shorts FAST to VREF_F while MUTE is high | none |
| comparator | Three NMOS pairs with rppd loads, a fourth pair with a PMOS mirror load whose swing a 50 kOhm rppd limits, a PMOS decision stage matched to that mirror at 30 uA, an inverter and kit AND gates for COMP and ZC. A 6-bit DAC of 63 repeated units steers current between the first stage's loads, and a half-LSB unit is on while MUTE is high. | about 240 uA |
| tac | Cascoded PMOS source of about 15 uA from the V/R current, steered by two PMOS switches into a 1 pF MIM, with kit flops for the start and stop latches | about 25 uA |

The comparator's currents and the TAC's current come from the V/R source, so the drop across each rppd load of the first three stages is a ratio of rppd resistors, and every pair keeps its common mode at every corner. The inverter does not set the threshold. The matched PMOS decision stage trips where the fourth stage balances, and it drives the inverter rail to rail.

## Calibration

`rtl/giro_cal.sv` runs on the 10 MHz calibration clock and is reset by EN through a two-flop synchroniser. It keeps WAKE high through 44 clocks of bias settling, leaves the amplifier's feedback 12 more clocks to settle with MUTE high, then searches the trim: each of the six bits is tried for eight clocks, and the majority of COMP at clocks 4 to 8 decides it. A bit is kept when COMP is high, since the threshold is then still below FAST. While MUTE is high the comparator's half-LSB unit lowers the threshold by half an LSB, so when MUTE falls the residual is centred within half an LSB. READY rises 10 clocks later, 10.85 us after EN in the channel bench. CAL_ERR is raised with READY when every decision went the same way.

The clock reaches the flops through an AND with EN and the kit's latch clock gate, so a running CLK costs nothing in power-down.

### Residual threshold with the comparator's noise

The largest residual of CI's threshold bench, +0.20 mV at fast_hot, sample 4, is one code set by the comparator's noise. We ran that sample's threshold deck by hand (seed 4, the fast_hot header that `signoff sim` writes, schematic with the comparator extracted), once with the noise source sized from .noise as the bench does (97 uV rms) and once with the source removed.

| run | code | before calibration (mV) | after calibration (mV) |
|---|---|---|---|
| with the seeded comparator noise | 35 | -0.391 | +0.200 |
| without noise | 34 | -0.444 | -0.067 |

The noisy run repeats CI's +0.1996 mV. Without noise the search ends at code 34, 0.067 mV below zero. At code 35 the threshold would sit only 0.032 mV above zero while MUTE is high, a third of the noise's sigma, so each of the five samples of that last decision sees COMP high about one time in three, and a majority of them keeps the bit about one time in four. Here it kept it, which adds one LSB (0.198 mV at fast_hot). The remaining 0.07 mV comes from the noisy sweep itself, which reads the threshold from the first and last COMP edges. The same sample read 0.053 mV higher before calibration, where both runs sit at code 32.

## Noise in the transient benches

ngspice's devices are silent in transient, so the typical and threshold benches draw their noise from seeded sources, and both are estimates from .noise at the same corner and sample. `benches/noise_sizing.py` runs a .noise deck first. For the typical bench it sizes a white source in series with the detector so that SLOW gets the rms noise that .noise gives (about 3.4 nV/rtHz at tt). For the threshold bench it takes the second stage's output noise over its own bandwidth, divided by the gain to it (about 100 uV rms at tt), and puts that in series with the comparator's reference input. The transient then runs with that size.

## Benches start from a supply ramp

The channel, typical and tac benches ramp the supplies up from zero in 0.3 us with EN low. The powered-down blocks alone have no operating point that ngspice finds at slow_cold, and starting from the ramp keeps every node defined, so no bench leans on the transient fallback. The powerdown bench ramps its supplies over 1 us, and the APD's leakage ramps with them, since 5 nA forced into the unpowered input left slow_cold's operating point to the fallback.

## Walk budget

The channel bench splits walk into FAST's own crossing spread (against its quiet level before each event), the shift of the crossing by that quiet level against VREF_F, and the spread of the comparator's delay from that crossing to ZC. The core bench gives the comparator's share alone, from its own static threshold. The budget per part is 1.5 ns for FAST's own crossing, 0.5 ns for the quiet level and the residual threshold, and 1.5 ns for the comparator, 3.5 ns in all against 4 ns.

Figures from CI's run on a fresh clone of commit c2564b9 (2026-12-22): channel bench (`walk_ns`, `fast_walk_ns`, `baseline_walk_ns`, `delay_walk_ns`, `quiet_mv`) and core bench (`walk_ns`, comparator configuration), all with the comparator's extraction (capacitance) and the other blocks as schematic. The parts are spreads over the five events, so they need not add up to walk: their extremes fall on different events and partly cancel.

| corner | walk (ns) | FAST's own crossing (ns) | quiet level (ns) | comparator delay in the channel (ns) | core bench (ns) | quiet level (mV) |
|---|---|---|---|---|---|---|
| budget | 4.0 | 1.5 | 0.5 | 1.5 | 2.0 | +-0.1 |
| tt | 1.24 | 1.08 | 0.08 | 0.27 | 0.56 | +0.001 to +0.010 |
| slow_cold | 3.26 | 2.31 | 0.82 | 1.13 | 0.73 | -0.010 to +0.069 |
| slow_hot | 0.78 | 0.88 | 0.47 | 0.32 | 0.72 | -0.006 to +0.037 |
| fast_hot | 1.16 | 0.54 | 0.04 | 0.66 | 0.58 | +0.003 to +0.007 |

At slow_cold FAST's own crossing (2.31 ns) and the quiet level (0.82 ns) overrun their parts of the budget, while walk stays within its 4 ns; that corner has the least margin, 0.74 ns.

## Event streams

A PET channel sees its events at random times, and a cosmic muon crossing a crystal leaves around 1 pC. The events bench (`benches/events.sp`) runs the whole channel through one stream of events and judges each 5 fC event against a lone 5 fC event of the same run. WAKE, MUTE and TRIM come through the logic's sg13g2_buf_1 buffers with the logic's wake sequence and the trim at mid-code, since every row compares events of one run. The search is skipped.

| arrival (us) | charge | role |
|---|---|---|
| 12.5 | 5 fC | lone event, the reference |
| 16.5, 18.0 | 50 fC, 5 fC | pile-up at 1.5 us |
| 23.0, 25.5 | 50 fC, 5 fC | pile-up at 2.5 us, near the end of the feedback's ramp |
| 30.0, 31.5, 33.0 | 50, 50, 5 fC | a 50 fC event on a 50 fC event, then 5 fC |
| 37.5 | 15 fC in 1 ns | the test pulse's reference |
| 41.0 | 15 fC test pulse | TP falls 0.3 V in 1 ns, then ramps back over 5 us from 42 us |
| 48.5, 53.5 | 500 fC, 5 fC | overload, then 5 fC 5 us later |

Every arrival has its own ARM window (60 to 600 ns) and STOP burst. The overload's ZC time is not judged, but its window may hold at most one TAC start. The test pulse and its reference are timed from the midpoints of their 1 ns charges, the other events from their onsets.

### Starting point

The first runs of the bench were made on the circuit as it stood before the event-stream work (commit 973ba46, `signoff sim` of the events bench at each corner, schematic with the comparator extracted). Each shift is the 5 fC event's ZC time against the lone event's, and the quiet level is FAST against VREF_F over the 250 ns before the 5 fC event.

| corner | 1.5 us after 50 fC (ns) | quiet level there (mV) | 2.5 us after (ns) | after two 50 fC (ns) | 5 us after 500 fC | test pulse (ns) | runs in a window |
|---|---|---|---|---|---|---|---|
| tt | -6.83 | +2.16 | -0.58 | -9.07 | ZC at ARM's rise, no TAC start | -0.002 | failed |
| slow_cold | -21.71 | +5.95 | -4.35 | -23.34 | ZC at ARM's rise, no TAC start | -0.097 | failed |
| slow_hot | -15.02 | +4.16 | -2.38 | -18.98 | ZC at ARM's rise, no TAC start | -0.026 | failed |
| fast_hot | -1.21 | +0.58 | -0.09 | -1.32 | -24.67 ns, quiet level +2.97 mV | +0.046 | met |

At the slow corners the 5 fC event after a 50 fC one fired up to 23 ns early, and after the overload COMP was still high when ARM rose, so the start latch, released by ARM at that moment, missed the edge and the event was lost. The quiet level 1.5 us after 50 fC (2.2 to 6.0 mV) is three to nine times what VREF_F's pole alone leaves by the plan's estimate (0.67 mV at tt), so the charge amplifier's slewing feedback adds a large share. The runs took 4.9 to 6.4 minutes each beside six other simulations.

### Budget at the second event

FAST slopes 0.090 mV/ns at 5 fC at slow_hot, the least of the four corners, so each 0.1 mV by which FAST - VREF_F differs from the lone event's quiet level moves the second event by about 1.1 ns. The tails that an earlier event leaves must add up to under 0.09 mV by then.

| tail at the second event | budget, referred to FAST |
|---|---|
| VREF_F moved by the differentiator's current | 0.03 mV |
| charge amplifier's discharge that the pole-zero does not cancel | 0.03 mV |
| quiet level's drift between the lone event and the second | 0.02 mV |
| comparator after 240 mV of overdrive | 0.01 mV |
| total, against 0.1 mV (1.1 ns) | 0.09 mV |

### VREF_F

FAST's first lobe draws about 1.6 pC through Rd out of VREF_F at 50 fC, and the second lobe returns most of it. Whatever impedance VREF_F shows to that current moves the differentiator's slow pole away from Cd Rd, and the tail that FAST - VREF_F keeps at the next event grows about 0.005 mV for each ns of that shift at tt, more at the slow corners. The old 30k/30k divider with 20 pF left 1.5 mV 1.5 us after 50 fC. A resistance R in the return lengthens the pole by R Cd, and an inductance L shortens it by L / Rd.

VREF_F is now driven by a two-stage follower from a 5 uA rhigh divider (VDIV_F, 5 pF), which carries no signal current. The NMOS pair runs at 5 uA in weak inversion with a PMOS mirror, and a PMOS common-source stage at 20 uA drives the output node VO against a sink mirrored from NB. A 1.4 pF Miller capacitor with 2 kOhm sets a loop crossover of 7 to 13 MHz. Within that bandwidth the follower's output looks like an inductance, L = Cc / (gm1 gm2), and RS_F (300 Ohm of rppd) from VO to VREF_F adds the resistance that balances it. A 2 pF MIM on VREF_F holds the comparator's kickback. The follower's offset (VREF_F is 0.605 V against 0.600 V at the tap at tt) moves FAST and the comparator's reference together, since FAST rests on VREF_F and the MUTE gate shorts FAST to it. In power-down the tail and the sink open their short-channel switches, the output device's gate is pulled to VDDA, and VDIV_F and VREF_F go to VSSA.

The figures below come from a pile-up deck kept in the run folder (attempts on unmet rows, VREF_F section), run through `signoff sim` on commit e1ed095 for tt and b7efc2b for the other corners (schematic, comparator extracted), and from the stability bench on commit e1ed095. The share is the part of FAST - VREF_F at the 5 fC arrival that VREF_F's own movement leaves, against the lone event. The output resistance and inductance at 1 MHz come from an AC current into VREF_F with the differentiator removed, on commit fa1ef92 with 450 Ohm in place of today's 300 Ohm.

| corner | share 1.5 us after 50 fC (mV) | 2.5 us after (mV) | R at 1 MHz with 450 Ohm (kOhm) | L (uH) | phase margin, MUTE low, high (deg) |
|---|---|---|---|---|---|
| budget | 0.03 | 0.03 | | | |
| tt | -0.0068 | -0.00004 | 0.64 | 70 | 93, 79 |
| slow_cold | +0.0048 | +0.0004 | 0.72 | 103 | |
| slow_hot | -0.0122 | +0.0001 | 0.77 | 101 | |
| fast_hot | +0.0001 | +0.00005 | 0.56 | 47 | |

The events bench on commit e1ed095 (`signoff sim` at each corner, schematic with the comparator extracted) gave the following, against the starting point above. The quiet level is the bench's, FAST against VREF_F over the 250 ns before the 5 fC event 1.5 us after 50 fC. What remains there at the slow corners is not VREF_F: the fixed-return copy in the pile-up deck carries it in full (2.07 mV at the arrival at slow_cold). It was taken then for the charge amplifier's discharge. A later run with linear feedback elements showed it to be the shaping chain's own tail (Feedback and overload path, below).

| corner | 1.5 or 2.5 us after 50 fC, worse (ns) | quiet level 1.5 us after (mV) | 2.5 us after (mV) | after two 50 fC (ns) | 5 us after 500 fC (ns) | test pulse (ns) | runs in a window |
|---|---|---|---|---|---|---|---|
| tt | -0.40 | +0.114 | +0.013 | -2.42 | -256.4 | +0.013 | failed |
| slow_cold | -4.61 | +4.97 | +0.157 | -5.04 | -330.8 | -0.042 | failed |
| slow_hot | -0.37 | +2.12 | +0.054 | -3.55 | -317.7 | -0.034 | failed |
| fast_hot | -0.36 | +0.068 | +0.031 | -0.40 | -21.9 | +0.054 | met |

The follower moves FAST's crossing about 9 ns later at tt, which put ZC 2 ns ahead of the benches' first STOP edge, 80 ns after the charge, so the follower was taken out once and every bench's STOP burst started 85 ns after its charge from then on (98 ns since attempt 5 of the shaping tail, see Shaping tail). On commit 7eb10f8, with the follower and the moved bursts, the events bench gave the same figures to within 0.05 ns (-0.41, -4.58, -0.36 and -0.36 ns of worse pile-up shift, -2.43, -5.02, -3.54 and -0.39 ns after two 50 fC events), and the channel and typical benches met every row at every corner with a walk of 0.98 to 3.32 ns (`signoff sim` at each corner, schematic with the comparator and TAC extracted).

The follower adds 11 uA at tt against the old divider (the deck's VDDA current before the first event, 637.7 against 626.6 uA). After a 500 fC event the share is 0.0003 mV 5 us later at tt.

### Feedback and overload path

The charge amplifier's feedback on main is the fourth attempt (attempts on unmet rows, pile-up and overload). The pair runs at 3.75 uA a side on 75 kOhm, so it is linear well past the +180 mV that OUT reaches in range (91.5 to 96.3 % of the linear current at +180 mV above the resting level at tt and the slow corners, and 100.9 % at +180 mV above VREF_CSA at fast_hot; DC sweeps of the element on commit 7751a51), and its a side feeds the source into IN. The sink is a constant fifteenth of a ten-unit standing copy of the a side, so it does not follow the signal, and the source carries the sink's and the leakage's current at rest. An overload path adds 0.5 uA into IN once OUT is past the pair's range, for the recovery from an overload (the overload row below), where the earlier feedback took about 25 us to remove 500 fC. The shaper's replica holds the same element and overload path in four units. The wake feedback has ten source and forty sink units, since a sink that does not follow the signal can pull OUT up only with its standing current.

The events bench on commit ba59a3f (`signoff sim` at each corner, schematic with the comparator and TAC extracted) gave the following. The quiet level is FAST against VREF_F over the 250 ns before the 5 fC event 1.5 us after 50 fC.

| corner | 1.5 or 2.5 us after 50 fC, worse (ns) | quiet level 1.5 us after (mV) | after two 50 fC (ns) | 5 us after 500 fC (ns) | test pulse (ns) | runs in a window |
|---|---|---|---|---|---|---|
| tt | -0.78 | -0.172 | -1.13 | -0.34 | +0.003 | met |
| slow_cold | -1.73 | +4.56 | -2.18 | -1.05 | -0.059 | met |
| slow_hot | +1.02 | +1.70 | +0.37 | -0.77 | -0.015 | met |
| fast_hot | -0.51 | +0.001 | -0.67 | +0.10 | +0.061 | met |

The one-start row is met at every corner, and the overload row at every corner but slow_cold, where it misses by 0.05 ns. The pile-up rows still miss at the slow corners, and what makes them is not the feedback. With both feedback elements replaced by linear transconductors in a copy of the bench's deck at slow_cold, FAST still stood +1.80 mV above VREF_F 1.5 us after the 50 fC event (+1.79 mV with the transistors). SLOW's two 100 ns poles and the differentiator's 115 ns pole leave terms of the kind t^n exp(-t/tau), and 1.5 us is only about 12 of those time constants at slow_cold, where the poly resistors and the MIM run slow and cold: the quiet level there is +4.56 mV, against +0.001 mV at fast_hot. The comparator sees FAST above its threshold when the 5 fC event arrives, and the event's crossing lands on the tail's slope. The rows needed a shorter tail from the shaping chain itself, which attempt 5 gives (Shaping tail below).

The lone 5 fC event, the bench's reference, comes 1.35 us after MUTE falls, and its quiet level is -0.023 mV at slow_cold against +0.036 to +0.041 mV before the 5 fC events 2.5 us after 50 fC and 5 us after 500 fC, whose ZC times are 0.9 to 1.1 ns earlier than the lone event's. At slow_cold's 5 fC slope, about 0.1 mV/ns, that spread of quiet levels is worth about 0.6 ns of every row.

The new element and its replica add about 30 uA at tt. The typical bench gave 1.119 mW of active power at tt (`signoff sim` on commit 7dc704b, which adds the typical bench's shunt to ba59a3f), against 1.08 mW before and the 1.12 mW that the plan allows.

### Shaping tail

Attempt 5 (attempts on unmet rows, pile-up and overload) found three parts in the tail that FAST keeps 1.5 to 2 us after a 50 fC event. Rd was rhigh, which rose to 41 kOhm at slow_cold, so TAU_D was 182 ns there against 120 ns for the shaper's rppd and MIM poles, and the differentiator's memory of FAST's second lobe dominated. The shaper's two-stage amplifier overshoots SLOW by about 0.5 % of its peak about 1 us after the event, which partly cancels the slower part of the chain's tail; with an ideal amplifier the shifts were larger, not smaller. And the pole-zero replica over-cancels OUT's decay by about 1.4 %, which leaves SLOW a fraction of a millivolt below its resting level for microseconds and FAST about +0.04 mV above VREF_F, about 0.4 ns of every row.

The changes are Rd on rppd (1 by 116 um, 29.9 kOhm at tt), so that TAU_D follows the shaper over the corners (about 144 ns at both slow corners), the Miller capacitor at 0.6 pF in place of 0.8 pF, which moves the amplifier's overshoot earlier at the slow corners, and C_pz 1.4 % larger (36.75 um square, 2.03 pF). The shaper's phase margin falls from 105 to 109 deg to 94 to 99 deg (at least 60 deg; stability bench, `signoff sim` at each corner on commit 2e616c7, schematic with the comparator extracted).

The events bench on commit f3efee7 (`signoff sim` at each corner, schematic with the comparator and TAC extracted) gave:

| corner | 1.5 or 2.5 us after 50 fC, worse (ns) | quiet level 1.5 us after (mV) | after two 50 fC (ns) | 5 us after 500 fC (ns) | test pulse (ns) | runs in a window |
|---|---|---|---|---|---|---|
| tt | -0.50 | +0.105 | -0.73 | -0.19 | +0.006 | met |
| slow_cold | -0.57 | +1.92 | -0.22 | -0.57 | -0.049 | met |
| slow_hot | -0.52 | +2.30 | +0.01 | -0.46 | -0.039 | met |
| fast_hot | -0.47 | -0.013 | -0.53 | +0.18 | +0.070 | met |

Every events row is met at every corner. At the slow corners the margin is about 0.4 ns, not the whole nanosecond: FAST's tail crosses VREF_F about 1.65 us after the 50 fC event there and is -0.08 to -0.11 mV when the 5 fC event crosses, which alone would make it late, while the 5 fC event after a 50 fC one also crosses 0.2 to 0.4 ns early by itself at every corner, and the two partly cancel. ENC rose to 781.7 e at slow_cold and 908.4 e at slow_hot (770.3 and 902.6 e before the event-stream work, 20 e allowed) and is 850.4 and 902.2 e at tt and fast_hot; walk is 1.82, 3.15, 1.18 and 1.57 ns at tt, slow_cold, slow_hot and fast_hot (noise and channel benches, `signoff sim` on commits 2e616c7 and f3efee7, schematic with the comparator extracted, and the TAC too in the channel bench). CI's figures are in the README and the datasheet.

ZC now comes 29 ns earlier at slow_cold, 361 to 365 ns after the charge, where the benches' STOP edge at 85 ns plus 40 ns steps fell at 365 ns, too close for the TAC's rate to be read. The benches' STOP bursts, the model's testbench and its records now start 98 ns after each charge (design failures, "ZC landed on a STOP edge at slow_cold with attempt 5").

### Events during the search

The calibration assumes a quiet input, as the specification has it. A 50 fC event during the search drives about 19 uA through the MUTE gate, about 4 mV at the comparator, which can flip a decision, and a wrong MSB costs up to 32 LSB without raising CAL_ERR. No bench covers this, and the channel has no guard against it. It is a known limit, planned as a later mode (for example a search that repeats a decision whose five samples disagree, or that restarts when FAST leaves VREF_F).

## Choices that differ from the plan

- The comparator has four differential stages and a decision stage, where the specification names three resistively loaded stages and an inverter. The first three pairs keep their rppd loads. The fourth pair has a PMOS mirror load, whose swing a 50 kOhm rppd limits to about 0.3 V, and a PMOS decision stage matched to that mirror at 30 uA drives the inverter. With three stages into an inverter, the comparator's delay spread 2.45 ns between 5 and 50 fC at slow_hot (review case T3), and the threshold followed VDDD at about 9 mV/V referred to FAST, because the inverter's trip moved against the third stage's output (review case T5). A mirror load alone did not help, and a decision stage behind an unlimited mirror was slower still (attempts 3 and 4 in the walk section of the attempts on unmet rows). Limiting the swing, adding the resistive stage ahead of the mirror and running the decision stage at 30 uA brought the core bench's spread to 0.61, 0.72, 0.83 and 0.54 ns at tt, slow_cold, slow_hot and fast_hot (attempt 7, schematic). CI's run on the extracted core gave 0.55 to 0.73 ns, and 0.008 mV for a 20 mV step of VDDD at slow_hot.
- The differentiator's Cd is 4 pF, not 1 pF. The comparator's input capacitance is nonlinear, and with 1 pF it took a third of the 5 fC slope and moved FAST's crossing with amplitude. Rd is 30 kOhm of rppd, about 120 ns with it at tt (rhigh, used before, rose to 41 kOhm at slow_cold; see Shaping tail), and the 1.6 pC that FAST's first lobe draws through Rd at 50 fC is returned by the VREF_F follower. The design failures give the history (FAST's reference could not absorb the differentiator's current).
- The comparator's first pair is 50 um^2. `make mismatch` runs the offset bench with 300 mismatch samples at each corner on the merged comparator's extraction (capacitance, 2026-12-22; table in doc/offset_table.md): sigma 0.85 to 0.91 mV and a mean within 0.13 mV of zero. The trim range covers the mean plus and minus 4.5 sigma at every corner, even on the worst sample; the tightest margin is at slow_cold, +4.50 mV against +3.82 mV.
- The trim's LSB is the DAC unit's current over the first pair's gm in weak inversion, so it grows with temperature: 0.149 mV at slow_cold to 0.198 mV at fast_hot (offset bench in CI, extracted comparator), above the plan's 0.08 to 0.15 mV. Covering 4.5 sigma with six bits at slow_cold forces that. Without noise the half-LSB correction leaves at most half an LSB, about 0.1 mV. CI's threshold bench, with seeded comparator noise, gave -0.13 to +0.20 mV over its 40 samples, so up to one LSB at fast_hot (sample 4). The comparator's noise causes it (see below). The limit is +-0.5 mV.
- The TAC's gain spans about 10.9 to 18.7 mV/ns over the corners (tac bench, extracted TAC: see The drawn TAC), about -27 % to +24 % of 15 mV/ns rather than +-22 %. A V/R current into a MIM follows both the resistor and the capacitor corners, and these add up to about that spread.
- The charge amplifier's wake path is a diode from OUT to IN rather than a 20 uA resistive path, which would have cut the loop's phase margin with 20 pF.

## Real-number model

`model/giro_cross_model.sv` models the channel for the logic's bench and for the walk and TAC records. Its parameters come from block runs at each corner (`benches/model.py`): the comparator's offset v_os and trim LSB from the offset bench's deck, sigma_c from the comparator's .noise, the TAC from twelve conversions of 1.1 to 45.1 ns, and FAST with the comparator as its load from events of 5, 10, 20, 50 and 15 fC with trim at mid-code and the logic's wake sequence, driven through the logic's sg13g2_buf_1 output buffers as in the channel. The fits leave out 15 fC, so the model predicts the main figure. FAST's quiet level is kept as five points against the time since MUTE fell, one before each event of that run. The bench then runs the model with `rtl/giro_cal.sv` in Icarus (wake-up, noiseless search, one -15 fC event) and the whole channel on transistors with the typical bench's stimulus and no noise, ended 37 ns after the STOP edge at 418 ns. The bench stops if the logic's WAKE fall or MUTE rise or fall lies more than 1 ns from the front-end deck's.

The ZC time of the model is

t_c = t_x0 + w_x ln(Q / 15 fC) + (v_th - q) / (k_s Q) + d_0 + d_1 / (k_s Q)

with the delay timed from FAST crossing the comparator's threshold to ZC. A ZC closer than the latches' setup time to a STOP edge is not modelled, so the model's records keep the first STOP edge at least 1.25 ns after ZC, inside the TAC's fitted range.

### Error budget of model_agreement

Figures from `make model` on commit b34e89c (2026-12-23, clean tree), model bench at each corner, with the VREF_F follower, the front-end deck's drive through the logic's buffers and its fine steps up to ARM's close, schematic with the comparator and TAC extracted (capacitance). The error is split into FAST's crossing and the comparator's delay, and each into the fit's miss at 15 fC (model against the front-end run's own 15 fC event) and the difference between the front-end run and the whole channel. Both searches ended on the same code at every corner, so the residual code costs nothing here, and the quiet levels agree within 0.0002 mV (under 0.001 ns).

| corner | zc_error (ns) | model ZC (ns) | channel ZC (ns) | codes | crossing, fit (ns) | crossing, bench (ns) | delay, fit (ns) | delay, bench (ns) | TAC, model and channel (V) |
|---|---|---|---|---|---|---|---|---|---|
| limit | 1 | | | | | | | | |
| tt | 0.21 | 316.95 | 317.16 | 32, 32 | 0.06 | 0.01 | 0.12 | 0.02 | 0.111, 0.109 |
| slow_cold | 0.34 | 391.75 | 392.09 | 33, 33 | -0.09 | 0.13 | 0.24 | 0.06 | 0.139, 0.136 |
| slow_hot | 0.28 | 378.67 | 378.94 | 32, 32 | 0.01 | 0.14 | 0.09 | 0.04 | 0.282, 0.279 |
| fast_hot | 0.19 | 252.75 | 252.94 | 32, 32 | 0.03 | 0.07 | 0.08 | 0.02 | 0.600, 0.598 |

`make model` on commit 90d26b6 (2026-12-23, clean tree), with the fourth feedback attempt, gave zc_error 0.24, 0.30, 0.26 and 0.20 ns at tt, slow_cold, slow_hot and fast_hot (model ZC 317.29, 391.82, 379.01 and 253.01 ns against the channel's 317.53, 392.12, 379.27 and 253.21 ns). The split into fit and bench terms in the table above is from b34e89c and was not redone for it. `make model` on commit 8ebf9f9 (2026-12-24, clean tree), with attempt 5 of the shaping tail and STOP's first edge at 98 ns, gave zc_error 0.23, 0.29, 0.30 and 0.25 ns (model against the whole channel as schematic with the comparator and TAC extracted; model ZC 312.35, 362.77, 370.61 and 265.79 ns against the channel's 312.57, 363.06, 370.91 and 266.04 ns). The parameter files in tests/cases and the model's records come from that run.

The figures of `make model` on commit 8afabdb, before the follower, were 0.30, 0.57, 0.29 and 0.23 ns. With the follower the crossing's fit misses less (up to 0.09 ns against 0.31 ns at slow_cold), while the whole channel's crossing now lies 0.01 to 0.14 ns after the front-end run's. The model's testbench, its records and the model bench's channel run take STOP's first edge 98 ns after the charge (85 ns before commit f3efee7), as every channel bench does, so the TAC voltages agree within 3.3 mV. On commit 8afabdb the model was early at every corner, and nearly all of it came from the fits (the ln fit of the crossing left up to 0.22 ns at the fitted charges, and the delay fit up to 0.22 ns). The whole channel's crossing now lies within 0.03 ns of the front-end run's, against 0.13 to 0.19 ns later in `make model` on commit fd7c133, whose front-end deck drove WAKE, MUTE and TRIM from ideal sources and took a 2 ns step throughout. If the two searches end one code apart, a code costs LSB / s15, about 0.72 ns at slow_hot, which the row's margin at that corner (0.71 ns) would just not cover.

Zeroing w_x leaves zc_error_ns unchanged at -15 fC (309.12 ns at tt, run by hand on the tt parameter file of `make model` on commit 3d1f9a7), because 15 fC is the reference charge of the ln term and lies near the geometric mean of the fitted charges, so t_x0 from a fit without w_x moves by only 0.002 ns. The same change cuts the model's walk at tt from 1.27 to 0.12 ns, so w_x does reach the walk row. The check that 15 fC is predicted is the crossing's fit column above.

### Model walk and records

`model_walk` runs ten charges from 5 to 50 fC, 4 us apart as in the channel bench, after the model's own noiseless calibration. `signoff sim` of `model_walk` on commit 8afabdb gave 1.21, 3.31, 0.61 and 1.24 ns at tt, slow_cold, slow_hot and fast_hot (1.27, 3.25, 0.61 and 1.18 ns on commit 3d1f9a7, whose fine steps ended before ZC at slow_cold), against 1.49, 3.25, 0.59 and 1.18 ns in CI's run on a fresh clone of commit 0654bd4, with the earlier front-end deck, and 1.24, 3.26, 0.78 and 1.16 ns from the channel bench in that CI run. The long records are in `doc/model_records.md` with their CSV files: the walk with each charge alone 1.35 us after MUTE falls is 1.20, 3.23, 0.56 and 1.24 ns at tt, slow_cold, slow_hot and fast_hot, against 1.24, 3.26, 0.78 and 1.16 ns from the channel bench. The 1000 seeded calibrations a corner, with offsets drawn from the 300-sample spread and the comparator's noise, leave a residual threshold within -0.24 to +0.23 mV, none beyond +-0.5 mV and none at a rail. With the VREF_F follower, `make model` on commit b34e89c gives a walk record of 1.46, 3.22, 1.04 and 1.24 ns, against 1.49, 3.32, 0.98 and 1.26 ns from the channel bench (`signoff sim` at each corner on commit 7eb10f8, schematic with the comparator and TAC extracted), `model_walk` gave 1.47 ns at tt on commit 7eb10f8, and the seeded calibrations leave -0.24 to +0.23 mV.

In the walk plot the channel bench's 10 and 20 fC events at slow_cold sit about 0.6 and 0.75 ns above the model's line, while 5 and 50 fC agree. The cause is the fits' forms, not the quiet level or the earlier event's tail. We reran `model_walk` at slow_cold on commit 973ba46 (schematic, comparator extracted) and took each charge's miss, run minus fit, from its front-end run. FAST's own crossing misses the line in ln Q by -0.22, +0.20, +0.22 and -0.19 ns at 5, 10, 20 and 50 fC, and the comparator's delay misses d_0 + d_1/s by -0.09, +0.15, +0.16 and -0.21 ns. Both bow the same way, so against the 50 fC event the model reads 0.75 ns early at 10 fC, 0.78 ns at 20 fC and 0.09 ns at 5 fC, as the plot shows. The quiet levels before the channel bench's events (-0.011 to +0.031 mV) against the model record's single level move those points by under 0.05 ns, and the front-end run measures each crossing against its own quiet level, so an earlier event's tail does not enter the fits. The model bench now prints each charge's two misses (`fit_crossing_residual_10fc_ns` and the like), so every `make model` shows them. With the follower the gap is smaller. Against the 50 fC event, the channel bench at slow_cold on commit 7eb10f8 lies 0.10, 0.34 and 0.42 ns above the walk record of `make model` on commit b34e89c at 5, 10 and 20 fC, because the crossing's misses at the fitted charges fell to under 0.06 ns there. What is left is mostly the delay fit's bow (+0.17 ns at 10 and 20 fC, -0.24 ns at 50 fC). With the fourth feedback attempt, the channel bench at slow_cold in the fresh-clone `.ci/run` of commit b64a1a8 lies 0.23 and 0.24 ns above the walk record of `make model` on commit 90d26b6 at 10 and 20 fC, and its two 5 fC events 0.09 ns above and 0.45 ns below it; the first 5 fC event is the first after calibration and the second follows the 50 fC event, and their quiet levels differ by 0.034 mV. With attempt 5 of the shaping tail, the channel bench at slow_cold in the fresh-clone `.ci/run` of commit 67f26d1 (schematic, comparator and TAC extracted) lies 0.17 and 0.19 ns above the walk record of `make model` on commit 8ebf9f9 at 10 and 20 fC, and its two 5 fC events 0.02 and 0.38 ns below it.

The planted circuit fault for this row is the shaper's output sink drawn tenfold narrow. SLOW then slews on large charges, and `model_walk` on a patched copy gave 66.2 ns at tt and 27.5 ns at fast_hot in CI's run of commit 0654bd4, and 67.1 ns at tt on commit 3d1f9a7, against the 4 ns limit.

### Run times

In `make model` on commit 3d1f9a7 with three corners at once and other jobs' runs beside them, the model bench took 6.8, 7.6, 6.8 and 7.4 minutes at tt, slow_cold, slow_hot and fast_hot, of which the block decks took 3.0, 3.6, 3.0 and 3.9 minutes and the whole channel the rest. The whole target took 14.6 minutes. `signoff sim` of `model_walk` on the same commit took 2.0, 2.1, 1.7 and 3.6 minutes at tt, slow_cold, slow_hot and fast_hot with two to six other simulations on the machine, and 2.3 minutes at tt under the fault. The changes that made these times are in the CI time section. `make model` in a fresh clone of commit 3639bdb (four corners at once, 10 minutes, after CI's run) wrote every parameter file and record again with the same figures; only the commit that they name differed.

## CI time

The fresh-clone `.ci/run` of commit 5077f03 (2026-12-24, empty HOME, 8 cores, nothing else running) took 74 minutes by its own count (`make test`), 61.2 of them in the channel configuration's spec check, 7.9 in its three planted faults, and the rest in the comparator's and TAC's configurations, the unit tests and the builds. `/usr/bin/time` counted 489.9 CPU-minutes of user time and 2.2 of system time for the whole `.ci/run`, so on a machine with two cores it would take about 246 minutes, against the 120 that CI may take. Its decks are those of the runs of commits 4f956a0 and 587a0ea, and differ from those of commit 67f26d1 (2026-12-24, 29 minutes), the first with attempt 5 of the shaping tail, only in STOP's first edge written as a parameter of the same value. It gave the same figures as all three, but every simulation took about 2.5 times as long. The table gives each bench's runs in the spec check, read off the run folders' file times, so each time is the wall time of one run while seven others ran beside it. Each ngspice run has one thread, so its wall time here is close to its CPU time, and the bench's share of CI's cost is its run-minutes. The other columns are CI's runs of commits 67f26d1 (29 minutes, 24.5 in the spec check, 3.0 in the faults), b64a1a8 (31 minutes, 25.4 in the spec check, 3.4 in the faults), with the fourth feedback attempt, and of commits e161ba5 (42 minutes, 34.1 in the spec check) and 3639bdb (57 minutes, 46.6 in the spec check), before the events bench, the VREF_F follower and the drawn TAC.

| bench | runs | minutes, all runs | minutes, longest run | minutes, all runs on 67f26d1 | minutes, all runs on b64a1a8 | minutes, all runs on e161ba5 | minutes, all runs on 3639bdb |
|---|---|---|---|---|---|---|---|
| threshold | 40 | 155 | 6.9 | 60 | 60 | 92 | 137 |
| channel | 4 | 73 | 18.9 | 32 | 31 | 48 | 53 |
| events | 4 | 62 | 16.6 | 24 | 25 | 27 | |
| typical | 4 | 40 | 11.5 | 16 | 17 | 23 | 40 |
| model | 4 | 38 | 10.1 | 16 | 17 | 21 | 35 |
| powerdown | 4 | 37 | 9.7 | 17 | 17 | 19 | 38 |
| model_walk | 4 | 13 | 3.7 | 5 | 5 | 7 | 13 |
| noise | 4 | 10 | 2.8 | 4 | 4 | 5 | 7 |
| core | 4 | 13 | 3.5 | 4 | 4 | 4 | 11 |
| tac | 4 | 7 | 1.9 | 3 | 3 | 4 | 6 |
| flow | 1 | 2 | 2.3 | 1 | 1 | 2 | 3 |
| stability, frontend, startup, offset, supply, logic | 18 | 13 | 2.2 | 6 | 5 | 6 | 8 |
| all | 95 | 463 | | 186 | 191 | 258 | 351 |

The decks of the threshold bench did not change between the runs of e161ba5 and b64a1a8, and took 60 against 92 run-minutes, so most of the drop from 42 to 31 minutes was the machine's speed on the day, not the circuit. The run of 67f26d1 spent 5 run-minutes less than that of b64a1a8, about the spread between runs of the same decks, and ended at 29 minutes, inside the 30 that CI aims at. The next fresh-clone run, of commit 4f956a0 with the same decks (STOP's first edge made a parameter of each bench, same value), gave the same figures and took 33 minutes, with 207 run-minutes in the spec check (threshold 66, channel 32, events 26), so the machine's speed on the day decides which side of 30 minutes CI lands, and the `ci_time` item stays on the pending list. The run of commit 587a0ea, which changed only docs and the pending list after it, gave the same figures again in 35 minutes.

In the run of e161ba5 the events bench added 27 run-minutes, inside the 40 that the plan gave it, and the TAC's configuration 1.3 minutes. The same decks took about a quarter less time in this run than in the run of 3639bdb (threshold 92 against 137 run-minutes with the same deck), so the spread between runs on this machine is as large as any cut made below. The earlier runs follow.

CI's run on a fresh clone of commit 3639bdb (2026-12-23, empty HOME, 8 cores, nothing else running) took 57 minutes: 46.6 in the channel configuration's spec check, 8.7 in its three planted faults, and under 2 in the comparator's configuration, the unit tests and the builds. The run on commit 0654bd4 (2026-12-22) took 70 minutes, 57 of them in the spec check and 10.5 in the faults.

The typical, powerdown and core decks did not change between those two runs, so their spread (up to 60 % on core) shows how much a run's time depends on its neighbours. The spec check cannot take less than its run-minutes over the 8 cores, 44 minutes here, and took 46.6.

The 30 minutes that CI aims at seemed out of reach on this machine without changing what the rows measure, until the runs of b64a1a8 and 67f26d1 (31 and 29 minutes) on faster days. The earlier figure of 26 minutes came from the fresh-clone run of commit c2564b9 on a machine where each run took about half as long (a threshold run about 140 s against 5.4 minutes in the run of 0654bd4), and before the model, model_walk and flow benches and two of the faults existed. Here the locked rows alone fix 40 threshold runs of a 21.2 us transient with the comparator's noise, and four channel runs of a 29.6 us wake-up with five events at a converged step, which take about 190 run-minutes, 24 minutes of the 8 cores, before the model, typical, powerdown and noise benches that the other rows need and the faults' reruns. Counting only the runs that a locked row needs (threshold, channel, model and noise at every corner, typical at tt, powerdown at fast_hot, tac, stability, startup, the flow and the logic bench), the run of 3639bdb spent 263 run-minutes, 33 minutes of the 8 cores, and the planted faults 8.7 minutes more. The powerdown bench averages over 2 us in place of 4 us, first in the run of 0654bd4, which took about 40 % off its runs and reads about 3 % high at fast_hot (1.59 uA against 1.55 uA), since the current still falls slowly through the window. We made three rounds of cuts, each recorded with its CI run or hand runs below and in the model bench's section: the powerdown window (0654bd4, 70 minutes), then the threshold bench's clock, the noise bench's transient and the model bench's step window (3639bdb, 57 minutes), and the channel bench's clock and step, which were tried and not taken. The `ci_time` item stayed on the pending list with the best figure then, 42 minutes in the run of e161ba5, until the run of 67f26d1 above. What is left to cut would take samples, events or accuracy away from a row.

### Threshold and noise benches

The threshold bench's calibration clock is now a 10 MHz sine in place of the pulse. A pulse puts four breakpoints in every period, and after each ngspice restarts with short steps, which came to about 40 % of the bench's time points (20656 against 12682). Hand runs of the bench's deck at tt, side by side on the same machine, took 174 s with the sine against 242 s with the pulse, and gave the same precal and postcal figures to within 0.001 mV with the same final code (33). `signoff sim` of the bench at tt, schematic with the comparator extracted, printed 0.040106 and 0.17914 mV against 0.040234 and 0.17909 mV with the pulse. The comparator's noise source still sets a breakpoint every 20 ns, and the bench keeps it, since the noise's bandwidth is part of what the calibration meets.

The noise bench's transient starts from the operating point, so its 1 ns charge now comes at 1 us in place of 5 us and the LYSO charge at 5 us in place of 15 us, 4 us apart as in the channel bench. The transient is 6 us in place of 20 us. Hand runs of the deck at tt, side by side, took 100 s against 223 s, with ENC at 849.857 against 849.859 e and the jitter estimate at 2.558 against 2.562 ns. The remaining difference is the first charge's tail under the second.

### Tried and not taken

Every run here is at tt on the schematic with the comparator extracted, hand-run from a run folder of `signoff sim` or of CI's run of commit 0654bd4, beside four to seven other simulations.

- A sine clock in the channel bench moved its walk from 1.24 to 1.39 ns, because the pulse's edges had been setting the time points that the bench's accuracy relied on (Design failures, "A sine clock moved the channel's zero-cross times"). With a 1 ns maximum step the sine gave 1.24 ns again, with every zero-cross time 0.05 to 0.07 ns later than the pulse's, but in 41752 time points against 30796. The channel bench's figures with the pulse are therefore converged to that level. The channel and typical benches keep the pulse.
- The model bench's step window in the channel bench (sine clock, 20 ns maximum step, about 1 ns from 10 ns before each charge to 350 ns after it) gave a walk of 1.22 ns against 1.24 ns in 18046 time points, but each point cost about 40 % more, and READY came 14 ns later because the logic's input bridge saw each clock edge up to a step late. At the same cost per point as the pulse's run, it would have saved under 20 %.
- A 10 ns maximum step in the channel bench with the pulse clock moved each zero-cross time by about 0.09 ns and the walk by 0.013 ns, and saved 30 % of the time points.
- ngspice's KLU solver made the threshold bench slower (212 s against 174 s, in separate runs).

The channel, typical and powerdown benches are therefore unchanged. The powerdown bench runs the logic at transistor level, and each STOP or clock period costs it about 75 time points. Those edges draw the current that it measures.

### Model bench

The model bench's decks took a 2 ns step from end to end. We now hold the step under 2 ns in the front-end deck only from 10 ns before each charge to 350 ns after it, and allow 20 ns in the quiet stretches between. ngspice keeps one maximum step for a whole run, so the window is made by two dummy RC loads that carry a 22 MHz quadrature pair inside it, whose truncation error bounds the step. The bench stops if a step inside the window is longer than 2 ns. The TAC deck starts its conversions at 1.5 us in place of 3 us, 1 us after EN rises, and keeps its 0.25 ns step, which the tac bench needs at slow_hot (Design failures, "The tac bench stopped at the last conversion at slow_hot"). The whole-channel run shorts the typical deck's noise source. Its amplitude is zero in this run, but it still set a breakpoint every 2 ns from 11.5 us, and after every breakpoint ngspice restarts at a tenth of the spacing. `model_walk` no longer runs the TAC deck and the comparator's noise deck, whose terms its noiseless events never read, and writes those terms as zero.

Hand runs of the front-end deck at tt (with the buffered drive of commit 998de43, schematic with the comparator extracted, fitted and run in the model as the bench does) show that a 2 ns step throughout was not converged. Against a 1 ns run, it put the 5 fC crossing 0.23 ns late and made the model's walk 0.34 ns longer, while the windowed deck stays within 0.04 ns of the 1 ns run. Longer uniform steps are no option, since 4 and 6 ns moved the walk by +0.65 and -0.84 ns against the 1 ns run. The wall times are of single hand runs with one to five other simulations beside them.

| front-end deck step | wall time (s) | crossing at 5, 15, 50 fC (ns) | model ZC at 15 fC (ns) | model walk (ns) |
|---|---|---|---|---|
| 1 ns throughout | 330 | 303.59, 303.28, 302.40 | 309.10 | 1.29 |
| 2 ns throughout (before) | 192 | 303.82, 303.45, 302.31 | 309.13 | 1.63 |
| 4 ns throughout | 113 | 303.17, 303.25, 301.53 | 308.60 | 1.94 |
| 6 ns throughout | 93 | 303.37, 303.11, 303.04 | 309.00 | 0.45 |
| under 2 ns around each charge, 20 ns between (now) | 90 | 303.58, 303.32, 302.44 | 309.12 | 1.27 |

The whole-channel run with the shorted noise source gave 309.42 ns against 309.41 ns at tt, the same code and a TAC voltage 0.07 mV lower, in 11 400 steps against 15 600. The TAC deck from 1.5 us gave the same twelve voltages within 0.01 mV and a gain 0.004 % lower. A maximum step of 10 ns in the whole-channel run, with the same window around the charge, moved ZC by 0.05 ns and saved only about 15 %, and the channel and typical benches need the 2 ns step to finish at slow_cold (Design failures, "A transient stopped at the comparator's edge at slow_cold"), so that run keeps it.

`signoff sim` of each mode at tt gave the following. The machine was never idle. In the first pair of runs the two modes of a commit ran side by side (with the faulted `model_walk` beside the later pair), and in the second the four runs went one after another. Other jobs' simulations (one to six ngspice runs) shared the 8 cores throughout, so the times are good to about 20 %. The later commit also has the buffered drive, which moves the figures too.

| run | model, side by side (s) | model, alone (s) | model_walk, side by side (s) | model_walk, alone (s) | zc_error_ns | model ZC, channel ZC (ns) | walk_ns |
|---|---|---|---|---|---|---|---|
| commit 4add91c, before | 536 | 559 | 284 | 285 | 0.36 | 309.05, 309.41 | 1.49 |
| commit 3d1f9a7, after | 459 | 474 | 120 | 126 | 0.30 | 309.12, 309.42 | 1.27 |

In the model runs alone, the noise and offset decks took 18 and 20 s before and after, the TAC deck 69 and 54 s, the front-end deck 177 and 93 s, and the whole channel 291 and 304 s, so the whole-channel run is now more than half of a model run. The shorted noise source took a quarter of that run's steps away but no measurable time, which suggests that the steps it removed were cheap ones. `model_walk` on the copy with the planted shaper fault took 140 s at tt. Over CI's four corners and the fault's reruns this takes roughly 30 run-minutes off the model benches, about 4 minutes of CI's wall time on 8 cores.


## The drawn TAC

`layout/tac.py` draws the TAC as `layout/comparator.py` draws the comparator, with the helpers that both now share in `layout/drawing.py` (the comparator's GDS is unchanged by the move: KLayout's LayoutDiff finds the two identical). Kit PCells from SG13_dev and the kit's standard cells are placed by the script above one channel of Metal3 tracks, and the devices drop to it on Metal4; there is no router. From left to right: the logic (the enable inverter, the discharge gate, the start and stop flops and the charge gate), the power-down switches, RCAS folded between dummies, the mirror array, the cascode in its own well, the two steering switches, the hold MIM and its clear switch.

- The source and its diode-connected reference are one row of 16 equal units (w=2.65u l=2u, one finger each), 10 for the source and 6 for the reference, in the order SRSSRSRS SRSRSSRS, which is its own mirror, so both devices have their centroid at the row's centre. A dummy stands at each end. The schematic gives them as w=26.5u ng=10 and w=15.9u ng=6, 5:3 in place of 26.9 um : 16 um.
- The steering switches sit between the cascode and the MIM, so the steering node is the cascode's drain strips and a few microns of wire: 6.4 fF of wiring in the extraction. TAC_OUT has 10 fF of wiring, most of it the top plate's strap over the bottom plate's margin.
- STOP reaches only the stop flop's clock pin, at the left end, about 100 um from TAC_OUT, and its track is at the other edge of the channel. The extraction has no capacitance between STOP and TAC_OUT.
- The hold MIM is one square of 25.8 um, 1 pF. Its top plate leaves on TopMetal1 towards the switches and comes down through TopVia1, Metal5 and Via4 to the Metal4 drop; the bottom plate drops to VSSD from its margin.
- The layout reads every size from `circuits/tac.sp`, so the planted hold-capacitor slip reaches the drawing once `make layout` runs again; the TAC's configuration plants it that way (see Design failures).

At 5:3 with the cascode bias of VDDD/18, the extracted gain was 10.70 to 18.36 mV/ns (10.77 to 18.50 on the schematic), 1.9 % above the 10.5 mV/ns that the channel's `works` allows at slow_cold and 5.9 % under 19.5 at fast_hot. RCAS went from 25.85 um to 28.9 um, so the cascode gate sits VDDD/16 under the mirror gate and the source device keeps about 10 mV more; that raised the gain about 1.6 % at every corner and leaves 3.5 % at slow_cold and 4.3 % at fast_hot on the extraction.

The tac bench in the channel configuration, each corner one at a time (`signoff sim signoff/giro-cross.toml tac -j 1`), on commit a7cd7e8 (2026-12-23): the schematic with `--schematic` and the extraction through the TAC's layout key.

| corner | gain, schematic (mV/ns) | gain, extracted (mV/ns) | inl, schematic (% FS) | inl, extracted (% FS) |
|---|---|---|---|---|
| tt | 14.34 | 14.23 | 0.057 | 0.057 |
| slow_cold | 10.94 | 10.87 | 0.032 | 0.036 |
| slow_hot | 10.99 | 10.91 | 0.016 | 0.043 |
| fast_hot | 18.81 | 18.66 | 0.289 | 0.272 |

The extraction lowers the gain by 0.7 to 0.8 %, close to the 1 % that TAC_OUT's 10 fF of wiring adds to its 1.05 pF. `tac_core`, the TAC alone on its extraction from the bench's V/R current source in parallel with the 398 kOhm output resistance measured on `circuits/bias.sp` at tt (the deck says how), with the 50 fF load, in `signoff run signoff/tac.toml` on the same commit (SIGNOFF PASS): inl_pct 0.055, 0.027, 0.044 and 0.257 % FS and gain 14.21, 11.23, 11.00 and 18.15 mV/ns at tt, slow_cold, slow_hot and fast_hot, against the locked 1 % FS; `signoff sim signoff/tac.toml tac_core -j 1` (1 min 44 s for the four corners) gave the same figures. Its gain follows the V/R equation rather than the bias block's own amplifier and mirror, so it differs from the tac bench's by up to 3.3 % away from tt; only its INL is a row.

The same run: DRC has no violation, LVS matches 92 devices and 8 ports, and the extraction holds 108 MOS devices, one MIM, four rppd segments (RCAS's two and its two dummies) and 302 wiring capacitors (307 fF), against 90 MOS instances with 106 fingers, one MIM and one rppd in the schematic with the standard cells expanded: the 16 units, the 2 dummies and the cascode's 3 fingers become devices of their own. The planted hold-capacitor slip is caught by tac_core_inl (28 to 46 % FS). The TAC's area is 185.8 um x 39.8 um, 7392 um^2 (`tac.area_um2`); the MIM's height sets the block's and the space over the device row is empty, so a second device row there, or the mirror array in two rows, would shorten the block in a later cut.

The tac bench took 34.9, 32.8, 33.1 and 34.9 s at tt, slow_cold, slow_hot and fast_hot on the schematic and 40.3, 40.2, 37.5 and 38.2 s on the extraction (read off the run folders' file times, one run at a time), 2 min 16 s and 2 min 38 s for the four corners, about 15 % more. The comparator's configuration still ends SIGNOFF PASS after the drawing helpers moved (`signoff run signoff/comparator.toml` on commit be5e73c: core_walk 0.56 to 0.73 ns, its planted via fault caught by LVS).

With both drawn blocks extracted, the channel bench at tt (`signoff sim signoff/giro-cross.toml channel --corner tt`, 5 min 4 s beside other simulations) gave works = 1, walk 1.23 ns, READY at 11.65 us and FAST's quiet level within 0.001 to 0.010 mV; the other channel benches and the other corners were not run here.

![The drawn TAC](tac_layout.png)
