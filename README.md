# lobtdc

lobtdc is a thermistor-to-digital converter IP for SKY130. An external 100 kOhm NTC thermistor and a 100 kOhm reference resistor discharge an on-chip 300 pF MIM capacitor in turn, a Schmitt trigger times each discharge against a 32 MHz clock, and the logic turns the ratio of the two counts into an 8-bit two's-complement code of 0.5 C per LSB (CODE = 2T - 60, so -6 to 64 C reads -72 to +68). Every rising edge of EN takes one reading, starting with its own reference discharge, so the capacitor, the trigger threshold and the clock frequency cancel in the ratio.

The logic is two macros. The always-on timer, lobtdc_timer, takes EN and CLK, holds CODE and VALID, and drives the front end's switches through isolation cells. The conversion logic, lobtdc_logic, sits on a supply VDDS that the staged header lobtdc_switch turns on only for a reading, so only the header's own leakage is left of it while EN is low. A timer mode, in which a wake-up oscillator and a ring oscillator on the chip take a reading every interval without the host, is being built: its blocks exist and are checked one by one, and the whole-circuit timer reading is not yet signed off.

```
 VDDA                                      VDD (always on)
  │                                          │
  ├─ lobtdc_precharge ◄─ PRE_B ◄───────┐     ├─ lobtdc_wakeosc ── WCLK ──┐
  │        │                           │     │                           │
  │  SENSE ┼── lobtdc_cap (300 pF)     │   ┌─┴───────────────────────────┴─┐
  │        │                           ├───┤ lobtdc_timer                  ├─► CODE[7:0], VALID
  └─ lobtdc_schmitt ── TRIG ──┐        │   │ prescaler, power sequencer,   │◄─ EN, CLK
        R_ntc  R_ref          │        │   │ isolation, CODE and VALID     │◄─ TIMER, INTERVAL[3:0]
          │      │ (external) │        │   └──┬──────────┬────────────▲────┘
   NTC o  o REF               │        │   SLEEP     EN_C, CLK_C    │ CODE_C, VALID_C, switches
  lobtdc_pulldown ◄─ PD_NTC, PD_REF ◄──┘      │          │          │
          │                   │         lobtdc_switch    ▼          │
         VSS                  │           VDDS ──┬── lobtdc_logic ───┘
                              └──────────────────┼─► (sync, sequencer, counter, divider, table)
                                                 └── lobtdc_ringosc ── RCLK ──► lobtdc_timer
```

## Results

Figures come from `bash .ci/run` in a clean clone of commit 816ed94 on 2026-12-26, which ran `signoff run signoff/lobtdc.toml` and `signoff run signoff/lobtdc_core.toml` at the corners tt (1.8 V, 25 C), ss_cold (1.4 V, -6 C, resistors and capacitors high) and ff_hot (1.95 V, 64 C, low), and the drawn-core corners ss_rc_low_cold (ss, 1.4 V, -6 C, passives low) and ss_nominal_cold (ss, 1.4 V, -6 C, nominal passives). The front end is drawn as one cell, lobtdc_frontend, and every bench simulates it as extracted from that layout (capacitance only). The kit cells of the benches and the synthesised macros of the idle deck are the kit's SPICE netlists, and the logic of the conversion deck is the RTL of both macros in Verilator. The timer-mode blocks (lobtdc_switch, lobtdc_wakeosc, lobtdc_ringosc) are simulated from their schematics, since they are not drawn yet.

