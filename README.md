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

Figures come from `bash .ci/run` in a clean clone, which ran `signoff run signoff/lobtdc.toml` and `signoff run signoff/lobtdc_core.toml` at the corners tt (1.8 V, 25 C), ss_cold (1.4 V, -6 C, resistors and capacitors high) and ff_hot (1.95 V, 64 C, low). The four front-end cells are simulated as extracted from their layout (capacitance only), joined by lobtdc_frontend with estimated wire loads between the cells. The kit buffers of the benches and the synthesised logic of the idle deck are the kit's SPICE netlists, and the logic of the conversion deck is the RTL in Verilator.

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
| Current with EN low at 64 C (stretch) | at most 20 nA | 303 nA, not met | ff_hot 325 nA, ss_cold 182 nA | idle, extracted cells and the logic's kit cells |
| Unknown outputs after reset in Icarus | 0 | 0 | | logic, RTL |
| DRC errors, KLayout and Magic decks, four cells | 0 | 0 | | lobtdc_core.toml, layout |
| LVS, four cells | match | match | | lobtdc_core.toml, layout |
| Model against transistors, transfer error | | not built yet | | |
| Logic bench around the model, routed logic (violations, slack) | | not built yet | | |

signoff's own table labels the rows of lobtdc.toml "met on the schematic", although each run folder's cells.spice holds the extracted netlists of the four cells. That label is listed in signoff/pending as a tool row.

The ratio is worst where the discharges are shortest and the trigger is slowest (ss, 1.4 V). There the trigger takes about 11.7 ns to switch, which adds to both discharge times and does not cancel. The idle current is the front end's leakage (1.4 nA at tt, 6.8 nA at ff_hot) and about 300 nA in the logic, most of it the clock gate's CLK input, which keeps toggling while EN is low. Coming near 20 nA needs the hub to stop CLK while EN is low and to switch off the logic's supply.

Both runs ended with a last line of SIGNOFF OPEN (lobtdc.toml, every open row listed in signoff/pending, which CI prints) and SIGNOFF PASS (lobtdc_core.toml). Only a run whose last line is SIGNOFF PASS is signed off, so lobtdc as a whole is not signed off yet. The two planted faults were caught: an NTC pin wire load entered in picofarads fails the ratio row (-1.9 % at tt, 1.8 V, thermistor -6 C), and a pull-down strap loop that stops one pair short fails LVS. The whole CI run took 54 minutes on 8 cores.

`make crossings` runs the block benches and the ratio bench outside CI at 15 crossings of process, supply, temperature and passives, and writes doc/crossings.md. On the extracted cells the ratio row holds at all 30 points (worst 0.268 % with ss transistors, low passives, 1.4 V and -6 C), and 30 mismatch samples at tt give at most 0.101 % (thermistor 64 C) and 0.020 % (-6 C). The trigger misses its block budgets for delay, crowbar current and trip shift at most crossings, as at the locked corners, and its VL/VDD reaches 0.470 at fs, above the budget of 0.45.

## Quick start

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, with ngspice, Verilator, Icarus Verilog, Yosys, Magic, KLayout and the `signoff` command), run one conversion at the typical corner, which prints the code for a thermistor at 20 C:

```
make demo
```

Run the tests:

```
make test
```

`bash .ci/run` does what CI does: it installs the packages, builds everything from source, runs the tests and then `signoff run` on every configuration in signoff/.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | front-end supply, 1.4 to 1.95 V |
| VDD | supply | logic supply, tied to VDDA at the hub |
| VSS | ground | |
| CLK | input | 32 MHz clock |
| EN | input | a rising edge starts one reading; low clears every flop asynchronously, stops the logic's clock and grounds SENSE through the reference resistor |
| SENSE | analog | capacitor node and near end of both external resistors; at most 5 pF outside the IP |
| NTC | analog | far end of the thermistor; at most 5 pF outside the IP |
| REF | analog | far end of the 100 kOhm 0.1 % reference resistor; at most 5 pF outside the IP |
| CODE[7:0] | output | two's complement, 0.5 C per LSB; 0x80 while EN is low and until the reading's value is loaded one cycle before VALID rises, then held until EN falls; 0x80 with VALID high when the reading failed |
| VALID | output | rises one clock cycle after CODE has taken the reading's value, and stays high until EN falls |

