# giro-cross

giro-cross is the timing channel of an APD readout chip for a time-of-flight PET detector module, in IHP SG13G2 at 1.2 V. A boosted-cascode charge amplifier and a CR-RC shaper make the pulse SLOW, and an RC differentiator turns it into FAST, which crosses zero at SLOW's peak whatever the charge. A trimmed zero-cross comparator starts a time-to-amplitude converter (TAC) at that crossing, and the next edge of the system STOP clock ends the charge. The channel is power-gated between acquisitions, so it trims its comparator again by successive approximation every time it wakes.

```
 APD 20 pF --> CSA --> SHAPER --SLOW--> DIFF --FAST--> COMPARATOR --ZC--> TAC --> TAC_OUT
 + leakage     Cf 0.5p   CR-RC 100 ns        120 ns     |  ^ TRIM[5:0]    ^ STOP (25 MHz)
               WAKE ^               MUTE ^       ARM -->|  |              | ARM
                    +-------------- giro_cal (SV) <-COMP+--+  CLK 10 MHz, EN, READY
 BIAS: constant-gm and V/R currents, references, start-up, all gated by EN
```

| block | what it is |
|---|---|
| bias | constant-gm and V/R currents, references and start-up, gated by EN |
| csa | boosted folded-cascode charge amplifier, Cf 0.5 pF, feedback linear past 180 mV with an overload path, wake path switched by WAKE, test-pulse input TP through 50 fF |
| shaper | CR-RC of about 100 ns with pole-zero cancellation, output SLOW |
| differentiator | Cd 4 pF and Rd 30 kOhm of rppd to VREF_F, output FAST, shorted while MUTE is high |
| comparator | four differential stages, a matched PMOS decision stage, an inverter, a 6-bit trim DAC and a half-LSB cell |
| tac | V/R current into a 1 pF MIM from the first ZC edge after ARM to the next STOP edge, drawn (`layout/tac.py`), source and reference 5:3 in equal units |
| giro_cal | wake-up and trim logic in SystemVerilog, on the 10 MHz calibration clock |

The specification names three resistively loaded stages and an inverter for the comparator. With that circuit the comparator's delay spread 2.45 ns between 5 and 50 fC at slow_hot, and the threshold followed VDDD at about 9 mV/V through the inverter's trip point. The fourth pair has a mirror load whose swing a resistor limits, and the decision stage trips where that pair balances, so the late stages recover at once and the trip follows VDDD. The design notes give the attempts and their figures.

## Results

Every figure below is from a fresh-clone `.ci/run` of commit 5077f03 (2026-12-24, empty HOME, 8 cores, 74 minutes, 492 CPU-minutes), worst value over the corners named, with the bench that made it. All three configurations, the channel, the comparator and the TAC, ended SIGNOFF PASS, with every row of the specification and every own row met. The fresh-clone runs of commits 4f956a0 and 587a0ea, with the same decks, and of commit 67f26d1, whose decks differ only in writing STOP's first edge as a literal, gave the same figures in 29 to 35 minutes. Each simulation of this run took about 2.5 times as long as in the run of 67f26d1, so CI's time stays on the pending list. The comparator and its trim DAC (`layout/comparator.py`) and the TAC (`layout/tac.py`) are drawn, and every bench that holds them runs on their extraction (capacitance only); the other blocks run as schematic. signoff labels such a figure "schematic", since not every cell of the bench is drawn; the source column here says which. The model's figures come from the real-number model with its parameters fitted to block runs at the same corner. `doc/datasheet.md` lists every row at every corner.

