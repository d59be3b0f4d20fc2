# lobtdc

lobtdc is a thermistor-to-digital converter IP for SKY130. An external 100 kOhm NTC thermistor and a 100 kOhm reference resistor discharge an on-chip 300 pF MIM capacitor in turn, a Schmitt trigger times each discharge against a 32 MHz clock, and the logic turns the ratio of the two counts into an 8-bit two's-complement code of 0.5 C per LSB (CODE = 2T - 60, so -6 to 64 C reads -72 to +68). Every rising edge of EN takes one reading, starting with its own reference discharge, so the capacitor, the trigger threshold and the clock frequency cancel in the ratio.

```
 VDDA ──┬───────────────┐                          VDD
        │          lobtdc_precharge ◄─ PRE_B ◄─┐    │
        │               │                      │  ┌─┴──────────────────────┐
        │      SENSE ───┼──── lobtdc_cap ── VSS │  │ lobtdc_logic           │
        │        o      │     (300 pF MIM)      ├──┤ sync, sequencer,       ├─► CODE[7:0]
        └─ lobtdc_schmitt (filtered supply) ─► TRIG ─►  counter, divider,  ├─► VALID
                 │  │                          │  │ table                  │◄─ EN
             R_ntc  R_ref   (external)         │  │                        │◄─ CLK 32 MHz
                 │  │                          │  └────────────────────────┘
          NTC o  o REF                         │
              lobtdc_pulldown (matched pair) ◄─┴─ PD_NTC, PD_REF
                    │
                   VSS
```

## Results

Figures come from `bash .ci/run` in a clean clone, which ran `signoff run signoff/lobtdc.toml` and `signoff run signoff/lobtdc_core.toml` at the corners tt (1.8 V, 25 C), ss_cold (1.4 V, -6 C, resistors and capacitors high) and ff_hot (1.95 V, 64 C, low). The four front-end cells are simulated as extracted from their layout (capacitance only), joined by lobtdc_frontend with estimated wire loads between the cells. The kit buffers of the benches and the synthesised logic of the idle deck are the kit's SPICE netlists, and the logic of the conversion deck is the RTL in Verilator. The logic's rows (the idle current and the routed logic) and the logic's energy come from the ``idle`` and ``flow`` benches run alone with `signoff sim` on the logic with its clock gates, at each corner for ``idle``.

