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

Figures come from `signoff run signoff/lobtdc.toml`, as run by `.ci/run` in a clean clone, on the schematic (transistors with estimated wire loads; no block is drawn yet), at the corners tt (1.8 V, 25 C), ss_cold (1.4 V, -6 C, resistors and capacitors high) and ff_hot (1.95 V, 64 C, low).

| Row | Limit | Result | Worst case | Source |
|---|---|---|---|---|
| Code error, thermistor at 20 C, typical | at most 1 LSB | 0 LSB (code -20) | tt | conv, schematic |
| Code error, thermistor at 20 C, every corner | at most 2 LSB | 0 LSB | all three corners | conv, schematic |
| Enable to first valid code | at most 150 us | 89.9 us | tt (89.7 us at ss_cold, 84.5 us at ff_hot) | conv, schematic |
| Front-end energy per conversion at 1.8 V | at most 4 nJ | 3.52 nJ | tt (about 1.85 nJ of it in the trigger, from a probe run on the schematic outside sign-off) | conv, schematic |
| Ratio of discharge times, 27 points of corner, supply and thermistor | at most 0.3 % | 0.232 % | ss_cold, 1.4 V, thermistor 64 C | ratio, schematic |
| Ratio over mismatch, 10 samples, thermistor at 64 C | at most 0.3 % | 0.106 % | tt | ratio, schematic |
| Rms jitter of the crossing (estimate from .noise) | at most 0.1 % | 0.051 % | ss_cold | jitter, schematic |
| Current with EN low at 64 C (stretch) | at most 20 nA | 69.8 uA, not met | ff_hot (56.5 uA at tt); the front end's share is 6.6 nA at ff_hot | idle, schematic |
| Unknown outputs after reset in Icarus | 0 | 0 | | logic, RTL |
| Model against transistors, transfer error | | not built yet | | |
| Logic bench around the model, routed logic (violations, slack) | | not built yet | | |

The ratio is worst at ss_cold, 1.4 V and a thermistor at 64 C, where the trigger takes about 11 ns to switch, which adds to both discharge times and does not cancel. The idle current is almost all clock power of the logic, which keeps its clock running while EN is low.

That run ended SIGNOFF OPEN: every failing row is listed in signoff/pending, which CI prints. Only a run whose last line is SIGNOFF PASS is signed off. The planted fault (a thermistor pull-down entered with a tenth of its width) makes the ratio row fail, as it must.

## Quick start

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, with ngspice, Verilator, Icarus Verilog, Yosys and the `signoff` command), run one conversion at the typical corner, which prints the code for a thermistor at 20 C:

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

## Layout of the project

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
