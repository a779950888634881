# giro-cross

giro-cross is the timing channel of an APD readout chip for a time-of-flight PET detector module, in IHP SG13G2 at 1.2 V. A boosted-cascode charge amplifier and a CR-RC shaper make the pulse SLOW, and an RC differentiator turns it into FAST, which crosses zero at SLOW's peak whatever the charge. A trimmed zero-cross comparator starts a time-to-amplitude converter (TAC) at that crossing, and the next edge of the system STOP clock ends the charge. The channel is power-gated between acquisitions, so it trims its comparator again by successive approximation every time it wakes.

```
 APD 20 pF --> CSA --> SHAPER --SLOW--> DIFF --FAST--> COMPARATOR --ZC--> TAC --> TAC_OUT
 + leakage     Cf 0.5p   CR-RC 100 ns        100 ns     |  ^ TRIM[5:0]    ^ STOP (25 MHz)
               WAKE ^               MUTE ^       ARM -->|  |              | ARM
                    +-------------- giro_cal (SV) <-COMP+--+  CLK 10 MHz, EN, READY
 BIAS: constant-gm and V/R currents, references, start-up, all gated by EN
```

## Results

Every figure below is from the schematic, in the whole `signoff run` of CI on a fresh clone (2026-12-22), worst value over the corners named, with the bench that made it. `doc/datasheet.md` lists every row at every corner.

| row | limit | figure (schematic) | corners | bench | status |
|---|---|---|---|---|---|
| whole channel at -15 fC works | 1 | 1 | all four, with seeded front-end noise | typical | met |
| whole channel, -5 to -50 fC, works | 1 | 1 | all four | channel | met |
| walk, 5 to 50 fC, after calibration | at most 4 ns | 3.30 ns (tt), 4.50 ns (slow_hot) | all four | channel | missed at slow_hot, pending |
| enable to calibrated-ready | at most 20 us | 10.85 us | all four | channel | met |
| threshold after calibration, 10 mismatch samples | +-0.5 mV | -0.086 to +0.075 mV | all four | threshold | met |
| threshold before calibration, 10 mismatch samples | reported | -2.99 to +4.36 mV | all four | threshold | reported |
| ENC with 20 pF | at most 1000 e | 937 (slow_cold) to 1630 e (fast_hot) | all four | noise | missed, pending |
| jitter at -15 fC (stretch) | at most 1.5 ns | 3.1 to 4.3 ns | all four | noise | missed (stretch) |
| TAC INL, 2 to 40 ns | at most 1 % FS | 0.29 % | all four | tac | met |
| active power | at most 1.2 mW | 0.91 mW | tt | typical | met |
| power-down current | at most 2 uA | 1.58 uA | fast_hot | powerdown | met |
| CSA, boost and shaper phase margins | 60, 45, 60 deg | 79.5, 81.5, 103.9 deg | all four | stability | met |
| bias start-up to 1 % | at most 2 us | 0.86 us | all four | startup | met |
| logic bench and reset test | 0 | 0, 0 | Icarus | logic | met |

The real-number model, the OpenROAD flow of the logic and the drawn comparator core are not built yet, so their rows are open.

Schematic figures come from transistor-level simulation of the hand-written netlists in `circuits/`, with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure is extracted. Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints. The TAC's gain spans about 10.9 to 18.7 mV/ns over the corners (tac bench), inside the 30 % window that the channel benches check.

## Using it

```
make typical     # the whole channel at tt: wake-up, trim, one -15 fC event
make test        # everything from source, the measurement tests, then signoff on each configuration
```

`make corners` runs every bench at every corner, `make mismatch` runs the threshold bench with 30 samples a corner and keeps its table in `doc/mismatch_table.md`, and `make datasheet` writes `doc/datasheet.md` from the last whole signoff run. CI took 35 minutes on 8 cores in a fresh clone, most of it in the channel, typical, threshold and powerdown benches.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every bench against the rows of `signoff/giro-cross.limits.toml` at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block: `bias`, `csa`, `shaper`, `differentiator`, `comparator`, `tac`, and `channel` above them |
| `rtl/` | `giro_cal.sv`, the wake-up and trim logic, with its build for d_cosim and its gate-level netlist |
| `benches/` | ngspice decks, one a bench, and `measure.py`, which reads the channel waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, design notes, the datasheet, the attempts on unmet rows and the failures met on the way |
