# giro-cross design notes

These notes describe the channel as it stands in `circuits/` and `rtl/`. Every block is a hand-written SPICE subcircuit of kit devices. The levels and currents in the two tables below come from schematic runs at tt of the block benches made while designing, which are not part of CI. The figures of the specification's rows are in the README and in `doc/datasheet.md`, from CI's signoff run.

## Signal path

Negative charge from the APD (20 pF, 5 nA leakage) makes the charge amplifier's output OUT rise by Q/0.5 pF. The shaper inverts and shapes it into SLOW, a CR-RC pulse with about 100 ns shaping that falls from VREF_SH. The differentiator turns SLOW into FAST, which swings below VREF_F first and crosses upwards at SLOW's minimum. The comparator raises COMP there, and ZC = ARM and COMP starts the TAC, which the next STOP edge ends.

| node | quiet level (tt) | at -15 fC |
|---|---|---|
| OUT | VREF_CSA, 0.70 V | steps up about 27 mV |
| SLOW | VREF_SH, 0.80 V | falls about 137 mV, minimum near 200 ns |
| FAST | VREF_F, 0.60 V | first lobe about 60 mV, crossing near 300 ns |

## Blocks

| block | what it is | current (tt) |
|---|---|---|
| bias | Constant-gm beta multiplier on rppd (10 uA outputs to the amplifier and shaper), a V/R source that forces VDDA/6 across 40 kOhm of rppd (10 uA outputs to the comparator and TAC), a start-up that is off once NB rises, a 24-unit rhigh divider for VDIV, VREF_CSA and VREF_SH, and a separate divider with 20 pF for VREF_F | about 40 uA of its own |
| csa | PMOS-input folded cascode with a one-transistor cascode booster, Cf of 0.5 pF, and a degenerated transconductor whose output is scaled down into IN (R_eff about 3.3 MOhm). WAKE switches in a PMOS diode from OUT to IN. EN low clamps IN to VSSA. | about 390 uA |
| shaper | Two-stage Miller amplifier with R_s in series with C_pz (2 pF) at the input, C_pz shunted by a five-unit replica of the amplifier's feedback element, and R_sh with C_sh in feedback | about 120 uA |
| differentiator | Cd of 4 pF from SLOW to FAST and Rd of 28.7 kOhm to VREF_F, and a transmission gate that shorts FAST to VREF_F while MUTE is high | none |
| comparator | Three NMOS pairs with rppd loads (gain about 4.9, 4.1 and 2.8), two inverters and kit AND gates for COMP and ZC. A 6-bit DAC of 63 repeated units steers current between the first stage's loads, and a half-LSB unit is on while MUTE is high. | about 180 uA |
| tac | Cascoded PMOS source of about 15 uA from the V/R current, steered by two PMOS switches into a 1 pF MIM, with kit flops for the start and stop latches | about 25 uA |

The comparator's currents and the TAC's current come from the V/R source, so each comparator stage's drop is a ratio of rppd resistors and holds the third stage's output at the inverter's trip point at every corner.

## Calibration

`rtl/giro_cal.sv` runs on the 10 MHz calibration clock and is reset by EN through a two-flop synchroniser. It keeps WAKE high for 30 clocks, then searches the trim with MUTE high: each of the six bits is tried for eight clocks, and the majority of COMP at clocks 4 to 8 decides it. A bit is kept when COMP is high, since the threshold is then still below FAST. While MUTE is high the comparator's half-LSB unit lowers the threshold by half an LSB, so when MUTE falls the residual is centred within half an LSB. READY rises 10 clocks later, 10.85 us after EN in the channel bench. CAL_ERR is raised with READY when every decision went the same way.

The clock reaches the flops through an AND with EN and the kit's latch clock gate, so a running CLK costs nothing in power-down.

## Known limits of the benches

- The threshold bench's comparator noise is 60 uV rms at every corner, sized from .noise at tt. The comparator's .noise gives 42 to 96 uV over the corners, so the hot corners run with less noise than they have. This is listed in `signoff/pending`.
- The typical bench's front-end noise is one series source sized from the noise bench's ENC at tt, an estimate from .noise, and it is the same at every corner.

## Choices that differ from the plan

- The differentiator's Cd is 4 pF, not 1 pF. The comparator's input capacitance is nonlinear, and with 1 pF it took a third of the 5 fC slope and moved FAST's crossing with amplitude. VREF_F therefore needs 20 pF and its own divider. See `doc/failures.md`.
- The comparator's first pair is 50 um^2, which gives an offset sigma of about 0.7 mV rather than 0.5 mV. The threshold bench in CI measures the untrimmed threshold between -3.0 and +4.4 mV over ten samples at each corner, and every sample trims to within 0.09 mV.
- The TAC's gain spans about 10.9 to 18.7 mV/ns over the corners (tac bench, schematic), about -27 % to +25 % of 15 mV/ns rather than +-22 %. A V/R current into a MIM follows both the resistor and the capacitor corners, and these add up to about that spread.
- The charge amplifier's wake path is a diode from OUT to IN rather than a 20 uA resistive path, which would have cut the loop's phase margin with 20 pF.