EN must stay low until VDDA has settled at its final value for at least 10 us (and is at least 1.4 V), and VDDA must stay within 2 mV of that value until VALID rises. A reading taken on a rising supply is wrong without any flag: on a 10 mV/us ramp with EN raised 10 us after VDDA passed 1.4 V, a thermistor at 20 C read -24 instead of -20 (``conv`` at tt, schematic, with the first trigger sizing).

## Operation

| Step | Switches | Length |
|---|---|---|
| EN low | PD_REF on, PRE_B high, PD_NTC off; logic clock stopped; CODE 0x80, VALID 0 | any |
| EN synchronised | as above | 2 cycles |
| precharge | PRE_B low, both pull-downs off, one idle cycle before and after | 512 cycles |
| reference discharge | PD_REF on, count until the synchronised TRIG rises | N_ref |
| precharge | as above | 128 cycles |
| thermistor discharge | PD_NTC on, count | N_ntc |
| divide | Q = (2 N_ntc + 1) 2^14 / (2 N_ref + 1) | 23 cycles |
| look up | binary search of the 254 thresholds; CODE takes its value on the last step | 8 cycles |
| publish | VALID rises | 1 cycle |
| done | front end back to the EN-low state, CODE held, VALID high | until EN falls |

The count N is floor(t / Tclk), with t from the clock edge that turns the pull-down on to the rise of TRIG; the two-cycle latency of the synchroniser is subtracted. A reading fails, and gives CODE 0x80 with VALID high, when the thermistor count is below 8 or saturates at 65535, or when the reference count lies outside 256 to 4095. Codes beyond the table clamp to -127 and +127.

## Layout

The four front-end cells are drawn by layout/core.tcl in Magic from the kit's device generators (`make layout` writes build/layout/CELL.gds). The pull-down pair is one row of 94 fingers, interdigitated as a dummy, (NTC NTC REF REF) x 23 and a dummy, with every source shared by one finger of each switch. Each cell has zero DRC errors in KLayout's and Magic's decks and matches its schematic in LVS, and every bench simulates its extracted netlist (capacitance only, so the resistance of the pull-downs' drain straps is not simulated).

| Cell | Size (um) | Area (um2) |
|---|---|---|
| lobtdc_cap | 357.4 x 502.7 | 179,660 |
| lobtdc_schmitt | 65.8 x 33.2 | 2,188 |
| lobtdc_pulldown | 53.6 x 9.9 | 531 |
| lobtdc_precharge | 9.4 x 8.2 | 77 |

Areas are the figures of `signoff run signoff/lobtdc_core.toml`. The pictures below are written by `make layout-picture` (tools/layout_picture.py).

![MIM capacitor array](doc/layout_array.png)

![Schmitt trigger, pull-down pair and precharge switch](doc/layout_cells.png)

Place the logic's TRIG input buffer against the trigger's OUT pin, because the OUT node sets the trigger's regeneration at low supply. Each 5 fF on OUT costs about 3 ns of delay at ss and 1.4 V, and about 0.045 % of ratio with the thermistor at 64 C.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and lobtdc_frontend.spice that wires them; lobtdc_cap.spice is written by tools/cap_array.tcl |
| layout/ | core.tcl, which draws the four front-end cells in Magic from the kit's device generators (`make layout`) |
| rtl/ | the logic in SystemVerilog; lobtdc_table.sv is written by tools/table.tcl |
| bench/ | ngspice testbenches and the logic bench that `signoff` runs |
| tests/ | Tcl tests run by `make test`; inputs written here are in tests/cases/ |
| signoff/ | the sign-off configurations (lobtdc.toml for every row, lobtdc_core.toml for the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the extra corners that `make crossings` runs outside CI |
| tools/ | generators of the MIM array netlist, the threshold table and the layout pictures, and the crossings script |
| doc/ | the design review, the design notes, the crossings record and the layout pictures |

## Tools

The project needs `signoff`, the sign-off command of the machine, which runs the benches at the corners and holds each figure to the specification. It also needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout (which signoff runs for DRC, and whose Python module draws the layout pictures), Tcl 8.6 and the SKY130 kit (sky130_fd_pr and sky130_fd_sc_hd). The logic runs in the whole-circuit deck through d_cosim, built with ngspice's vlnggen script.