| Row | Limit | Result | Worst case | Source |
|---|---|---|---|---|
| Code error, thermistor at 20 C, typical | at most 1 LSB | 0 LSB (code -20) | tt | conv, extracted front end |
| Code error, thermistor at 20 C, every corner | at most 2 LSB | 0 LSB | all three corners | conv, extracted front end |
| Enable to first valid code | at most 150 us | 95.7 us | tt (95.5 us at ss_cold, 90.7 us at ff_hot), 4 us of it the timer's host delay | conv, extracted front end |
| Front-end energy per reading, thermistor at 20 C, from EN's rise to VALID, 1.8 V | at most 4 nJ | 3.82 nJ | tt | conv, extracted front end |
| Ratio of discharge times, 27 points of corner, supply and thermistor, 5 pF on each pin | at most 0.3 % | 0.185 % | ss_cold, 1.4 V, thermistor 64 C | ratio, extracted front end (lobtdc.toml) |
| Ratio of discharge times, drawn core, 45 points, 5 pF on each pin | at most 0.3 % | 0.219 % | ss_rc_low_cold, 1.4 V, thermistor 64 C | ratio, extracted front end (lobtdc_core.toml) |
| Ratio of discharge times, drawn core, thermistor 64 C, 15 points, 1 pF on each pin | at most 0.3 % | 0.275 % | ss_rc_low_cold, 1.4 V | ratio, extracted front end (lobtdc_core.toml, ratio_light_pins) |
| Ratio over mismatch, 10 samples, thermistor at 64 C | at most 0.3 % | 0.085 % | tt | ratio, extracted front end |
| Rms jitter of the crossing (estimate from .noise) | at most 0.1 % | 0.056 % | ss_cold (0.036 % at tt, 0.033 % at ff_hot) | jitter, extracted front end |
| Model against transistors, raw reference discharge time | at most 0.5 % | 0.013 % | ff_hot (0.011 % at tt, 0.008 % at ss_cold) | model, extracted front end |
| Model against transistors, signed ratio error at thermistor 64 C (the project's own row) | at most 0.05 points | 0.030 points | ss_cold (0.019 at tt, 0.014 at ff_hot) | model, extracted front end |
| Transfer error -6 to 64 C from the raw CODE, quantisation included | at most 1 C (stretch 0.5 C) | 0.30 C | every corner (0.275 C with a fitted offset, for information) | model with the RTL in Icarus |
| Current with EN low at 64 C (stretch) | at most 20 nA | 23.3 nA at ff_hot, not met | ff_hot (3.5 nA at ss_cold; at tt the run was stopped out of memory and has no figure) | idle, extracted front end, both macros as kit cells, the switch and both oscillators (schematic) |
| Logic bench around the model: failures | 0 | 0 of 36 cases | 31 host cases at TIMER low and 5 timer cases | logic, RTL of both macros and model in Icarus |
| Unknown outputs after reset in Icarus | 0 | 0 | | logic, RTL |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | flow, ORFS sky130hd |
| Routed logic: worst setup slack at ss_n40C_1v35 and ff_n40C_1v95, 5 % derate, 64 MHz | at least 0 ns | 0.78 ns | slow corner, from the search's probe register into CODE[7], a two-cycle path | flow, ORFS sky130hd |
| Routed logic: worst hold slack at both corners, 5 % derate, 64 MHz | at least 0 ns | 0.097 ns | fast corner, CODE[4] to its output (1.11 ns at the slow corner) | flow, ORFS sky130hd |
| DRC errors of lobtdc_frontend, KLayout and Magic decks | 0 | 0 | | lobtdc_core.toml, layout |
| LVS of lobtdc_frontend, and its LEF abstract | match | match, LEF true | | lobtdc_core.toml, layout |
| Antenna violations of lobtdc_frontend (Magic's antennacheck) | 0 | 0 | | make antenna in make test, layout |
| Wake-up interval against 125 ms, 1.4 and 1.95 V, -6 and 64 C | within 40 % (stretch 10 %) | -24.9 to +22.2 % | ff_hot, 1.95 V, -6 C (-4.5 to -0.3 % at tt, within the stretch) | wake, schematic |
| Wake-up interval over mismatch, 10 samples at each corner | within 40 % | -30.5 to +48.9 %, not met | ss_cold, sample 3 | wake, schematic |
| Wake-up start-up to the first settled period | at most 5 ms | 8.32 ms after the 10 ms ramp, not met, marked out of reach in the locked row | ss_cold (1.85 ms at most from a settled supply and after the 10 us ramp) | wake, schematic |
| Ring oscillator frequency, 1.4 and 1.95 V, -6 and 64 C | 25 to 64 MHz | 31.2 to 49.9 MHz | ss_cold, 1.4 V and ff_hot, 1.95 V, -6 C | ring, schematic |
| Timer-mode code, sleep current | | not built yet | | listed in signoff/pending |

The energy of one reading with the thermistor at 20 C and 1.8 V, from EN's rise to VALID, splits into 3.82 nJ drawn by the front end from VDDA (``conv`` at tt, extracted front end) and 5.81 nJ drawn by the conversion logic from VDD (``flow`` bench: a gate-level Icarus run of the routed netlist around the model, read by OpenSTA with the routed parasitics and the typical Liberty, 99.92 % of the pins annotated). After VALID the front end keeps drawing current until SENSE has fallen below the trigger's input threshold, unless VDDA is removed at VALID, and a colder thermistor's longer discharge costs more (the datasheet's energy section). Each register group of the logic has its own kit clock gate, enabled only in its own steps, and every clock stops once VALID has risen. Of the logic's share, the clock gates and the clock tree take 3.67 nJ, the counter 1.41 nJ, the synchronisers 0.49 nJ, the sequencer 0.10 nJ, the search and the table 0.08 nJ, the divider 0.06 nJ and the CODE registers 0.002 nJ (the same run, split by OpenSTA's instance power report).

