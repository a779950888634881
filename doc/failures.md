# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made. Every figure here is from the schematic. Those named as signoff runs come from `signoff sim` or `signoff run`, and the others from block benches run while designing, which are not part of CI.

## FAST's reference could not absorb the differentiator's current

The first differentiator used 1 pF and 100 kOhm into a VREF_F decoupled by 2 pF. Rd returns all of Cd's current to VREF_F, so Cd and the 2 pF formed a series chain. The time constant fell to about 67 ns, and at 50 fC the charge through Cd (about 0.45 pC) moved VREF_F, the comparator's common mode, by over 200 mV. The comparator's input (0.6 pF at the first design's pair) also took 37 % of the 5 fC slope, as measured in the comparator's own transient bench.

The pair was reduced to 50 um^2 (0.22 pF at FAST, offset sigma about 0.7 mV, still inside the +-3.6 mV trim range), Cd went to 2 pF with Rd at 50 kOhm, and VREF_F got 20 pF of MIM from its own 10 uA divider. Cd is now about a tenth of VREF_F's capacitance and ten times the comparator's input.

## The reference divider's new capacitor slowed the V/R current

With the 20 pF placed on the shared reference divider, VDIV (the V/R reference) settled with the whole string, and the startup bench gave 7.5 us at slow_cold against 2 us. The tac bench's INL rose from 0.06 % to 0.92 % at tt, because the current was still drifting during the conversions. VREF_F now has its own divider, and the startup bench gives 0.71 us at slow_cold.

## The charge amplifier's cascode sat in triode

With VREF_CSA at 0.42 of VDDA (0.5 V) the folded cascode's NMOS device had no saturation margin at 1.15 V. VREF_CSA moved to tap 14 of 24 (0.70 V at 1.2 V) and VREF_SH to tap 16 (0.80 V), as the charge amplifier and shaper need.

## A weak-inversion mirror put 43 mV on the amplifier's baseline

The feedback transconductor's sink mirror into IN ran in weak inversion, where the kit's NMOS gained 40 % between the diode's drain voltage and IN's. OUT's baseline moved 43 mV from VREF_CSA. The sink mirror is now cascoded.

## Five replica units left a pole-zero tail

The shaper's replica of the feedback element first had four output units and left an undershoot after the peak, and five units were then taken. Runs of the shaper with the later charge amplifier showed that five units left a tail of -2.8 % at tt and -3.2 % at slow_hot, 1 us after a 20 fC event, which is part of what moved FAST's quiet level from event to event. With the quieter feedback transconductor the replica is back at four units, and the tail stays within 0.1 % from 1 us on for 5, 20 and 50 fC.

## The references settled slowly after the wake-up

VREF_CSA and VREF_SH settled with a time constant near 2 us, because the shaper's 200 kOhm and 5 pF filters loaded the 240 kOhm divider. With OUT still relaxing from its leakage offset after WAKE, that drift moved FAST's quiet level after READY. The divider now runs at 10 uA, the filters are 50 kOhm and 10 pF, the charge amplifier has extra feedback units while WAKE is high, and the bias phase is 44 clocks. VREF_F's own divider runs at 20 uA, so VREF_F recovers within the 4 us between events after 50 fC.

## The booster's noise reached the input

With the booster on its own tracking resistor, its input-referred noise rose (its load alone gave 736 e at tt). Its source now sits on the sink's source, so x stays one gate drop above the degeneration. Its noise still reached IN through the input device's drain, so the input device got its own cascode, whose gate is RC filtered and bypassed by a transmission gate while WAKE is high. An NMOS bypass alone could not pull that gate down from near VDDA and left the charge amplifier at the rail after WAKE.

## A linear wake path made the amplifier ring

A resistive WAKE path of 20 uA gave the loop so much feedback conductance that the phase margin with 20 pF collapsed. The wake path is now a PMOS diode from OUT into IN, switched by EN and WAKE. It charges the detector with the load current and is reverse biased once the loop has settled.

## Bias and divider noise doubled the ENC

Unfiltered, the bias lines, the sink gate and the references added about 900 electrons to the noise bench's ENC. RC filters with a corner near 1 us now sit on those lines inside the amplifier and the shaper, and WAKE shorts them to settle quickly.

## The shared divider closed a loop through the shaper

