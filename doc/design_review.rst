Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements
and the plan alone. Concrete cases were worked by hand, and no simulation was
run. Every R case was recomputed before the plan was changed. A second
reading of the plan later added S1 and S2, which were taken against the
design as built. A review of the first transistor channel added T1 to T5,
worked from its netlists, benches and CI waveforms. M1 to M10 come from a
review of the plan for the real-number model, the logic's bench and flow and
the datasheet, read against the built channel's figures before those parts
were built. E1 to E10 come from a review of the plan for event streams, the
test pulse and the drawn TAC, read against the circuits, the design notes and
the model's parameter files, with a Laplace solution of the differentiator's
network and no circuit simulation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With an RC differentiator of 50 ns behind the 100 ns CR-RC, FAST slopes
       only 0.13 mV/ns at 5 fC, so each millivolt of threshold becomes 7 ns of
       walk and the budget reaches 4.3 to 4.7 ns.
     - serious
     - tau_d = 100 ns (0.157 mV/ns at 5 fC), LSB of 0.08 to 0.15 mV, majority
       decisions and a half-LSB correction. Walk budget 3.1 ns.
     - channel bench: ``walk_ns`` and ``fast_slope_5fc`` at every corner
   * - R2
     - C_pz parallel to R_pz at the shaper input leaves only a CR after
       pole-zero cancellation, so the noise bandwidth is the CSA rise time and
       ENC reaches 1100 to 1300 electrons.
     - serious
     - R_s in series with C_pz, R_s*C_pz = R_sh*C_sh = 100 ns, a true CR-RC.
     - noise bench ``enc_e``, stability bench ``shaper_pm_deg``, at every corner
   * - R3
     - A TAC current from the constant-gm bias moves with mobility, rppd and
       MIM, to 0.57 of nominal at slow_cold and 1.65 at fast_hot. The 30 %
       check fails at both, and 40 ns leaves the source's compliance.
     - serious
     - TAC current from a V/R source, gain within +-22 %, 40 ns at most 0.75 V.
     - tac bench ``gain_mv_ns`` and ``inl_pct``, channel ``works``, at every corner
   * - R4
     - After the trim, COMP rests on its own threshold and toggles on front-end
       noise, so a level-sensitive ZC starts the TAC at ARM or on noise.
     - serious
     - ARM rises inside FAST's first lobe, the TAC starts on the first ZC edge
       after ARM only, and the static gain to COMP is at least 10^4.
     - typical bench with seeded front-end noise: ``works`` needs exactly one
       ZC edge after the first lobe
   * - R5
     - With constant-gm currents and rppd loads each stage's drop scales with
       1/(mu*R), 0.6 to 1.4 of typical, so no sizing keeps the inverter's trip
       and the next pair's common mode at every corner.
     - serious
     - Comparator currents from V/R, so each drop is a resistor ratio. First
       stage offset sigma at most 0.5 mV, trim range at least +-3 mV.
     - threshold bench ``precal_mv`` and ``postcal_mv``, 10 samples at every
       corner
   * - R6
     - Between the rails adc_bridge gives an unknown, which biases the search
       through an ``if`` or puts X into TRIM.
     - moderate
     - Input bridge with one threshold at vdd/2, and the RTL reports any
       unknown input as an error line, which voids the run.
     - threshold bench at every corner and sample
   * - R7
     - With EN low nothing holds IN, and the feedback element alone needs 13
       to 80 us to recharge 24 pF, so the trim runs on a saturated front end.
     - serious
     - EN low holds IN at VSSA, and WAKE gives a feedback path of at least
       20 uA.
     - typical and channel benches start from EN low: ``ready_us``, ``walk_ns``
   * - R8
     - Long-channel devices with their gate at a rail leak 20 to 65 nA a square
       at ff and 70 C, about 3.7 uA in all, and the logic's leakage was not
       counted.
     - serious
     - A short-channel switch opens every branch in power-down, references go
       to VSSA, and the logic is counted as its gate-level netlist.
     - powerdown bench ``idd_ua`` at fast_hot
   * - R9
     - One COMP sample per bit lets the comparator's own noise leave a
       residual of 0.38 mV at the 99th percentile, 2.7 ns of walk.
     - moderate
     - Majority of five samples per bit, and seeded comparator noise in the
       threshold bench.
     - threshold bench with seeded noise at every corner and sample
   * - R10
     - A plain search leaves a one-sided residual of up to one LSB, and the LSB
       referred to FAST moves with temperature.
     - moderate
     - A half-LSB cell in the comparator is on while MUTE is high, so the
       search ends within half an LSB either side. LSB and range are bounded
       at every corner. CAL_ERR is raised when every decision went one way.
     - threshold bench ``postcal_mv`` and ``code``
   * - S1
     - The walk row is judged on the schematic comparator. Wiring that doubles
       the load of the three stages would double the overdrive recovery and
       pass unseen.
     - serious
     - The comparator and its trim DAC are drawn (``make core``), and every
       channel bench runs on the extracted core.
     - comparator configuration: DRC, LVS, ``core.walk_ns`` on the extraction;
       channel bench ``walk_ns`` on the extraction, at every corner
   * - S2
     - With EN low and the calibration clock still running, the logic's clock
       tree and flops switch, about 5 uA against the 2 uA limit, and a bench
       with a quiet clock would not show it.
     - serious
     - The calibration clock passes an AND with EN and then the kit's latch
       clock gate ahead of every flop. STOP still clocks the TAC's stop flop
       in power-down, about 0.55 uA at fast_hot.
     - powerdown bench runs CLK at 10 MHz and STOP at 25 MHz
   * - T1
     - The charge amplifier's sink is in triode at fast_hot (Vds 0.143 V
       against Vdsat 0.246 V), so node x sees about 2 kOhm and the booster's
       noise becomes output current, 54 % of SLOW's noise there.
     - serious
     - A wider sink (low Vdsat), an input cascode, the booster referred to the
       sink's source at 3 uA, and quieter filtered bias lines.
     - frontend bench ``sink_margin_mv`` and ``cascode_margin_mv``, at least
       50 mV at every corner; noise bench ``enc_e``
   * - T2
     - OUT still drifts 2.8 to 4.9 mV/us at READY, so FAST's quiet level moves
       from -0.136 to +0.158 mV across the events at slow_hot, and the search
       runs while FAST settles behind a small MUTE switch.
     - serious
     - A wake feedback path and a longer bias phase settle the front end before
       the search, the MUTE switch is stronger, and VREF_F's divider recovers
       faster. READY is still within 12 us.
     - channel bench ``quiet_mv`` for each event within +-0.1 mV, a 5 fC event
       first and last
   * - T3
     - Walk is one number. At slow_hot the comparator's delay spreads 2.45 ns
       between 5 and 50 fC, and at slow_cold a residual threshold hides part of
       it.
     - serious
     - Four stages, the fourth with a mirror load whose swing is limited, and a
       matched decision stage at 30 uA, so the late stages recover at once.
       The channel bench prints the parts of walk.
     - core bench ``walk_ns``; channel bench ``fast_walk_ns``,
       ``baseline_walk_ns``, ``delay_walk_ns``; budget in the design notes
   * - T4
     - Ten samples give an untrimmed sigma near 1.5 mV and a +1.7 mV mean at
       fast_hot, against a range top of 4.4 to 4.8 mV.
     - moderate
     - The decision stage removes the systematic shift and the DAC unit grows
       to cover the mean plus 4.5 sigma of 300 samples at every corner.
     - offset bench rows ``trim_range_high``, ``trim_range_low``,
       ``trim_lsb``, ``offset_systematic``; ``make mismatch``
   * - T5
     - The threshold follows VDDD at about 9 mV/V referred to FAST, because
       out3 is single-ended from VDDD against an inverter trip near VDDD/2.
     - moderate
     - The decision stage is a PMOS matched to the fourth stage's mirror, so
       its trip moves with VDDD as the balance point does.
     - supply bench ``step_shift_mv`` at most 0.1 mV at slow_hot
   * - M1
     - The front-end fit runs through the 15 fC event, so the model's -15 fC
       crossing, slope and delay repeat that run. Zeroing or flipping w_x
       leaves ``zc_error_ns`` as it is, and the comparison proves nothing.
     - serious
     - Fit at 5, 10, 20 and 50 fC by least squares and predict 15 fC. The
       bench prints the fit residuals and the model's crossing, quiet level
       and delay beside the transistor run's.
     - model bench ``zc_error_ns`` (row ``model_agreement``) at every corner,
       with the fit's miss at 15 fC; tests/test_model.py ``Fits``. A run
       with w_x forced to zero, recorded in the design notes, left
       ``zc_error_ns`` unchanged, because 15 fC is the ln term's reference
       charge. The fit's miss at 15 fC, not that run, shows the prediction.
   * - M2
     - The 1 ns budget is gone at slow_hot. One code between a noisy model
       search and a noiseless transistor search is 0.7 to 0.8 ns at 0.24 to
       0.27 mV/ns, a delay timed from t_x counts v_os twice (0.34 to 0.39
       ns), and the quiet level adds 0.14 ns.
     - serious
     - The agreement case searches without noise and prints both codes. The
       delay is timed from FAST crossing v_os, as in the core bench, the
       quiet level is modelled, and the row's error budget is kept in the
       design notes.
     - model bench: both codes, both ZC times and each term at every corner
   * - M3
     - In a fresh clone the no_corners logic bench has no parameter file, and
       Icarus reads a missing parameter as 0.0 and exits 0. With LSB = 0
       every search runs to a rail and agrees with itself. The old bench's
       +-5 mV offsets beyond the range lie inside it at three corners.
     - serious
     - One parameter file a corner in tests/cases/, generated by a named make
       model run. The reader stops with $fatal on a missing file, a missing,
       unknown or repeated name, or a value that is not a number. Offsets are
       stated in LSB.
     - logic bench (rows ``logic_bench``, ``logic_reset``) with
       tests/cases/model_<corner>.param; tests/test_model_reader.py,
       tests/test_logic_bench.py
   * - M4
     - The planned v_th = v_os + LSB(32 - TRIM) reverses the trim's sign
       against the logic, which keeps a bit while COMP is high, so the search
       ends at code 63 with CAL_ERR.
     - moderate
     - v_th = v_os + LSB(TRIM - 32) - MUTE LSB/2.
     - logic bench: final code against the equation's code, exact without
       noise; tests/test_model.py ``test_threshold_code``
   * - M5
     - After a noiseless search COMP is still high when MUTE falls, and no
       rule lowers it, so ZC follows ARM and COMP rises about 240 ns early.
     - moderate
     - With MUTE low, COMP is high at rest while v_th is below the quiet
       level, falls once the first lobe passes v_th, and rises again at t_c.
     - model bench ``zc_error_ns`` (row ``model_agreement``)
   * - M6
     - The model has no term for FAST's quiet level, which is 0.82 ns of the
       3.26 ns walk at slow_cold, so model_walk and the walk record read low
       by that much at the worst corner.
     - moderate
     - The quiet level as a function of the time since READY, from the front-
       end run with the bench's wake sequence.
     - row ``model_walk`` at every corner; the datasheet's walk plot against
       the channel bench's events
   * - M7
     - The TAC is fitted over 2 to 40 ns while the records run 1 to 45 ns and
       the STOP phase over 0 to 40 ns. A ZC within the latches' setup time of
       a STOP edge ends on the next edge in the transistors (0.44 to 0.75 V),
       which the equation cannot show.
     - moderate
     - Fit over the records' range with a conversion under 2 ns and a
       minimum-interval term, or keep the records inside the fitted range and
       say so.
     - make model's TAC records; tac bench ``inl_pct`` (row ``tac_inl``)
   * - M8
     - The datasheet tags a figure by signoff's netlist column, so model_walk
       would read as schematic with the comparator extracted, and the walk
       plot has no transistor points because the channel bench prints only
       spreads.
     - moderate
     - Tags by bench, with the model benches as model. The channel bench
       prints each event's ZC time as a figure named by its charge.
     - make datasheet; tests/test_datasheet.py; channel bench ``zc_5fc_ns``
       to ``zc_50fc_ns`` and ``zc_5fc_2_ns``, tests/test_measure.py
       ``test_zc_by_charge_in_both_orders``
   * - M9
     - The plan's CPU budget of about 17.5 minutes on 8 cores contradicts the
       measured 24 minutes before the model, the flow and their faults, which
       add roughly 45 to 60 CPU minutes.
     - moderate
     - A budget rebuilt from CI's time for each bench, kept in the design
       notes, and a comparison run that ends at the STOP edge after ZC.
     - CI's time for each bench, written down in the design notes
   * - M10
     - The model bench's whole-channel run holds the logic's output buffers
       (sg13g2_buf_1), which a cell list of the six blocks leaves undefined,
       so ngspice stops and the run is void.
     - moderate
     - sg13g2_buf_1 in the model bench's cell list.
     - model and model_walk benches run at every corner
   * - E1
     - VREF_F's 20 pF on 15 kOhm, with Cd and Rd, has a pole near 390 ns.
       After 50 fC, FAST - VREF_F is still 0.67 mV when a second event
       crosses 1.77 us later, about 6 ns at tt's 5 fC slope and about 11 ns
       at slow_hot. The channel bench's events are 4 us apart, where 0.002 mV
       is left, so no bench showed it.
     - serious
     - VREF_F mended first, with its pole well under 200 ns or a return for
       FAST's current that avoids the comparator's reference, and the
       overload loop closed within 2 us.
     - events bench: ``pileup_shift_ns`` and ``overload_shift_ns`` at every
       corner
   * - E2
     - A test pulse from a TP held at VSSA can only rise, which puts +15 fC
       into IN against the channel's electrons. FAST swings 70 mV above
       VREF_F first, COMP is high when ARM rises, and the TAC starts about
       210 ns early. The return edge has no stated time and piles up.
     - serious
     - TP idles at the step's height, injects on its falling edge and
       returns by a 5 us ramp outside any ARM window. It is still from EN to
       READY, and every bench drives it at its idle level.
     - events bench: ``tp_error_ns`` at every corner
   * - E3
     - At slow_hot FAST slopes 0.090 mV/ns at 5 fC, below slow_cold's 0.097,
       so the budget lines of 0.10 mV come to 1.11 ns, over the 1 ns row. The
       quiet level's drift between the lone event and the second had no
       line.
     - serious
     - Budget converted at slow_hot, with a drift line, 0.09 mV in all.
     - events bench at slow_hot, and the walk budget in the design notes
   * - E4
     - 5 nA of leakage and a 50 fC event 1.5 us earlier hold OUT about
       180 mV up, not 100 mV. The degenerated pair saturates at about 20 nA
       (30 mV at OUT), and an overload path that turns on at 150 mV passes
       the single-event rows but conducts on this pile-up.
     - serious
     - Feedback linear up to 180 mV at every corner, an overload path off
       below it, and a 50 fC event on a 50 fC event in the bench.
     - events bench: ``pileup_double_ns``
   * - E5
     - An events bench that replays the wake-up, the TAC's runs and a
       separate test-pulse bench bring CI to about 71 minutes, past the 65
       planned.
     - serious
     - The events bench drives the wake through the logic's buffers at
       mid-code without the search and holds the test-pulse pair, 40
       run-minutes over the four corners.
     - CI's time for each bench in the design notes
   * - E6
     - The charge amplifier's tail line used SLOW's 450 mV peak where SLOW's
       DC response to OUT's step (about 70 mV at 50 fC) belongs.
     - minor
     - About 2 eps mV at 1.5 us, so eps up to about 1.5 % fits the line.
     - none needed
   * - E7
     - The TAC's source-to-reference ratio of 26.9 to 16 is no small count
       of equal units. 3:2 gives 9.7 mV/ns at slow_cold and 7:4 gives
       19.8 mV/ns at fast_hot, against the 10.5 to 19.5 mV/ns that the
       channel benches allow.
     - minor
     - Ratio 5:3 in equal unit fingers.
     - tac and tac_core benches
   * - E8
     - The plan dropped a TAC wire estimate that the channel does not have,
       while the ZC wire between two drawn blocks keeps its estimate. The
       source's +5 % assumes the benches' 50 fF TAC_OUT load.
     - minor
     - Cw_zc stays, and tac_core loads TAC_OUT with 50 fF.
     - tac_core bench
   * - E9
     - A 50 fC event during the search drives about 19 uA through the MUTE
       gate, about 4 mV at the comparator, which can flip a decision. A wrong
       MSB costs up to 32 LSB without CAL_ERR.
     - minor here
     - Outside the specification, which calibrates with the input quiet.
       Recorded as a known limit, for a later mode.
     - none yet
   * - E10
     - While the feedback slews, its tail is largest near the end of the
       ramp, about 2.5 us after a 50 fC event, so 1.5 us alone is not the
       worst point.
     - minor
     - Pile-up tested at 1.5 and 2.5 us.
     - events bench: ``pileup_shift_ns``, the worse of the two
   * - P1
     - No document gave STOP's edges, which clock the TAC's stop flop in
       power-down. With 2 ns edges the power-down current passes 2 uA at
       fast_hot.
     - moderate
     - README and datasheet give STOP's 0.5 ns edges.
     - powerdown bench

The figures that close T1 to T5 and S1, from CI's run on a fresh clone of
commit c2564b9 (2026-12-22), with the comparator's extraction (capacitance)
in every bench that holds it and the other blocks as schematic: T1, sink
margin 76 to 226 mV and cascode margin 186 to 250 mV (at least 50 mV); T2,
FAST's quiet level -0.010 to +0.069 mV over the five events at every corner
(+-0.1 mV); T3, comparator share 0.55 to 0.73 ns (at most 2 ns), with the
parts of walk at every corner in the design notes; T4, trim range -4.64 to
+4.77 mV at its narrowest (slow_cold) against a 300-sample sigma of 0.85 to
0.91 mV, doc/offset_table.md; T5, 0.008 mV at slow_hot (at most 0.1 mV); S1,
core walk 0.56 to 0.73 ns on the extracted core, DRC clean and LVS matched,
and channel walk 0.78 to 3.26 ns.

Two proposals were not taken. An untrimmed leading-edge arming comparator was
proposed for R4, but ARM is a pin and the amplitude window joins in the
eight-channel block, so ARM's timing and the edge-triggered start were used
instead. An 8-bit trim was proposed for R1, but the DAC is 6-bit, so the LSB
was made smaller and the first stage's matching tighter.
