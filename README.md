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

RESULTS_TABLE

Figures marked schematic come from transistor-level simulation of the hand-written netlists in `circuits/`, with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure is extracted, and the real-number model is not built yet. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Using it

```
make typical     # the whole channel at tt: wake-up, trim, one -15 fC event
make test        # everything from source, the measurement tests, then signoff on each configuration
```

`make corners` runs every bench at every corner, and `make mismatch` runs the threshold bench with 30 samples a corner and keeps its table in `doc/mismatch_table.md`.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every bench against the rows of `signoff/giro-cross.limits.toml` at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block: `bias`, `csa`, `shaper`, `differentiator`, `comparator`, `tac`, and `channel` above them |
| `rtl/` | `giro_cal.sv`, the wake-up and trim logic, with its build for d_cosim and its gate-level netlist |
| `benches/` | ngspice decks, one a bench, and `measure.py`, which reads the channel waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, design notes and the failures met on the way |