While VREF_F and VREF_SH came from one divider, Rd's current moved VREF_F, the divider carried that into VREF_SH, and the shaper loop had a right-half-plane pole that distorted SLOW. VREF_SH is filtered inside the shaper, and VREF_F now has its own divider.

## The clock gate alone still leaked 0.8 uA

With only the kit's latch clock gate ahead of the flops and CLK running in power-down, the gate's own clock inverters and the flops drew 0.82 uA at fast_hot, against the logic's 0.5 uA share. An AND of EN and CLK now sits ahead of the latch gate, and the logic draws 0.45 uA. When EN rises while CLK is high the AND can pass a short pulse, which only the reset synchroniser sees, since every other flop is still held in reset.

## The comparator's operating point did not converge in power-down

With the load and mirror rails left floating by the power-down switches, the operating point at slow_cold with EN low did not converge. Pull-downs on the mirror gates and the third stage's output now define every node.

## STOP keeps the TAC's flop switching in power-down

The 25 MHz STOP clock runs on while the channel sleeps, and it clocks the TAC's stop flop directly. With STOP running through the whole window the powerdown bench gives 1.58 uA at fast_hot, against 1.03 uA with STOP gated. Two gates were tried. An AND with the armed signal raced the flop's reset release whenever ARM rose while STOP was high, and an AND with EN left the tac bench stopping with "timestep too small" at slow_cold. Both were taken out, so the channel meets the 2 uA limit with less margin, and gating STOP stays open.

## The power-down current rests on STOP's edges

The TAC's stop flop draws crowbar current on every STOP edge while its clock input passes through the switching threshold, and a slower edge stays there longer, so the power-down current grows with STOP's rise and fall time. The powerdown bench gives STOP 0.5 ns edges and CLK 2 ns edges, and the README's pin table listed only TP, so no document said what STOP's edges must be. With CLK's 2 ns edges on STOP the channel fails the specification's 2 uA at fast_hot. That case (EN low, the current averaged over 1 us from the powered-down operating point) was run outside the project's benches, and no bench here drives STOP with slower edges. The README's pin table now gives STOP's rise and fall as at most 0.5 ns, and the power-down rows of the README and the datasheet name that edge. Gating STOP in power-down, which would remove the dependence, stays open (above).

## The power-down bench found no operating point when cold

With every branch open and leakage near 1e-15 A at -25 C, ngspice found no operating point for the powered-down channel, with or without shunts. The bench ramps the supplies from zero with EN held low, as at power-on, and at slow_cold it still stopped during the ramp. The TAC's mirror rail floated while EN was low, because its supply switch was open and nothing else held it. A pull-down on that rail, driven by the inverted EN like the comparator's, now defines it, and the powerdown bench runs at every corner (0.49 uA at slow_cold in `signoff sim`, schematic).

## Benches reached their operating point only through the transient fallback

The channel, typical and tac benches started with the supplies up and EN low. At slow_cold ngspice's gmin and source stepping both failed on the powered-down circuit, and the run went on from the transient fallback, which can leave a node floating. Operating-point runs of each block alone with EN low showed the charge amplifier, the shaper and the comparator failing the same way, as well as the TAC with its floating mirror rail. We start those benches where the operating point converges instead: the supplies ramp from zero in 0.3 us with EN low, so the operating point at time zero is the unpowered one, and the channel then reaches its power-down state through the ramp. The TAC's mirror rail also got its pull-down (above). The tac bench at slow_cold now converges without any stepping.

CI's fresh-clone run still noted the fallback in the powerdown bench. At slow_cold, with the supplies at zero, ngspice's gmin and source stepping failed there, because the APD's 5 nA leakage had to flow into the unpowered channel through its junctions. The leakage now ramps up with the supplies, as the APD's bias does, and the operating point at time zero converges without stepping at slow_cold (`signoff sim` of the powerdown bench, 0.49 uA, schematic); the run also took 8.5 minutes there in place of about 20.

## ARM stayed open past the pulse

With ARM held for 1 us, FAST's tail had returned to VREF_F inside the window, and with the seeded noise COMP rose a second time at 920 ns at fast_hot. ARM stands for the amplitude window, so the benches now close it at 600 ns, while FAST is still well above VREF_F at every corner.

## A transient stopped at the comparator's edge at slow_cold

The channel bench stopped with "timestep too small" at the zero crossing of the 20 fC event at slow_cold. Tighter iteration limits did not cure it reliably, and one set of options broke the noise bench's operating point. A maximum step of 2 ns in the channel and typical benches lets the run finish at every corner.

