# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## FAST's reference could not absorb the differentiator's current

The first differentiator used 1 pF and 100 kOhm into a VREF_F decoupled by 2 pF. Rd returns all of Cd's current to VREF_F, so Cd and the 2 pF formed a series chain. The time constant fell to about 67 ns, and at 50 fC the charge through Cd (about 0.45 pC) moved VREF_F, the comparator's common mode, by over 200 mV. The comparator's input (0.6 pF at the first design's pair) also took 37 % of the 5 fC slope, as measured in the comparator's own transient bench.

The pair was reduced to 50 um^2 (0.22 pF at FAST, offset sigma about 0.7 mV, still inside the +-3.6 mV trim range), Cd went to 2 pF with Rd at 50 kOhm, and VREF_F got 20 pF of MIM from its own 10 uA divider. Cd is now about a tenth of VREF_F's capacitance and ten times the comparator's input.

## The reference divider's new capacitor slowed the V/R current

With the 20 pF placed on the shared reference divider, VDIV (the V/R reference) settled with the whole string, and the startup bench gave 7.5 us at slow_cold against 2 us. The tac bench's INL rose from 0.06 % to 0.92 % at tt, because the current was still drifting during the conversions. VREF_F now has its own divider, and the startup bench gives 0.71 us at slow_cold.