| Row | Limit | Result | Worst case | Source |
|---|---|---|---|---|
| Code error, thermistor at 20 C, typical | at most 1 LSB | 0 LSB (code -20) | tt | conv, extracted cells |
| Code error, thermistor at 20 C, every corner | at most 2 LSB | 0 LSB | all three corners | conv, extracted cells |
| Enable to first valid code | at most 150 us | 92.8 us | tt (92.3 us at ss_cold, 87.6 us at ff_hot) | conv, extracted cells |
| Front-end energy per conversion at 1.8 V | at most 4 nJ | 3.66 nJ | tt | conv, extracted cells |
| Ratio of discharge times, 27 points of corner, supply and thermistor | at most 0.3 % | 0.244 % | ss_cold, 1.4 V, thermistor 64 C | ratio, extracted cells (lobtdc.toml) |
| Ratio of discharge times, drawn core, 36 points | at most 0.3 % | 0.269 % | ss_rc_low_cold (ss, low passives, -6 C), 1.4 V, thermistor 64 C | ratio, extracted cells (lobtdc_core.toml) |
| Ratio over mismatch, 10 samples, thermistor at 64 C | at most 0.3 % | 0.101 % | tt | ratio, extracted cells |
| Rms jitter of the crossing (estimate from .noise) | at most 0.1 % | 0.052 % | ss_cold (0.033 % at tt, 0.030 % at ff_hot) | jitter, extracted trigger |
| Model against transistors, raw reference discharge time | at most 0.5 % | 0.008 % | ff_hot (0.006 % at tt, 0.0004 % at ss_cold) | model, extracted cells |
| Transfer error -6 to 64 C from the raw CODE, quantisation included | at most 1 C (stretch 0.5 C) | 0.30 C | all three corners (0.275 C with a fitted offset, for information) | model with the RTL in Icarus |
| Current with EN low at 64 C (stretch) | at most 20 nA | 20.3 nA at tt, not met | ff_hot 44.7 nA (ss_cold 9.7 nA) | idle, extracted cells and the logic's kit cells |
| Logic bench around the model: failures | 0 | 0 of 31 cases | | logic, RTL and model in Icarus |
| Unknown outputs after reset in Icarus | 0 | 0 | | logic, RTL |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | flow, ORFS sky130hd |
| Routed logic: worst setup slack, slow and fast corners, 5 % derate, 64 MHz | at least 0 ns | 0.938 ns | slow corner, on a two-cycle search path into CODE (1.95 ns on the counter's full-rate paths) | flow, ORFS sky130hd |
| Routed logic: worst hold slack, slow and fast corners, 5 % derate, 64 MHz | at least 0 ns | 0.105 ns | fast corner (0.919 ns at the slow corner) | flow, ORFS sky130hd |
| DRC errors, KLayout and Magic decks, four cells | 0 | 0 | | lobtdc_core.toml, layout |
| LVS, four cells | match | match | | lobtdc_core.toml, layout |

The energy of one reading at 20 C and 1.8 V splits into 3.66 nJ drawn by the front end from VDDA (``conv`` at tt, extracted cells) and 5.77 nJ drawn by the logic from VDD (``flow`` bench: a gate-level Icarus run of the routed netlist around the model, read by OpenSTA with the routed parasitics and the typical Liberty, 99.98 % of the pins annotated). Each register group has its own kit clock gate, enabled only in its own steps, and every clock stops once VALID has risen. Of the logic's share, the clock gates and the clock tree take 3.67 nJ, the counter 1.38 nJ, the synchronisers 0.49 nJ, the sequencer 0.11 nJ, the search and the table 0.08 nJ, the divider 0.06 nJ and the CODE registers 0.002 nJ (the same run, split by OpenSTA's instance power report).