## The comparator's mirror stage recovered slowly from the first lobe

With the third stage on a PMOS mirror load and a decision stage after it, the mirror's high-impedance output sat about 0.2 V below its balance during FAST's first lobe, and a 2.3 ns pole at the decision node added to it. The core bench's walk rose to 1.67 ns at slow_hot. A 50 kOhm rppd between the mirror's output and its gate now limits the swing to about 0.3 V, a resistive stage ahead of it makes four stages, and the decision node has a short, narrow sink in place of a 24 um long-channel one.

## A wider decision stage stopped the transient at slow_cold

A decision stage at 30 uA built by doubling the device widths stopped the core bench with "timestep too small" at slow_cold, and it was slower too. The devices keep their size and the current was raised instead.

## Two capacitor names clashed in a bench

ngspice ignores case in instance names, so `XCf` and `Xcf` in one bench were the same device ("device already exists"). They were renamed. A value measured in one analysis is also not visible after the next, so the threshold passes between the analyses through a `set` variable.

## The front-end bench's event was too small at one crossing

At ff MOS with wcs passives, the front-end bench's 60 fC event left OUT short of 100 mV above its quiet level, so the cascode's margin had no measuring point and the run gave no figure (`make crossings`). The bench now injects 80 fC.

## The tac bench stopped at the last conversion at slow_hot

CI's fresh-clone run of the corners gave no TAC INL at slow_hot: ngspice stopped with "timestep too small" at 4.75 us, where ARM falls after the tenth conversion and the hold capacitor is cleared, naming VDDA as the node in trouble. The same deck finished when the step was capped at 0.25 ns or the output step cut to 0.2 ns, which points to the step control at that edge rather than to the circuit; the cause inside ngspice was not traced. The tac bench now caps the step at 0.25 ns, against 0.5 ns before; `signoff sim` of the tac bench at the four corners then gives 0.016 to 0.284 % FS (schematic).

## A sine clock moved the channel's zero-cross times

To take the calibration clock's breakpoints out of the transient, the channel bench was run at tt with a 10 MHz sine in place of the pulse (`signoff sim` of the channel bench, schematic with the comparator extracted). The walk rose from 1.24 ns, the figure of CI's run of commit 0654bd4, to 1.39 ns, and the 5 fC zero-cross time moved by 0.22 ns.

There were two causes. The charge's exp source sets no breakpoint, and the event's start, where the injected current passes 10 nA, had been found on a time point that a clock edge happened to place at each charge's arrival. Without it each start was interpolated across a 2 ns step and came out 0.8 ns early. ARM's PWL now has a corner at each arrival. The second cause is the step. FAST's millivolt signal sits on VREF_F's 0.6 V, so the truncation-error test lets the step grow to the 2 ns cap, where the pulse's edges had held it near 1 ns. With the sine and a 1 ns cap the walk is 1.24 ns again, but the run takes 41752 time points against 30796.

The channel and typical benches therefore keep the pulse clock. The threshold bench times no event and now runs on the sine, which puts no breakpoints in its transient: at tt its three figures agree with the pulse's to within 0.001 mV, with the same trim code, in 28 % less time.

## The model bench's fine-step window ended before ZC at slow_cold

The model bench's front-end deck holds its step under 2 ns only in a window after each charge, and the window first ended 350 ns after it, with the bench's step check ending there too. At slow_cold FAST crosses near 373 ns and ZC comes near 380 ns, so `make model` on commit 3d1f9a7 fitted that corner's crossing and delay from steps of 3 to 5.6 ns (read off the front-end table of a `make model` run on a fresh clone of commit 3639bdb), and the check passed. The window now runs to 600 ns, where ARM closes, and the check runs from each charge to 5 ns past that event's own ZC edge. With the window that long, the 22 MHz step-control pair let a 2.01 ns step through at tt, which the check stopped, so the pair now runs at 30 MHz.

## The comparator's planted fault stopped applying when its helpers moved

`tests/faults/load_link_via_missing.patch` removes a via in the comparator's load pairs, which `layout/comparator.py` drew. Moving the drawing helpers that the comparator and the TAC share into `layout/drawing.py` took `Row.loads` with them, and the patch no longer applied (hunk failed at line 447). The patch now removes the same via in `layout/drawing.py`; the TAC draws no load pair, so the slip reaches the comparator alone, and `signoff run signoff/comparator.toml` on commit be5e73c caught it by LVS again.

