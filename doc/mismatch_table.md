# Threshold, 30 mismatch samples a corner

The table below is signoff's own table (spec/table.md) of the threshold bench that `make mismatch` runs with 30 mismatch samples a corner, copied unchanged. The bench runs on the schematic with the comparator's extraction (capacitance), with the seeded comparator noise sized from .noise at each sample. It comes from `signoff sim signoff/giro-cross.toml threshold --corner fast_hot --samples 30` on commit d6a473f (2026-12-22). A first run of all four corners, at the lowest priority beside CI's run, lost 12 of its fast_hot samples to signoff's 30-minute time-out, so its table has no figures. A run of tt, slow_cold and slow_hot together was started after the fast_hot run and has not finished, so only fast_hot is here. The circuits and the threshold deck have not changed since that commit; only the way the deck includes the logic's build has.

## fast_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator threshold referred to FAST after calibration, mismatch run | at least -0.5, at most 0.5 | 0.19961 | mV | fast_hot sample 4 | -0.12762 | 0.19961 | met on the schematic |
| comparator threshold referred to FAST before calibration, reported | no limit | 0.90368 | mV | fast_hot sample 1 | -1.8879 | 1.7403 | measured on the schematic (stretch) |