The routed logic is timed at the kit's ss_n40C_1v35 and ff_n40C_1v95 Liberty corners, which cover the IP's 1.4 V and -6 C, with a 64 MHz clock on CLK (0.2 ns setup and 0.05 ns hold uncertainty), a derate of 0.95 early and 1.05 late on cells and nets, every input driven by a sky130_fd_sc_hd__buf_4 and every output loaded with 10 fF. Outputs have 4.0 ns of external delay for setup and -0.5 ns for hold, counted from the mean clock arrival at the registers. EN and TRIG are asynchronous and enter two-flop synchronisers, so they have a 5 ns bound on their wire and buffer delay and no hold check. The counting path (synchronisers, counter and stop) is timed at the full rate. The divider and the search take two cycles a step, so their paths are two-cycle paths in the SDC, and the RTL holds their inputs for both cycles. The flow fails on any unconstrained endpoint. TRIG enters through one fixed sky130_fd_sc_hd__buf_1 at the macro's west edge. The flow prints the routed TRIG net's capacitance (2.42 fF) beside the load that the benches put on TRIG (3.10 fF, a sky130_fd_sc_hd__buf_1 input and a 1 fF route from the front end's pin) and fails if the benches' load is the smaller.

The ratio is worst where the discharges are shortest and the trigger is slowest (ss, 1.4 V, thermistor at 64 C), because the delay from the sequencer's clock edge to the synchronised TRIG adds to both discharge times and does not cancel, and worst of all with light pins. At the drawn-core corner ss_rc_low_cold, 1.4 V, thermistor 64 C the ratio reads 0.275 % with 1 pF on each pin and 0.219 % with 5 pF. The extraction is capacitance only; the metal resistance of the discharge path, about 1.7 Ohm a discharge by hand calculation, adds about 0.007 % there (design notes, Series resistance of the discharge path), about 0.282 % in all. While EN is low, CLK stops at the timer's input gate and the staged header switches the conversion logic's supply off, so the current with EN low is the front end's leakage, the always-on timer's and the header's: 6.6 nA in the front end and 16.7 nA from VDD at ff_hot. The stretch row is missed at ff_hot, where the current from VDD (the always-on timer with its buf_16 switch drivers, the header and both oscillators held off, not split by the bench) is the larger part, as the timer-mode plan expected of the always-on macro's leakage.

signoff's own table labels the deck rows of lobtdc.toml "met on the schematic", although each run folder's cells.spice holds the extracted netlist of the drawn front end. That label is listed in signoff/pending as a tool row.

signoff/lobtdc_core.toml ended with SIGNOFF PASS. signoff/lobtdc.toml ended with SIGNOFF OPEN, because the timer-mode rows that are not built yet (timer code, sleep current), wake_interval_mismatch (missed at ss_cold) and wake_startup (missed after the 10 ms supply ramp, and marked out of reach in the locked row with its three attempt records) are listed in signoff/pending; every host-mode row was met, and the stretch rows idle_current (ff_hot) and wake_interval_stretch (ss_cold, ff_hot) are missed and gate nothing. Only SIGNOFF PASS is signed off. The six planted faults were caught: a precharge switch lengthened to 3 um fails the model's ratio row (78.1 points at ss_cold), a precharge switch drawn in regular Vt at minimum length fails the model's agreement at ff_hot (0.58 %, leakage that the model has no term for), a divider that drops the centring fails the logic bench (one case), an isolation cell of the wrong polarity on PD_REF in the timer fails the logic bench (495 checks), a wake-up reference mirror drawn as 2 um devices fails the wake interval (-65.9 % at ff_hot), and a pull-down strap loop that stops one pair short fails LVS. The tests passed (581 cases). The whole CI run took 73 minutes 9 seconds on 8 cores of a 2 GHz Xeon and 378 CPU minutes, far over the 30 minutes and 180 CPU minutes aimed at, which is listed in signoff/pending: the 97 ratio points of both configurations take about 150 CPU minutes, since the ratio deck drives the switches through the sequencer's flops, the three whole-circuit runs 48, the idle runs 38 (each holds 7.8 to 8.7 GB, and the one at tt was stopped out of memory), the flow 20, and the planted faults run for 30 minutes after the spec group.

`make crossings` runs the block benches and the ratio bench outside CI at 15 crossings of process, supply, temperature and passives, and writes doc/crossings.md. Its record was made on the four cells extracted one by one, before the front end was drawn as one cell, and has not been rerun since.

The datasheet (doc/datasheet.md) gives the ports, the operation, the electrical characteristics over the corners, the transfer curve, the layout and its views, and the integration rules.

## Quick start

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, and the tools listed at the end), run one conversion at the typical corner, which prints the code for a thermistor at 20 C:

```
make demo
```

It builds the Verilator logic and draws the front end, then runs the ``conv`` bench at tt on the extracted front end. With the logic built and the front end drawn, the bench took 18 minutes on one core of a 2 GHz Xeon, nearly all of it the one transient.

Run the tests:

```
make test
```

`bash .ci/run` does what CI does: it installs the packages, builds everything from source, runs the tests, runs `signoff run` on every configuration in signoff/ and draws the datasheet plots from that run (`make plots`). `make flow` takes the logic through the OpenROAD flow alone.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, lobtdc_frontend.spice that wires the front end, and lobtdc.spice, the whole circuit with both oscillators, the switch and the logic through d_cosim; lobtdc_cap.spice is written by tools/cap_array.tcl |
| layout/ | core.tcl, which draws the four front-end cells and their assembly lobtdc_frontend with its LEF in Magic from the kit's device generators (`make layout`), sizes.tcl, the size table that the schematics are held to, and antenna.tcl, Magic's antenna check (`make antenna`) |
| rtl/ | both logic macros in SystemVerilog (the conversion logic lobtdc_logic and the always-on timer lobtdc_timer) and the cosim wrapper; lobtdc_table.sv is written by tools/table.tcl |
| bench/ | ngspice testbenches, the model bench and the logic bench that `signoff` runs; timer.sp, the whole-circuit reading in timer mode, is not in the sign-off configuration yet |
| model/ | the real-number model of the front end in SystemVerilog |
| flow/ | the logic's configuration and constraints for the OpenROAD flow, and the script that runs it and reports slack, violations and energy |
| tests/ | Tcl tests run by `make test`; inputs written here are in tests/cases/ |
| signoff/ | the sign-off configurations (lobtdc.toml for every row, lobtdc_core.toml for the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the extra corners that `make crossings` runs outside CI |
| tools/ | generators of the MIM array netlist, the threshold table, the layout pictures and the datasheet plots, and the crossings script |
| doc/ | the datasheet and its plots, the design review, the design notes, the crossings record, and in attempts/ the records of the three attempts at the wake-up start-up row |

## Tools

The project needs `signoff`, the sign-off command of the machine, which runs the benches at the corners and holds each figure to the specification. It also needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout (which signoff runs for DRC, and whose Python module draws the layout pictures), Tcl 8.6, the SKY130 kit (sky130_fd_pr and sky130_fd_sc_hd), the OpenROAD flow scripts with OpenROAD and OpenSTA, and gnuplot for the plots. The logic runs in the whole-circuit deck through d_cosim, built with ngspice's vlnggen script, and in Icarus around the model in the logic, model and flow benches.