## The hold-capacitor fault no longer reaches the channel's tac bench

`tests/faults/tac_hold_cap_typo.patch` types the hold MIM's length as 2.58u in `circuits/tac.sp`. Once the channel's configuration gives the TAC its layout key, the tac bench simulates the extraction of `build/layout/tac.gds`, and the `[[fault]]` entry in `signoff/giro-cross.toml` has no build step, so the copy keeps the 1 pF drawing: `signoff sim` of the tac bench at tt on a patched copy of commit 1f48d21 gave 14.00 mV/ns and 0.052 % FS, the clean figures, and the entry would no longer catch. `layout/tac.py` reads the MIM's size from the schematic, so with `make layout` after the patch the same run gave 36.97 % FS. The TAC's own configuration plants the slip with `build = "make layout"` against tac_core_inl, which caught it at 28 to 46 % FS. The channel configuration's entry has the same `build = "make layout"` line now.

## A single-stage VREF_F follower still left a tail

A five-transistor follower at 20 uA with 15 pF on VREF_F put VREF_F's own pole near 50 ns, but FAST - VREF_F kept 0.23 mV 1.5 us after 50 fC at tt (pile-up deck). Its closed-loop output is 1/gm, about 3.4 kOhm, which sits in series with Rd and moved the differentiator's slow pole from about 120 to 137 ns, and the tail at 1.5 us grows by about 0.005 mV for each ns of that shift. The fix was a two-stage follower, whose output is a small resistance and an inductance, with a series resistor that balances the two.

## The stability bench lost its WAKE-high figure

The follower's first loop-gain analyses went in ahead of the charge amplifier's WAKE-high run, whose expressions name their AC plot (ac5), so that run read the follower's plot and found no crossover. The `let` figures of a plot are also gone once a later analysis runs. The follower's analyses now come after the bench's other figures are printed.

## A new capacitor in the bias clashed with the V/R amplifier's

The follower's Miller capacitor was first named `XCc`, the name of the V/R amplifier's compensation capacitor in the same subcircuit, and ngspice stopped with "device already exists". It is `XCcf` now.

## A 450 Ohm series resistor left the VREF_F tail at slow_cold

With 450 Ohm between the follower and VREF_F, the share at 1.5 us after 50 fC was 0.037 mV at slow_cold, over the 0.03 mV budget, while tt gave -0.004 mV. At slow_cold Rd is larger and the front end's tail longer, so the same resistance weighs more. The resistor is 300 Ohm now, which gives +0.005 mV at slow_cold and -0.012 mV at slow_hot.

## The events transient stopped at the comparator's trip

With VREF_F held only by the follower through 300 Ohm and the comparator's own gate, the events bench stopped at tt with "timestep too small" (trouble with node vdda) 4 ns after FAST crossed VREF_F after the 50 fC event at 23 us, as the comparator was about to trip. The old VREF_F had 20 pF on it, and the same deck on the old circuit ran through. A 2 pF MIM on VREF_F now takes the comparator's kickback, and the shortened deck (the events bench up to 23.6 us) runs through. It moved the share of the pile-up tail at tt by less than 0.0001 mV and the follower's phase margin with MUTE high from 87 to 79 degrees.

## The pile-up deck stopped at fast_hot with the 2 pF on VREF_F

After the 2 pF MIM went on VREF_F (commit e1ed095), the pile-up deck in the run folder stopped at fast_hot with "timestep too small" (trouble with node vdda) at 19.34 us, 0.34 us after the 5 fC event that follows 50 fC by 2.5 us, at the comparator's trip. The events bench ran through at all four corners on the same commit, and the cause is not traced yet. The fast_hot share in the VREF_F table is from commit b7efc2b, without the 2 pF.

## A filtered sink gate starved the wake-up

The first cut of the third feedback attempt (commit 7a75c26) put the constant sink's gate behind 2 MOhm and 1 pF, bypassed while WAKE is high, to keep the sink copy's noise off IN. The diode that drives that node carries only the sink's standing current, about 20 nA, so the filter's capacitor and the ten wake units' gates charged at about 15 mV/us. The wake sink never reached its strength, OUT ended the wake-up about 200 mV below VREF_CSA and crept back over the next 20 us, and the events bench at tt gave -2.6 to -2.9 ns for every 5 fC event against the lone one, with events_works 0. The filter was taken out. The sink's copy now runs at ten units with the sink taking a tenth, which keeps most of the filter's noise gain and leaves the diode node fast.