| row | limit | figure | source | corners | bench | status |
|---|---|---|---|---|---|---|
| whole channel at -15 fC works | 1 | 1 | schematic, comparator and TAC extracted | all four, with seeded front-end noise | typical | met |
| whole channel, -5 to -50 fC, works | 1 | 1 | schematic, comparator and TAC extracted | all four | channel | met |
| walk, 5 to 50 fC, after calibration | at most 4 ns | 1.18 (slow_hot) to 3.15 ns (slow_cold) | schematic, comparator and TAC extracted | all four | channel | met |
| comparator core walk, 5 to 50 fC | at most 4 ns | 0.56 to 0.73 ns | extracted | all four | core (comparator configuration) | met |
| enable to calibrated-ready | at most 20 us | 11.65 us | schematic, comparator and TAC extracted | all four | channel | met |
| threshold after calibration, 10 mismatch samples a corner | +-0.5 mV | -0.08 to +0.11 mV | schematic, comparator extracted | all four | threshold | met |
| threshold before calibration, 10 mismatch samples a corner | reported | -1.51 to +0.86 mV | schematic, comparator extracted | all four | threshold | reported |
| ENC with 20 pF | at most 1000 e | 782 (slow_cold) to 908 e (slow_hot) | schematic, comparator extracted, from .noise | all four | noise | met |
| ENC, stretch | at most 700 e | 782 to 908 e | schematic, comparator extracted, from .noise | all four | noise | missed (stretch) |
| jitter at -15 fC, stretch | at most 1.5 ns | 2.18 to 3.03 ns | schematic, comparator extracted, from .noise | all four | noise | missed (stretch) |
| TAC INL, 2 to 40 ns | at most 1 % FS | 0.27 % | schematic, TAC extracted | all four | tac | met |
| active power | at most 1.2 mW | 1.12 mW (1.119) | schematic, comparator and TAC extracted | tt | typical | met |
| power-down current, STOP with 0.5 ns edges | at most 2 uA | 1.66 uA (0.60 to 1.66 uA over the corners) | schematic, comparator and TAC extracted | fast_hot (own row: all four) | powerdown | met |
| model's ZC time against the transistors at -15 fC | at most 1 ns | 0.23 (tt) to 0.30 ns (slow_hot) | model against schematic, comparator and TAC extracted | all four | model | met |
| model's walk, ten charges from 5 to 50 fC (own row) | at most 4 ns | 1.22 (slow_hot) to 3.17 ns (slow_cold) | model | all four | model_walk | met |
| CSA, boost, shaper and VREF_F follower phase margins | 60, 45, 60, 60 deg | 80.4, 83.1, 94.4, 76.5 deg | schematic, comparator extracted | all four | stability | met |
| bias start-up to 1 % | at most 2 us | 0.73 us | schematic | all four | startup | met |
| logic bench around the model and reset test | 0 | 0, 0 | RTL in Icarus, each corner's model parameters | none | logic | met |
| logic routed, violations | 0 | 0 | routed netlist | the flow's own | flow | met |
| logic setup slack, slow / fast Liberty, 5 % derate | at least 0 | 78.13 / 79.23 ns | routed netlist | the flow's own | flow | met |
| logic hold slack, slow / fast Liberty, 5 % derate | at least 0 | 0.292 / 0.123 ns | routed netlist | the flow's own | flow | met |

![The comparator and its trim DAC as drawn by layout/comparator.py](doc/comparator_layout.png)

![ZC time against charge at each corner: the model's walk record as lines, the channel bench's events as circles](doc/walk.png)

The walk plot is drawn by `make datasheet` from the same CI run and the model's records that `doc/datasheet.md` names. Its lines are the model's, and its circles come from the channel bench (schematic, comparator and TAC extracted), each against its own ZC time at 50 fC.

The comparator core has zero DRC errors and an LVS match against `circuits/comparator.sp`, and its area is 33 820 um^2 (comparator configuration, SIGNOFF PASS in the same CI run). The review cases T1 to T5 each have an own row, all met in the same run: the charge amplifier's sink margin 76 mV and cascode margin 141 mV at the worst corners (at least 50 mV, frontend bench), FAST's quiet level before each event -0.019 to +0.005 mV (+-0.1 mV, channel bench), the comparator's share of walk 0.55 to 0.73 ns (at most 2 ns, core bench), the trim range -4.64 to +4.77 mV at its narrowest against the 300-sample offset spread (offset bench and `doc/offset_table.md`), and the threshold's shift for a 20 mV step of VDDD 0.008 mV at slow_hot (at most 0.1 mV, supply bench). The walk budget by part at every corner and the model's error budget are in `doc/design.md`.