The routed logic is timed with a 64 MHz clock on CLK, the highest rate that the logic must meet, (0.2 ns setup and 0.05 ns hold uncertainty), a derate of 0.95 early and 1.05 late on cells and nets, every input driven by a sky130_fd_sc_hd__buf_4 and every output loaded with 10 fF. Outputs have 4.0 ns of external delay for setup and -0.5 ns for hold, counted from the mean clock arrival at the registers, which stands for a host that captures CODE and VALID on CLK with 2 ns setup, 0.5 ns hold and up to 2 ns of wire. EN and TRIG are asynchronous and enter two-flop synchronisers (EN also the clock gate's latch), so they have a 5 ns bound on their wire and buffer delay and no hold check. The flow (flow/config.mk, flow/constraint.sdc) uses the kit's ss_n40C_1v35 and ff_n40C_1v95 Liberty as its slow and fast corners. The counting path (synchronisers, counter and stop) is timed at the full rate. The divider and the search take two cycles a step, so their paths are multicycle paths of two cycles in the SDC, and the RTL holds their inputs for both cycles. TRIG enters through one fixed sky130_fd_sc_hd__buf_2 at the macro's left edge, which faces the trigger. The flow prints the routed TRIG net's capacitance (2.32 fF) beside the load that the benches put on TRIG (2.73 fF, a buf_2 input and the 1 fF wire estimate of lobtdc_frontend) and fails if the benches' load is the smaller. The OpenROAD flow took 630 s on the one core that ``signoff sim`` gives the bench.

signoff's own table labels the rows of lobtdc.toml "met on the schematic", although each run folder's cells.spice holds the extracted netlists of the four cells. That label is listed in signoff/pending as a tool row.

The ratio is worst where the discharges are shortest and the trigger is slowest (ss, 1.4 V). There the trigger takes about 11.7 ns to switch, which adds to both discharge times and does not cancel. CLK enters the logic through one small AND gate on EN, so a running CLK with EN low toggles nothing behind that gate. The idle current is then leakage: 1.2 nA in the front end and 19.1 nA in the logic at tt, and 6.5 nA and 38.2 nA at ff_hot, against 303 nA at tt before. Meeting 20 nA at tt and ff_hot needs the logic's supply to be switched off while EN is low.

Both runs ended with a last line of SIGNOFF PASS, the only result that is signed off. The stretch row idle_current is missed and gates nothing, and signoff/pending lists it with the other open items (the trigger's trip level at the fs crossing and signoff's netlist label). The four planted faults were caught: an NTC pin wire load entered in picofarads fails the ratio row over mismatch (-3.5 % at tt, thermistor 64 C), a precharge switch drawn in regular Vt at minimum length fails the model's agreement at ff_hot (0.61 %, leakage that the model has no term for), a divider that drops the centring fails the logic bench (one case, 18 thermistor counts against 256), and a pull-down strap loop that stops one pair short fails LVS. The whole CI run took 49 minutes on 8 cores.

`make crossings` runs the block benches and the ratio bench outside CI at 15 crossings of process, supply, temperature and passives, and writes doc/crossings.md. On the extracted cells the ratio row holds at all 30 points (worst 0.268 % with ss transistors, low passives, 1.4 V and -6 C), and 30 mismatch samples at tt give at most 0.101 % (thermistor 64 C) and 0.020 % (-6 C). The trigger misses its block budgets for delay, crowbar current and trip shift at most crossings, as at the locked corners, and its VL/VDD reaches 0.470 at fs, above the budget of 0.45.

The datasheet (doc/datasheet.md) gives the ports, the operation, the electrical characteristics over the corners, the transfer curve, the layout and the integration rules.

## Quick start

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, and the tools listed at the end), run one conversion at the typical corner, which prints the code for a thermistor at 20 C:

```
make demo
```

Run the tests:

```
make test
```

`bash .ci/run` does what CI does: it installs the packages, builds everything from source, runs the tests, runs `signoff run` on every configuration in signoff/ and draws the datasheet plots from that run (`make plots`). `make flow` takes the logic through the OpenROAD flow alone.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and lobtdc_frontend.spice that wires them; lobtdc_cap.spice is written by tools/cap_array.tcl |
| layout/ | core.tcl, which draws the four front-end cells and their assembly lobtdc_frontend with its LEF in Magic from the kit's device generators (`make layout`), sizes.tcl, the size table that the schematics are held to, and antenna.tcl, Magic's antenna check (`make antenna`) |
| rtl/ | the logic in SystemVerilog; lobtdc_table.sv is written by tools/table.tcl |
| bench/ | ngspice testbenches, the model bench and the logic bench that `signoff` runs |
| model/ | the real-number model of the front end in SystemVerilog |
| flow/ | the logic's configuration and constraints for the OpenROAD flow, and the script that runs it and reports slack, violations and energy |
| tests/ | Tcl tests run by `make test`; inputs written here are in tests/cases/ |
| signoff/ | the sign-off configurations (lobtdc.toml for every row, lobtdc_core.toml for the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the extra corners that `make crossings` runs outside CI |
| tools/ | generators of the MIM array netlist, the threshold table, the layout pictures and the datasheet plots, and the crossings script |
| doc/ | the datasheet and its plots, the design review, the design notes and the crossings record |

## Tools

The project needs `signoff`, the sign-off command of the machine, which runs the benches at the corners and holds each figure to the specification. It also needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout (which signoff runs for DRC, and whose Python module draws the layout pictures), Tcl 8.6, the SKY130 kit (sky130_fd_pr and sky130_fd_sc_hd), the OpenROAD flow scripts with OpenROAD and OpenSTA, and gnuplot for the plots. The logic runs in the whole-circuit deck through d_cosim, built with ngspice's vlnggen script, and in Icarus around the model in the logic, model and flow benches.