## A wide diode against narrow sinks

The ten-unit sink copy was first drawn as one 10 um finger against the 1 um sink. In the .noise deck's operating point at slow_cold the sink carried 1.9 nA where the copy gave 8.3 nA per unit, because the narrow device's threshold is higher. Every ratio in the element and in the replica is now made of fingers of one width (the copy's diodes with ten 1 um fingers, the shaper's sink with four), and the sink's copy switch is ten times the source's, so both drop the same voltage.

## The typical bench stopped at a clock edge at 11.55 us

Attempt 2 of the feedback, and attempt 3 on commit b17992c, stopped the typical bench at tt with "timestep too small" at 11.55 us, a rising edge of the calibration clock 50 ns after the series noise source starts. On commit c703bee, whose only circuit change is a wider tail switch in the element and its replica (1 um to 4 um, for the ten-unit tails), the typical bench runs through at tt. The cause inside ngspice was not traced, so the typical bench must be watched for it.

## The events bench stopped at slow_cold with the third feedback attempt

On commit b17992c the events bench at slow_cold stopped at 3.19 us, during the wake-up, with "timestep too small" (trouble with node vdda). At that moment OUT was near VDDA and the replica's overload detector in the shaper was switching, with mid about 70 mV above VDDA. The wider tail switch of commit c703bee lets a copy of the deck run past that point, but the bench then stopped at 33.39 us, just after FAST crossed VREF_F for the 5 fC event after two 50 fC events, as the comparator was about to trip. This is the same place as the stop described under "The events transient stopped at the comparator's trip". The cause is not found, so the double-event and overload rows at slow_cold are not measured for attempt 3. With a 1 TOhm shunt on every node (ngspice's rshunt, as in the model bench's front-end deck), the events bench at slow_cold ran through on commit cfa86ed of branch feedback3. That shunt is not on main, whose events bench runs through at every corner without it.

## The model bench stopped at fast_hot with the VREF_F follower

`make model` on commit 0f3e60b stopped at fast_hot with "timestep too small" (trouble with node vdda) at 27.24 us of the front-end deck, 2.74 us after the 50 fC event, with ARM low. FAST's tail was then within 0.05 mV of VREF_F and the comparator was hunting around its trip point, taking steps down to 2.5e-20 s. The same deck on the divider had a larger tail there and ran through. The deck now sets a 1 TOhm shunt on every node (ngspice's rshunt), and runs through. Its five ZC times agree to within 0.1 ns with hand runs of the old deck at a 10 ns and a 5 ns maximum step, which also ran through but with 15 % and 46 % more time points.

## The model benches lost the TAC's start flip-flop

CI's run of commit 2adb06b stopped the model and model_walk benches at every corner in the offset deck with "unknown subckt ... sg13g2_dfrbp_1". The offset deck loads ZC with the TAC's start flip-flop, and the two benches list their cells. That cell used to come in with the TAC's schematic, and once the TAC ran on its extraction, whose flip-flops are flattened into transistors, nothing brought it in. Both benches now list sg13g2_dfrbp_1, and the fresh-clone `.ci/run` of commit e161ba5 ran them through at every corner.

## An upper-case run folder hid the logic from d_cosim

Three typical-bench runs of the third feedback attempt (`signoff sim` in a run folder named with a capital letter) reported READY never rising. ngspice had lower-cased the d_cosim model's path to the logic's build, so Icarus could not open it ("Unable to open input file") and the deck ran on without the logic. The runs were repeated in a folder with a lower-case name and worked. Run folders are named in lower case.

## The wake-up left OUT 120 mV low with a sink that does not follow the signal

