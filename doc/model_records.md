# Model records

Every figure here comes from the real-number model (`model/giro_cross_model.sv` with `rtl/giro_cal.sv` in Icarus), run by `model/records.py` in make model 2026-12-24 commit 8ebf9f9 on a clean tree. The parameters are the ones in `tests/cases/model_<corner>.param`, each fitted by the model bench at its corner and naming that run. The raw records are `doc/model_walk.csv`, `doc/model_tac.csv`, `doc/model_stop_phase.csv` and `doc/model_residual.csv`.

The walk record runs each charge from 5 to 50 fC in 1 fC steps alone, 1.35 us after MUTE falls, as the typical bench's event. The TAC record is the fitted equation from 2 to 44 ns, and its INL is taken against the best line over that range. The STOP phase is swept in 1 ns steps over the 40 ns period so that the first STOP edge after ZC comes 1.25 to 39.25 ns after it (later events drift by up to 0.3 ns with the quiet level). Phases that would put it closer than 1.25 ns to ZC are left out, because the model has no term for the latches' minimum interval and the TAC is fitted from 1.1 ns. Each corner's 1000 calibrations draw the comparator's offset from the 300-sample spread of the offset table, with the comparator's noise of sigma_c at every decision and fixed seeds.

| corner | walk 5 to 50 fC (ns) | TAC INL (% FS) | interval over the STOP phase (ns) | offset mean, sigma (mV) | residual mean (mV) | residual sigma (mV) | residual range (mV) | outside +-0.5 mV | at a rail |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.86 | 0.110 | 1.25 to 39.27 | +0.068, 0.868 | +0.003 | 0.068 | -0.194 to +0.180 | 0 | 0 |
| slow_cold | 3.16 | 0.106 | 1.25 to 39.28 | +0.010, 0.846 | +0.002 | 0.057 | -0.149 to +0.164 | 0 | 0 |
| slow_hot | 1.21 | 0.117 | 1.25 to 39.30 | +0.012, 0.905 | -0.000 | 0.080 | -0.244 to +0.230 | 0 | 0 |
| fast_hot | 1.66 | 0.297 | 1.25 to 39.27 | +0.127, 0.895 | -0.004 | 0.077 | -0.217 to +0.208 | 0 | 0 |
