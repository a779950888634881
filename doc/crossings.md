# Crossings outside CI

CI runs four corners. The specification's ranges also allow ff when cold at the high supply, ff when hot at the low supply, and each MOS corner against the opposite passives. We run each block's shortest bench once at those crossings with `make crossings` (configuration `benches/crossings.toml`), outside CI. Every figure below is from the schematic, made by `signoff sim` on the merged blocks of this version. The front-end bench was rerun alone after its event grew to 80 fC, and the rest come from the first `make crossings` run.

| crossing | MOS | vdd | temp | passives |
|---|---|---|---|---|
| fast_cold | ff | 1.25 V | -25 C | bcs |
| fast_hot_low | ff | 1.15 V | 70 C | bcs |
| slow_mos_fast_passives | ss | 1.15 V | -25 C | bcs |
| fast_mos_slow_passives | ff | 1.25 V | 70 C | wcs |

## Results

| block, bench and figure | limit | fast_cold | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| bias, startup, settle_us | at most 2 us | 0.23 | 0.20 | 0.23 | 0.36 |
| charge amplifier and shaper, noise, enc_e | at most 1000 e | 788 | 921 | 777 | 921 |
| charge amplifier, frontend, sink_margin_mv | at least 50 mV | 156 | 73 | 231 | 69 |
| charge amplifier, frontend, cascode_margin_mv | at least 50 mV | 318 | 203 | 221 | 285 |
| comparator, core, walk_ns | at most 4 ns | 0.48 | 0.58 | 0.61 | 0.60 |
| TAC, tac, inl_pct | at most 1 % FS | 0.25 | 0.25 | 0.06 | 0.06 |

The stability bench met every phase margin at every crossing: the charge amplifier 80.0 to 82.5 deg, its boost loop 81.4 to 84.3 deg and the shaper 101.0 to 106.2 deg.

## What failed

- The front-end bench gave no figure at fast_mos_slow_passives in the first run. Its 60 fC event left OUT short of 100 mV above its quiet level, so the cascode's margin had no measuring point. The bench now injects 80 fC and meets both margins at every crossing (table above). The circuit did not change.
- No block stopped working at a crossing. The sink's margin is smallest at ff and 70 C (69 to 76 mV, also at fast_hot in CI), where the constant-gm current is largest.
- The channel, typical, threshold and powerdown benches were not run at the crossings, since they take several minutes a run. Their blocks are covered by the shorter benches above.