The fourth feedback attempt (commit 7751a51) kept the constant sink of attempts 2 and 3 and the wake units of the first feedback, ten for the source and ten for the sink. In a copy of the events bench's deck at slow_cold that saved the charge amplifier's nodes, OUT undershot to 0.49 V at 4 us, after charging the detector, and ended the wake-up at 0.573 V, 120 mV below vref_quiet, with the a side's diode nearly off. When OUT is below its resting level the source turns off and only the standing sink and the leakage pull it back, about 12 nA, so OUT climbed at about 24 mV/us and was still 7 mV low at 12.4 us. The channel bench's first 5 fC event then came 0.9 ns late and its walk at slow_cold rose to 3.73 ns (a hand run of the bench's deck with a 1 TOhm shunt, see below). The wake feedback now has forty sink units (commit ba59a3f). OUT ends the wake-up 46 to 71 mV above its resting level, from where the source brings it down at the normal feedback's rate, and it is within 0.1 mV of that level by 11 us at slow_cold. The channel bench's walk at slow_cold went back to 3.39 ns.

## The channel bench found no start at slow_cold with the first cut of attempt 4

On commit 7751a51 the channel bench at slow_cold stopped at 0.05 ns with "timestep too small": gmin stepping failed for the operating point with every supply at zero, and source stepping ended on a solution with IN at -0.21 V, from which the transient could not start. A copy of the deck with a 1 TOhm shunt on every node started and ran through. On commit ba59a3f, with the forty wake units, the bench at slow_cold starts without a shunt (dynamic gmin stepping completes), so the channel bench is unchanged. The start with every supply at zero is fragile, and a new circuit that stops there should be checked the same way first.

## The events bench stopped at FAST's tail crossing at tt

With the fourth feedback attempt, the events bench at tt stopped with "timestep too small" (trouble with node vdda) at 18.32 us on the first cut and at 24.66 us after a change to the replica's reference filter. Both places are about 1.7 us after a 50 fC event, with ARM low, where FAST's positive tail crosses VREF_F slowly and the comparator hunts, as in the model bench's stop at fast_hot. The events bench now sets a 1 TOhm shunt on every node (ngspice's rshunt), as the model's front-end deck does, and runs through at every corner on commit ba59a3f.

## The typical bench stopped at 11.55 us at slow_cold with attempt 4

On commit ba59a3f the typical bench at slow_cold stopped with "timestep too small" (trouble with node xch.xbias.t7) at 11.55 us, the rising clock edge 50 ns after the series noise source starts, the place where attempts 2 and 3 once stopped it at tt (above). The same circuit without the forty wake units (commit 7751a51) had run through there. A hand run of the bench's generated deck from its run folder with a 1 TOhm shunt on every node ran through, and the typical bench now sets that shunt, as the events bench and the model's front-end deck do. The cause inside ngspice is still not traced.

## FAST's tail at slow_cold came from rhigh in Rd

Rd was 0.5 by 9 um of rhigh, whose resistance rises in the cold: 29.5 kOhm at tt and 41.4 kOhm at slow_cold (an operating point of the device alone at each corner), so TAU_D was 182 ns at slow_cold against 146 ns at slow_hot and the shaper's 120 ns. The differentiator then held FAST's second lobe longest at slow_cold, +1.8 mV 1.5 us after 50 fC, and the 5 fC event after it came 1.73 ns early on the events bench (attempt 4). Rd is now 1 by 116 um of rppd (29.9 kOhm at tt), whose time constant follows the shaper's over the corners (attempt 5 in the attempts on unmet rows). The choice of rhigh had been made for area, without a look at its temperature coefficient.

## ZC landed on a STOP edge at slow_cold with attempt 5

With Rd on rppd, ZC at slow_cold came 361 to 365 ns after each charge, and the benches' STOP edges, 85 ns after the charge and every 40 ns after that, had one at 365 ns. The channel, typical and events benches at slow_cold (`signoff sim` on commit 2e616c7, schematic with the comparator and TAC extracted) read the TAC's rate over conversions of 0.5 to 4 ns and failed it (4.5 to 7.7 mV/ns against 15 mV/ns +-30 %). Every bench's STOP burst, the model's testbench and its records now take the first edge 98 ns after the charge, which puts the edge after every ZC of those benches 6.4 to 37 ns away at every corner in the runs made; the three benches then met every row at slow_cold on commit f3efee7 (same runs and source). The ZC times of all four corners sit in a few narrow bands of the 40 ns clock, so a later change that moves ZC by more than about 5 ns needs this check again.

## make typical failed in a fresh clone

The typical and corners targets built the logic but not the drawn blocks, while the channel's configuration simulates the comparator and the TAC from their layouts. In a fresh clone of commit 5077f03, `make typical` as the first command stopped with "there is no file build/layout/comparator.gds". CI never showed it, because `make test` draws both blocks first. Both targets now depend on `layout`. Two `layout` builds started at once in one clone also collided, because the kit's PCell library writes and removes a fixed file under /tmp as it loads, so one build stopped with a missing file. Run drawing targets one at a time.
