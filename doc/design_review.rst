Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the specification, the kit's device and Liberty data, and the locked rows. A second review of the plan added the cases S1 to S4. The first cut on transistors was then reviewed with its clean-clone CI run and one conversion at tt, and the revised plan for the layout, the crossings, the model and the flow added D1 to D9. The signed-off design was then reviewed as at a tape-out review, with a clean-clone CI run, the logic bench, ratio runs on the extracted cells and idle runs with CLK held low, which added E1 to E15. The plan for timer mode was reviewed by hand calculation with short ngspice and Liberty look-ups, which added F1 to F9. A ratio run with pins lighter than the 5 pF that every bench then used added J1. Each case below was shown by a worked example. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The supply filter's lag moves the trip level with the input slope. With a 5 kOhm filter and a 1 us time constant, VL is 2.4 mV higher in the 64 C discharge than in the reference discharge at ff_hot, -0.35 % of ratio.
     - serious
     - Filter time constant at most 50 ns. The trip levels at the two slopes must agree within 0.2 mV.
     - ``schmitt`` bench (trip_diff_mv) at each corner, ``ratio`` row at thermistor 64 C.
   * - R2
     - A 2 uA crowbar limit leaves about 0.4 uA to switch the trigger output at ss_cold, so the crossing takes 10 to 25 ns against a 5 ns budget.
     - serious
     - At least 1.5 uA available at the ss_cold crossing into one minimum kit input, crowbar peak up to 10 uA at ff_hot.
     - ``schmitt`` bench (delay_ns, crowbar_peak_ua) at ss_cold, ``ratio`` row at ss_cold, 1.4 V, thermistor 64 C.
   * - R3
     - The idle NTC pin charges only through the thermistor. At -6 C it is 22 % short after a 128-cycle precharge and pulls charge off SENSE early in the reference discharge, +0.63 % of ratio.
     - serious
     - 512 precharge cycles before the reference discharge, at most 5 pF outside the IP on each pin, 5 pF on each pin in every bench.
     - ``ratio`` row at thermistor -6 C at every corner and supply, started from the EN-low state.
   * - R4
     - A pull-down wide enough for 20 Ohm at ss_cold leaks 3.8 to 8.8 nA at ff_hot, against a 1 nA budget. A longer channel does not help.
     - serious
     - Leakage limit stated where it acts (VDS 0.5 to 0.9 V), the width chosen at the optimum of the two ratio terms, the precharge PMOS with L above minimum.
     - ``pulldown`` and ``precharge`` benches at each corner, ``ratio`` row at thermistor -6 C at ff_hot.
   * - R5
     - A reference count stored while EN stays high no longer cancels the threshold when the supply moves (4.7 LSB for 1.95 V against 1.4 V).
     - serious
     - One reading per rising edge of EN, each with its own reference discharge.
     - ``conv`` bench, ``test_readings`` (two readings with EN toggled).
   * - R6
     - At power-up with EN high nothing resets the flops, and Verilator's zeros hide it.
     - serious
     - EN low clears every flop asynchronously, EN stays low until VDDA has settled.
     - ``test_reset`` in Icarus with every flop at X, ``conv`` bench from a cold ramp.
   * - R7
     - A model that takes C from the MIM array alone is 0.69 to 0.88 % faster than the transistors.
     - serious
     - The model's C is the whole loaded SENSE capacitance, measured on the front end with its pin loads.
     - ``model`` bench at every corner, which prints c_pf beside c_mim_pf. On the extracted cells the loaded C is 7 to 9 % above the 165 MIM units alone (324.2 against 300.0 pF at tt), more than the plan's estimate. Of the 13.8 pF that extraction adds between the plates, about 13.0 pF is Magic's metal 4 over metal 3 rule applied through each unit's top plate (79 fF a unit), not wiring, and the SENSE and idle NTC pins add 5 pF each. The plate term is kept as a stated conservative bias of about 4 % on C (E5). The agreement row holds within 0.01 % at every corner.
   * - R8
     - The idle figure left out the logic, which d_cosim runs with no supply current.
     - minor
     - The idle deck holds the synthesised logic as kit-cell transistors with CLK running and prints both parts.
     - ``idle`` bench at 64 C at every corner.
   * - R9
     - A shorted thermistor read as 93.5 C with VALID high, the counter saturated above the table's end, CODE read 0 while EN was low.
     - minor
     - CODE 0x80 for fewer than 8 or saturated thermistor counts and for reference counts outside 256 to 4095, and whenever VALID is low.
     - ``test_errors`` (thermistor counts 0, 7, 8, 65534, 65535, reference counts 255, 256, 4095, 4096), and the ``logic`` bench around the model, which reaches the same counts through resistances.
   * - R10
     - Ratio shares were taken at the typical corner, and the precharge switch's leakage was missing.
     - minor
     - Signed shares at the worst corner for each source, for both ends of the thermistor range.
     - ``ratio`` row at all 27 combinations of corner, supply and thermistor temperature.
   * - S1
     - EN may rise while VDDA is still ramping. At 10 mV/us the reference discharge sees a rising threshold, the ratio reads 17 % high and the code 6 LSB low with VALID high.
     - serious
     - EN must stay low until VDDA has settled (see the Ports table), and the supply must stay within 2 mV during a reading.
     - ``conv`` bench, which ramps the supply at 10 mV/us and raises EN 10 us after it has settled. The case held on the schematic at tt with the first trigger sizing: with EN raised 10 us after VDDA passed 1.4 V (``--at enable_early=1``) the code read -24 instead of -20, with VALID high.
   * - S2
     - A transfer error judged after an offset fitted at each corner hides a constant table shift that the product cannot remove.
     - serious
     - The transfer error is computed from the raw CODE, with the wake-up reference discharge as the only calibration. An offset-fitted figure is printed for information only.
     - ``model`` bench at every corner: transfer_error_c from the raw CODE over 1,401 thermistor temperatures, transfer_error_offset_fitted_c beside it for information.
   * - S3
     - The jitter estimate linearises the trigger about a fresh DC solution, which may be the tripped state.
     - serious
     - The untripped state is set with .nodeset, the input approaches VL from above, and the bench fails unless the solved state has OUT low.
     - ``jitter`` bench at each corner.
   * - S4
     - Nothing reports the logic's energy per conversion from the routed design.
     - minor
     - The flow bench also reports the logic's energy per conversion from the routed netlist with its parasitics and the activity of one 20 C conversion.
     - ``flow`` bench: logic_energy_nj from a gate-level Icarus run of the routed netlist around the model, read by OpenSTA with the routed parasitics at the typical Liberty corner.
   * - D1
     - CODE and VALID changed on one clock edge, and the conversion bench read CODE at the instant VALID crossed half the supply. A host that samples CODE on the rising edge of VALID can take the old 0x80.
     - serious
     - CODE takes the reading's value one cycle before VALID rises and holds it until EN falls. The conversion bench reads CODE one cycle after VALID rises.
     - ``test_readings`` (readings_code_before_valid, which failed on the earlier RTL), ``test_cosim`` (cosim_code_before_valid), ``conv`` at every corner.
   * - D2
     - With EN low, CLK toggled the clock pins of all 117 flops, 29 to 70 uA at 64 C against the 20 nA stretch limit.
     - minor (stretch row)
     - A kit clock gate (sky130_fd_sc_hd__dlclkp_4) at the CLK input, enabled by EN. The idle run lasts until its figure has settled.
     - ``test_reset`` (reset_clock_gate_clean, EN raised and dropped at 32 phases of CLK; a plain AND gate gave 25 short pulses), ``idle`` at 64 C at every corner.
   * - D3
     - Energy at tt is 3.52 nJ against 4 nJ. The trigger draws about 1.7 nJ a conversion through its feedback path.
     - minor (margin)
     - No change. The trigger's energy against its delay is the first margin to win once the whole specification is built.
     - ``conv`` energy at tt, ``schmitt`` crowbar figures.
   * - D4
     - With the clock gated, the Verilator logic never reached its EN-low state, because it starts every flop at 0 and sees no falling EN. SENSE would be precharged during the ramp and the energy would read about 2.5 nJ and look right.
     - serious
     - The cosim wrapper starts the core's EN high, so that the first evaluation clears every flop. The conversion bench gives no figure unless SENSE is below 10 mV and CODE is 0x80 just before EN rises.
     - ``test_cosim`` (cosim_enable_low_switches and cosim_enable_low_code, which failed with the gate and the earlier wrapper), ``test_measures`` (conv_sense_high_gives_no_figure, conv_code_before_gives_no_figure), ``conv`` at every corner.
   * - D5
     - The conversion bench's description still raised EN 10 us after VDDA reached 1.4 V, the case that read -24 instead of -20.
     - minor
     - EN rises 10 us after VDDA has settled, as the Ports table says.
     - ``conv`` as built.
   * - D6
     - A crossing case kept as a row had no home that fails CI without rerunning every row.
     - minor
     - Supply and temperature cases become rows with ``at`` in signoff/lobtdc.toml, process and passives cases extra corners of signoff/lobtdc_core.toml.
     - ``make crossings`` record (doc/crossings.md). Its one row miss (ratio 0.314 % with ss transistors, low passives, 1.4 V, -6 C) was mended and kept as the corner ss_rc_low_cold of signoff/lobtdc_core.toml.
   * - D7
     - The Ports table both required CODE to be 0x80 whenever VALID is low and CODE to be loaded before VALID.
     - minor
     - CODE is 0x80 while EN is low and until it is loaded one cycle before VALID rises.
     - Logic testbench (invalid_codes counts a CODE that leads VALID by more than one cycle) in ``test_readings``, ``test_count`` and ``test_errors``, and the ``logic`` bench around the model, which checks CODE against VALID every cycle.
   * - D8
     - Logic energy from an RTL VCD would miss every net that synthesis renames and the clock tree adds.
     - minor
     - The VCD comes from a gate-level run of the routed netlist. The flow prints the annotated share of nets and fails below 95 %.
     - ``flow`` bench, which prints annotated_pct (99.98 % of pins, the rest antenna diodes) and fails below 95 %.
   * - D9
     - A model whose C is fitted to the transistors' reference discharge agrees with it by construction.
     - serious
     - No model parameter comes from the figure it is compared on. C comes from a charge or AC measurement on SENSE, Ron from the pull-down deck, VL and t_d from the trigger deck.
     - ``model`` bench at every corner, and the planted fault precharge_leakage_slip (a precharge switch drawn at minimum length in regular Vt), whose leakage the model has no term for, which fails model_agreement at ff_hot (0.61 %).
   * - E1
     - After VALID every flop was still clocked, 11.4 pJ a cycle at 32 MHz, about 0.37 mW for as long as the host leaves EN high.
     - serious
     - The logic stops its own clock once CODE is loaded.
     - ``test_reset`` (reset_clocks_stop_after_valid: the Icarus testbench counts clock edges at every flop after VALID rises and fails on any; reset_every_flop_clock_watched), ``logic`` bench, ``idle`` at 64 C at every corner.
   * - E2
     - The logic took 34.6 nJ of a 38.3 nJ reading. The divider, reference count, search and CODE registers (71 flops) cost 17.9 nJ for about 34 cycles of work, and the table's index walked with the precharge timer.
     - serious
     - A kit clock gate for each register group, enabled in its own steps, the table's index held at 0 outside the search.
     - ``flow`` bench: logic_energy_nj and its register groups from the gate-level run of the routed netlist, read by OpenSTA's instance power report (``test_flow``: group_power cases with their fixtures).
   * - E3
     - The agreement row compares the raw reference time, which t_d and Ron barely move. A t_d ten times too long moves it by 0.22 % and passes, while the model's ratio error at thermistor 64 C goes from 0.12 % to 1.05 %.
     - serious
     - The project's own row in signoff/lobtdc.toml holds the model's signed ratio error at thermistor 64 C against the transistors' within 0.05 percentage points at every corner.
     - ``model`` bench at every corner: the row model_ratio_agreement (signoff/lobtdc.toml) on the extracted front end, and the planted fault precharge_length_slip (the precharge switch lengthened to 3 um), which fails it.
   * - E4
     - The front end was never drawn as one cell, so its wiring between the cells was estimated, and nothing checked antennas. SENSE joins about 150,000 um2 of metal 4 in the array to 8.5 um2 of trigger gate.
     - serious
     - lobtdc_frontend is drawn by layout/core.tcl and simulated extracted in every bench, with an antenna check in CI and the assembly's LEF abstract.
     - signoff/lobtdc_core.toml: DRC, LVS, LEF and the ratio row at 36 points on the extracted assembly; every bench of signoff/lobtdc.toml on the extracted assembly; ``make antenna`` in ``make test`` (``test_antenna``: a clean log, a violation, a garbled count and a missing log).
   * - E5
     - About 13.0 of the 13.8 pF that extraction puts between the MIM plates is Magic's metal 4 over metal 3 rule applied through each unit's top plate (79 fF a unit, 165 units), and the records called it wiring.
     - minor
     - Records corrected. It is kept as a stated conservative bias of about 4 % on C, which cancels in the ratio.
     - Design notes (Layout), R7 above.
   * - E6
     - The strap resistance of the discharge path was not in the netlist. The pull-down's VSS strap (metal 2, one pin, about 4 Ohm) and the SENSE strap (about 5 Ohm) are common to both discharges and add R_s/R_ntc, 0.02 to 0.04 % at thermistor 64 C, to a worst 0.269 %.
     - serious (margin)
     - VSS strap doubled in metal 3 and pinned at both ends, SENSE widened, each branch's resistance and ratio share written by hand calculation.
     - Design notes (Layout: series resistance of the discharge path, each branch by hand calculation with its ratio share); ``ratio`` rows at every corner on the extracted assembly.
   * - E7
     - The trigger's filter capacitors had 20 um channels, whose RC of about 1 ns at ss_cold the transistor model leaves out.
     - minor
     - Fingers of 5 um channel length or less, same area.
     - ``test_sizes`` (filter_fingers_read), ``schmitt`` bench at every corner, ``ratio`` rows, DRC and LVS of the assembly.
   * - E8
     - The precharge cell had no substrate ring, so a collapsing VDDA with SENSE charged forward-biases its drain into the substrate next to the trigger.
     - minor
     - A VSS substrate ring around its n-well.
     - DRC and LVS of the assembly in signoff/lobtdc_core.toml.
   * - E9
     - Hard-coded coordinates in layout/core.tcl. A pull-down length of 0.3 um shorted PD_NTC to PD_REF.
     - minor
     - Pitches and offsets derived from the device parameters and one shared table.
     - ``test_pulldown_length``: a copy drawn at L = 0.3 um in the size table and the schematic alike passes DRC and LVS; ``test_sizes`` holds the schematics to the table.
   * - E10
     - The PD_REF driver's delay that the model adds to t_d was measured in the reference deck that the model is compared with.
     - minor
     - Measured in the pull-down deck.
     - ``pulldown`` bench at every corner (the PD_REF driver's delay), which the ``model`` bench reads.
   * - E11
     - The flow accepted unconstrained endpoints, fixed its core count at 4 and printed its figures before its annotation check could fail.
     - minor
     - The flow fails on unconstrained endpoints, takes the core count from the machine and prints its figures only after every check.
     - ``test_flow`` (setup_check cases with their fixtures), ``flow`` bench, which prints its figures only after every check.
   * - E12
     - Each 5 fF on TRIG adds about 3 ns at ss_cold (0.045 % of ratio at 64 C), and nothing bounded the routed TRIG load.
     - minor
     - A fixed input buffer at the macro's edge facing the trigger. The flow prints the routed TRIG capacitance beside the benches' load.
     - ``flow`` bench (trig_net_ff beside trig_bench_load_ff; it fails if the benches' load is the smaller), ``test_flow`` (trig_net and bench_load cases).
   * - E13
     - Readings beyond the table clamp to -127 or +127 with VALID high, so a partly shorted thermistor (805 Ohm) reads as a valid 93.5 C.
     - minor
     - The datasheet states that -127 and +127 mean a reading at or beyond the table's end.
     - Datasheet (Reading a temperature), ``logic`` bench cases at the table's ends.
   * - E14
     - CI took 48 to 56 minutes against its 30. The ratio deck ran the reference discharge twice at a 1 ns step, over 5 minutes a run at thermistor -6 C, and a fault reran a 10-sample row.
     - minor
     - One transient a ratio run, its step chosen by comparison with the 1 ns deck, and faults aimed at the shortest bench that catches them.
     - ``ratio`` deck as one transient (design notes, Front end: the comparison with the two-run deck at three corners); .ci/run prints its time.
   * - E15
     - The idle deck simulates the synthesised netlist (1,105 cells), not the routed one with its clock tree and hold buffers, so its leakage reads low.
     - minor
     - The sleep and idle decks take the routed netlists once both macros go through the flow.
     - Later work: timer mode's sleep deck and the idle deck on the routed netlists. Not covered yet.
   * - F1
     - TIMER low cleared the whole always-on macro, which host mode needs, so with TIMER tied low EN would not power the conversion logic and conv would read no code.
     - serious
     - Two clears: TIMER low clears the timer's own registers, EN low while TIMER is low and TIMER rising clear the host path and the shared registers. The cosim wrapper applies both at its first evaluation.
     - ``test_timer``: both macros from X in Icarus, TIMER falling in a timer reading and rising in a host reading (fall and rise cases), host readings with the counts of the logic alone; the ``logic`` bench around the model, with both macros, host readings at TIMER low, timer readings at -6, 20 and 64 C on a 25 MHz ring clock, EN toggled in timer mode and TIMER falling in a reading. Later work: conv with both macros and the switch in the circuit. Not covered yet.
   * - F2
     - Nothing timed the logic where it is slowest. At the kit's ss_n40C_1v35 Liberty the routed logic missed 32 MHz by 14.8 ns on its CODE path, and a plain ring oscillator spans 5.7:1 over the corners.
     - serious
     - The flow times the logic at ss_n40C_1v35 and ff_n40C_1v95 at 64 MHz with the divider and search as two-cycle paths, and a locked row holds the ring oscillator between 25 and 64 MHz.
     - ``flow`` bench: setup and hold slack at ss_n40C_1v35 and ff_n40C_1v95 at 64 MHz with a 5 % derate (``test_flow``: multicycle_counts and its error cases); ``ring`` bench, ring_frequency row at every corner.
   * - F3
     - The switch's budgets conflicted: 20 mV of drop needs about 42 um of hvt PMOS, whose in-rush at ff is 9.3 mA against 5 mA, and a plain pfet_01v8 at minimum length leaks 14 nA/um at ff, 64 C.
     - minor
     - A staged header, hvt or L of at least 0.5 um.
     - ``switch`` deck at every corner with `signoff sim` (schematic): 12.2 mV of drop at ss_cold, 0.08 nA off at ff_hot, 1.5 mA peak in-rush, VDDS up in 0.95 us. It has no row, so CI does not run it. Later work: sleep rows. Not covered yet.
   * - F4
     - The passives alone move the wake-up period by +32 % and -26 %, which used up a 30 % budget.
     - minor
     - The nominal period is centred about 3 % short, the active parts get 8 %, and the locked row is 40 %.
     - ``wake`` bench at every corner, supply and temperature end (wake_interval row; its stretch row is missed at ss_cold and ff_hot, as planned), and the planted fault wake_mirror_width_slip, which fails it.
   * - F5
     - At 20 MHz and ff_hot the counts give 0.53 C of transfer error, past the 0.5 C stretch.
     - minor
     - The ring oscillator runs at 25 MHz or more, and the model bench takes the worse transfer error of 32 MHz and the ring's measured frequency.
     - ``ring`` bench at every corner, supply and temperature end (ring_frequency row). Later work: the model bench's transfer error at the ring's frequency. Not covered yet.
   * - F6
     - The always-on macro needs about 52 flops, not 40, so the sleep figure from the Liberty's leakage would be about 225 nA.
     - minor
     - Leakage budgeted from the transistors (about 50 nA at ff, 64 C), and the host delay counter shares the prescaler's low bits.
     - The always-on macro synthesises to 218 kit cells with 42 flops and one latch (``make synth``, build/logic/lobtdc_timer.spice). Later work: sleep rows on its transistors. Not covered yet.
   * - F7
     - The plan said the switch brings the enable-low current near 20 nA at the fast corner, but the always-on macro alone leaks about 50 nA there.
     - minor
     - The host-mode stretch row is expected to be met at tt and missed at ff.
     - ``idle`` bench at 64 C at every corner, with both macros as kit cells, the conversion logic behind the switch, and both oscillators.
   * - F8
     - A sleep deck that passes through a reading with the logic as kit-cell transistors takes 80 to 150 minutes.
     - minor
     - The first reading comes one interval after TIMER rises, and the sleep deck measures in that first interval.
     - ``test_timer`` (interval_first_start: the first reading starts 130 wake-up periods after TIMER rises, one interval and the two edges that start it). Later work: sleep rows and the timer bench's printed interval. Not covered yet.
   * - F9
     - At 256 Hz no settled period can end within 5 ms at ss_cold, and the start-up row covered supply ramps only.
     - minor
     - 1024 Hz, and the start-up row also runs ENABLE rising on a settled supply.
     - ``wake`` bench, wake_startup row at its three cases. It is missed after the 10 ms ramp and listed in signoff/pending.
   * - J1
     - With 1 pF pins and counts from the clock edge, ratio read 0.368 % at ss_rc_low_cold, 1.4 V, 64 C.
     - serious
     - buf_16 drivers, buf_1 on TRIG, TRIG wiring 7.25 to 3.33 fF, xp1 1.15 um.
     - ratio_light_pins row, corner ss_nominal_cold.