The four planted faults (a TAC hold capacitor typo, a shaper sink width typo, a slip in the logic's CAL_ERR compare and a missing via in the comparator's layout) were each caught in the same run, the TAC's in both the channel's and the TAC's configuration. Every row that is not met and every part not built yet is listed in `signoff/pending`, which CI prints. The TAC's gain spans 10.9 to 18.7 mV/ns over the corners (tac bench, extracted), inside the 30 % window that the channel benches check.

## Test pulse and event streams

| pin | level | function |
|---|---|---|
| TP | idles at the test step's height (0.3 V for 15 fC, at most VDDA), either rail in power-down | a fall of dV injects -dV x 50 fF into IN, 20 mV a fC; return by a ramp of at least 5 us outside every ARM window, and hold still from EN's rise to READY |
| STOP | 0 to VDDD, 25 MHz, rise and fall of at most 0.5 ns (the powerdown bench's edge) | its next rising edge after ZC ends the TAC's charge. In power-down it keeps clocking the TAC's stop flop, so slower edges raise the power-down current |

With 2 ns edges on STOP, as the calibration clock has in the powerdown bench, the power-down current fails the specification's 2 uA at fast_hot (design failures, "The power-down current rests on STOP's edges").

The events bench runs the whole channel through pile-up (5 fC events 1.5 and 2.5 us after 50 fC, and after two 50 fC events), an overload (5 fC 5 us after 500 fC) and a 15 fC test pulse against a 15 fC detector charge. VREF_F is driven by a follower, the charge amplifier's feedback is linear past the in-range bound and has an overload path, copied into the shaper's pole-zero replica, and the differentiator's Rd is rppd, so its time constant follows the shaper's over the corners. The table gives the events bench at each corner in the fresh-clone `.ci/run` of commit 5077f03 (schematic, comparator and TAC extracted), against limits of +-1 ns and one start per event. The run of commit 67f26d1 and `signoff sim` on commit f3efee7 gave the same figures.

| corner | pile-up shift | after two 50 fC | after 500 fC | one start per event | test pulse against detector |
|---|---|---|---|---|---|
| tt | -0.50 ns | -0.73 ns | -0.19 ns | yes | +0.006 ns |
| slow_cold | -0.57 ns | -0.22 ns | -0.57 ns | yes | -0.049 ns |
| slow_hot | -0.52 ns | +0.01 ns | -0.46 ns | yes | -0.039 ns |
| fast_hot | -0.47 ns | -0.53 ns | +0.18 ns | yes | +0.070 ns |

Before this work a 5 fC event 1.5 us after 50 fC fired up to 22 ns early at the slow corners, and one 5 us after 500 fC was lost. At the slow corners the rows are met with about 0.4 ns to spare, partly because FAST's small negative tail there and an early shift of the 5 fC event after a large one cancel (design notes, Shaping tail). `make tpwalk` measures walk with test pulses at the four corners outside CI.

The TAC is drawn, 185.8 um x 39.8 um, DRC clean and LVS matched (TAC configuration in the fresh-clone `.ci/run` of commit 5077f03, SIGNOFF PASS, area 7392 um^2, tac_core INL 0.027 to 0.257 % FS extracted), and every bench that holds it runs on its extraction.

![The TAC as drawn by layout/tac.py](doc/tac_layout.png)

## Calibration logic

`rtl/giro_cal.sv` wakes the channel and trims the comparator by successive approximation each time EN rises. It runs from the 10 MHz calibration clock through an AND and a latch clock gate, so the clock tree stands still in power-down, and it holds every output at its reset state while EN is low. Each trim bit is decided by a majority of five COMP samples with MUTE high, which holds FAST at VREF_F and lowers the threshold by half an LSB.

| port | direction | function |
|---|---|---|
| CLK | input | 10 MHz calibration clock |
| EN | input | channel enable, asynchronous reset while low |
| COMP | input | comparator output |
| WAKE | output | high in power-down and until the bias has settled, 4.4 us after MUTE rises |
| MUTE | output | high from the end of the reset synchronizer through the search, 10.4 us in all |
| TRIM[5:0] | output | trim code, 32 at reset, MSB decided first |
| CAL_ERR | output | high with READY when the search ends at code 0 or 63 |
| READY | output | calibrated, 11.6 us after EN's rise |

We place and route the logic with the kit's stock OpenROAD flow (`make flow`, or `python3 flow/run.py`) and time the routed netlist with its extracted parasitics in OpenSTA, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each with a 5 % derate. The figures below are from the flow bench in CI's run on a fresh clone of commit 3639bdb (2026-12-23), where it took 3 minutes on one core; CI's runs of commit 0654bd4 and `signoff sim` of the same bench on commit f524b21 gave the same figures.

| figure | value |
|---|---|
| routing violations | 0 |
| setup slack, slow / fast | 78.13 / 79.23 ns |
| hold slack, slow / fast | 0.292 / 0.123 ns |
| cell area | 2203 um^2 (143 cells) |
| block | 118.2 um x 118.2 um, with the power ring |

The setup slacks are set by the 20 ns input and output delays that the constraints give COMP and the outputs. The platform lists `sg13g2_lgcp_1` as a cell not to use, which only keeps the tools from choosing it, so the one gate that the RTL instantiates passes through the flow as it is. The logic bench (`make cal`) runs the RTL around the real-number model with each corner's parameter file.

![The routed calibration logic, drawn by layout/picture.py from the flow's GDS](doc/giro_cal_layout.png)

## Using it

```
make typical     # the whole channel at tt: wake-up, trim, one -15 fC event
make test        # everything from source, the measurement tests, then signoff on each configuration
```

`make corners` runs every bench at every corner. `make tac-core` signs the drawn TAC off, `make tac-compare` runs the tac bench on the TAC's schematic for the datasheet, and `make tpwalk` measures walk with test pulses. `make mismatch` runs the threshold bench with 30 samples a corner (table in `doc/mismatch_table.md`: -0.13 to +0.20 mV after calibration over the 120 samples, none outside +-0.5 mV) and the offset bench with 300 samples at each corner (table in `doc/offset_table.md`). `make core` draws the comparator and signs it off, `make crossings` runs each block's shortest bench at the corners that CI does not run (`doc/crossings.md`), and `make datasheet RUN="..."` writes `doc/datasheet.md` and its plots from the last whole signoff run and the records of `make model`, naming the run as RUN gives it. CI took 74 minutes on 8 cores in a fresh clone of commit 5077f03, 61 of them in the channel configuration's spec check and 8 in its planted faults, and 492 CPU-minutes (user and system time). That is more than the 30 minutes that CI aims at, and on a machine with two cores it would take over 120 minutes. `doc/design.md` gives the time of each bench.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module, Python 3 with NumPy and Matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every bench against the rows of `signoff/giro-cross.limits.toml` at every corner, and the drawn core against `signoff/comparator.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block: `bias`, `csa`, `shaper`, `differentiator`, `comparator`, `tac`, and `channel` above them |
| `layout/` | `comparator.py` and `tac.py`, the KLayout scripts that draw the comparator with its trim DAC and the TAC from the kit's PCells and standard cells with the shared `drawing.py`, and `picture.py`, which renders the layout pictures |
| `model/` | the real-number model of the channel in SystemVerilog, its bench and the script that writes its long records |
| `flow/` | the OpenROAD configuration, constraints and script for the calibration logic |
| `rtl/` | `giro_cal.sv`, the wake-up and trim logic, with its build for d_cosim and its gate-level netlist |
| `benches/` | ngspice decks, one a bench, and `measure.py`, which reads the channel waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, design notes, the datasheet with `datasheet.py` and `plots.py` that write it and its plots, the model's records, the attempts on unmet rows and the failures met on the way |
