# lobtdc thermistor-to-digital converter for SKY130

lobtdc measures an external NTC thermistor (100 kOhm at 25 C, B = 4250 K) and returns its temperature as an 8-bit two's-complement code of 0.5 C per LSB, CODE = 2T - 60, from -6 to 64 C within 1 C. The thermistor and an external 100 kOhm reference resistor discharge an on-chip 300 pF MIM capacitor in turn, a Schmitt trigger ends each discharge at a fixed fraction of the supply, and the logic counts both discharges at 32 MHz. The ratio of the two counts depends only on the ratio of the two resistors, because the capacitor, the trip level and the clock are common to both discharges. Every rising edge of EN takes one reading with its own reference discharge, so the IP needs no trim and stores no calibration.

The IP is one analog front end of four cells, drawn by a script from the kit's device generators, and one block of synthesised logic on sky130_fd_sc_hd. It runs from one supply of 1.4 to 1.95 V.

## Block diagram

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

| Block | Content |
|---|---|
| lobtdc_cap | 165 cap_mim_m3_1 units of 30 x 30 um, top plate on SENSE |
| lobtdc_precharge | PMOS switch from VDDA to SENSE (pfet_01v8_hvt, W 48 um, L 0.3 um) |
| lobtdc_pulldown | two matched NMOS switches (nfet_01v8, W 276 um, L 0.26 um each) in one interdigitated row, which ground the far end of the thermistor (NTC) or of the reference resistor (REF) |
| lobtdc_schmitt | six-transistor inverting Schmitt trigger on an RC-filtered supply, SENSE in, TRIG out |
| lobtdc_logic | clock gate, synchronisers, sequencer, 16-bit counter, serial divider and threshold table |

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

Connect the thermistor between SENSE and NTC and the reference resistor between SENSE and REF.

## Operation

While EN is low, the reference pull-down holds SENSE and both pins at 0 V, CODE is 0x80 and VALID is low. A rising edge of EN starts the sequence below, timed by CLK.

| Step | Switches | Length | At 32 MHz, thermistor at 20 C |
|---|---|---|---|
| EN synchronised | as with EN low | 2 cycles | 0.06 us |
| precharge | PRE_B low, both pull-downs off, one idle cycle before and after | 512 cycles | 16.1 us |
| reference discharge | PD_REF on, count until the synchronised TRIG rises | N_ref | 32 us |
| precharge | as above | 128 cycles | 4.1 us |
| thermistor discharge | PD_NTC on, count | N_ntc | 41 us |
| divide | Q = (2 N_ntc + 1) 2^14 / (2 N_ref + 1) | 23 cycles | 0.7 us |
| look up | binary search of 254 thresholds, CODE takes its value on the last step | 8 cycles | 0.25 us |
| publish | VALID rises | 1 cycle | 0.03 us |
| done | front end back to the EN-low state, CODE held, VALID high | until EN falls | |

A count N is floor(t / Tclk), with t from the clock edge that turns the pull-down on to the rise of TRIG, less the two cycles of the TRIG synchroniser. The factors 2N + 1 centre the quantisation. Read CODE on or after the rising edge of VALID. It stays valid until you drop EN. To take another reading, drop EN for at least two CLK cycles and raise it again.

A reading fails, and gives CODE 0x80 with VALID high, when the thermistor count is below 8 (shorted thermistor, far above 150 C) or saturates at 65535 (open thermistor, or below about -40 C), or when the reference count lies outside 256 to 4095 (reference open or shorted, or a wrong clock). Codes beyond the table clamp to -127 and +127 (-33.5 and +93.5 C), and VALID still rises. A CODE of -127 or +127 therefore means a reading at or beyond the end of the table, not a temperature of exactly -33.5 or +93.5 C. Note that a partly shorted thermistor reads +127 with VALID high (805 Ohm already does), so treat +127 as a fault unless the board can really be that hot. The specification holds from -6 to 64 C.

### EN and supply rules

- Hold EN low until VDDA has settled at its final value (at least 1.4 V) for at least 10 us.
- Keep VDDA within 2 mV of that value from the rising edge of EN until VALID rises. The trip level is a fraction of VDDA, so a supply step between the two discharges does not cancel.
- Raising EN during the supply ramp is not supported. The reading is then wrong without any flag: on a 10 mV/us ramp with EN raised 10 us after VDDA passed 1.4 V, a thermistor at 20 C read -24 instead of -20 (``conv`` at tt on the schematic, with an earlier trigger sizing).
- Dropping EN at any point of a reading ends it at once. Every output returns to its EN-low value without waiting for CLK.

## Electrical characteristics

The figures below come from the CI run named after the tables. Typical is the tt corner (1.8 V, 25 C). Minimum and maximum are taken over the three sign-off corners tt, ss_cold (ss, 1.4 V, -6 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 64 C, low). Where a figure holds at one corner only, the other columns are empty. The front-end cells are simulated as extracted from their layout (capacitance only).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply VDDA = VDD | | 1.4 | 1.8 | 1.95 | V | operating range |
| Code error | thermistor at 20 C | 0 | 0 | 0 | LSB | ``conv``, extracted cells, logic in Verilator |
| Enable to first valid code | thermistor at 20 C | 87.6 | 92.8 | 92.8 | us | ``conv``, extracted cells |
| Front-end energy per reading | 1.8 V, thermistor at 20 C | | 3.66 | | nJ | ``conv``, extracted cells |
| Logic energy per reading | 1.8 V, thermistor at 20 C | | 34.6 | | nJ | ``flow``, routed netlist, typical Liberty |
| Ratio error, worst over supply and thermistor | 1.4 to 1.95 V, thermistor -6, 20, 64 C | 0.141 | 0.178 | 0.244 | % | ``ratio``, extracted cells |
| Rms jitter of the crossing | thermistor at 64 C (estimate) | 0.030 | 0.033 | 0.052 | % of the discharge | ``jitter``, extracted trigger |
| Current with EN low | 64 C, CLK running | 182 | 303 | 325 | nA | ``idle``, extracted cells and the logic's kit cells |
| Transfer error | -6 to 64 C, raw CODE | 0.30 | 0.30 | 0.30 | C | ``model`` with the RTL |
| Transfer error, offset fitted (information) | -6 to 64 C | 0.275 | 0.275 | 0.275 | C | ``model`` with the RTL |

The ``model`` bench measures four parameters of the front end on the extracted cells at each corner and runs the real-number model with them. The reference discharge time of the model agrees with that of the transistors within the figure in the last row.

| Model parameter | tt | ss_cold | ff_hot | Unit | Measured by |
|---|---|---|---|---|---|
| k = VL / VDDA | 0.3801 | 0.4218 | 0.3662 | | trigger deck at the reference slope |
| t_d, trigger and driver delay | 7.72 | 17.01 | 6.78 | ns | trigger deck, and the PD_REF driver alone |
| Ron, reference pull-down | 4.19 | 5.29 | 4.31 | Ohm | pull-down deck |
| C, loaded SENSE node | 324.2 | 360.8 | 289.5 | pF | charge ramp on SENSE with 5 pF pins, every switch off |
| C of the 165 MIM units alone | 300.0 | 336.6 | 265.3 | pF | extracted netlist |
| Reference discharge, model against transistors | -0.0062 | -0.0004 | -0.0079 | % | ``model`` |

All figures in both tables come from one run of `bash .ci/run` in a clean clone on 2026-12-24, commit a22cf14 (`signoff run signoff/lobtdc.toml`). The ratio figure is the worst of nine points at each corner (supply 1.4, 1.8 and 1.95 V, thermistor at -6, 20 and 64 C), and 10 mismatch samples at tt with the thermistor at 64 C give at most 0.101 %. The jitter figure is an estimate from a noise analysis at the untripped point just above VL, divided by the slope of the 64 C discharge.

### Energy

A reading at 20 C and 1.8 V draws 3.66 nJ from VDDA in the front end and 34.6 nJ from VDD in the logic. Of the front end's share, the two precharges of the capacitor take about 1.7 nJ and the trigger's crowbar current most of the rest (0.71 nJ in one reference discharge, ``schmitt`` deck at tt). The clock tree takes 43 % of the logic's share and the flops another 43 %, nearly all of it their clock pins, because 118 flops are clocked every cycle for the whole reading of about 3,000 cycles. Gating the divider, table and code registers outside their own steps would save much of it. The logic's clock stops while EN is low.

### Transfer curve

![Transfer curve and error of the model with the RTL](transfer.png)

The upper plot is CODE against the thermistor's temperature from the real-number model with the RTL, one reading every 0.05 C, at each corner. The lower plot is the range of the error (CODE + 60) / 2 - T within each 1 C band. Rounding to 0.5 C accounts for 0.25 C of it. The rest, at most 0.05 C on the sweep's grid, comes from the quantisation of the counts, the divider's truncation and the front end's residuals after the reference discharge. The offset-fitted error is 0.275 C at every corner, so a fitted offset would gain almost nothing.

![Ratio error of the transistors](ratio_error.png)

The ratio of the two discharge times against the ratio of the resistors, on the extracted cells, at each corner and supply. The ratio error is largest with the thermistor at 64 C, where the thermistor's discharge is shortest, so the trigger's delay and the pull-down's on-resistance weigh most.

## Logic

The logic is synthesised onto sky130_fd_sc_hd and taken through the stock OpenROAD flow with the slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners, a 5 % derate and a 32 MHz clock.

| Figure | Value | Source |
|---|---|---|
| Die area | 37,438 um2 | ``flow`` |
| Standard cells | 1,925 instances, 12,527 um2, 35 % utilisation | ``flow`` |
| Routing DRC and antenna violations | 0 | ``flow`` |
| Worst setup slack, both corners | 3.43 ns (slow corner, on the 5 ns bound from EN to the flops' clear; 14.0 ns on clocked paths) | ``flow`` |
| Worst hold slack, both corners | 0.138 ns (fast corner) | ``flow`` |

## Layout

The front end is drawn in Magic from the kit's device generators as one cell, lobtdc_frontend. The trigger, the precharge switch and the pull-down pair sit at the south-west foot of the array's SENSE strap. The analog ports face the pads on the west edge and the switch controls face the logic on the south edge. The pull-down pair is one row of 26 fingers of 23 um, interdigitated ABAB in pairs of fingers as a dummy, (NTC NTC REF REF) x 6 and a dummy, with every source shared by one finger of each switch. The assembly has zero DRC errors in KLayout's and Magic's decks, matches its schematic in LVS and has a LEF abstract that covers every shape (``signoff run signoff/lobtdc_core.toml``). Magic's antenna check finds no violation on it (``make antenna``). The logic's size is the routed die of the ``flow`` bench.

| Port | Layer | Edge (from the lower left corner, um) |
|---|---|---|
| VDDA | metal 4 | west, y 17.1 to 19.7 |
| VSS | metal 3 | west, y 0 to 10, the end of the VSS bus |
| SENSE | metal 4 | west, y 49.3 to 57.3 |
| REF | metal 4 | west, y 59.1 to 64.1 |
| NTC | metal 4 | west, y 66.3 to 71.3 |
| PRE_B | metal 4 | south, x 17.3 to 17.9 |
| TRIG | metal 4 | south, x 30.3 to 30.7 |
| PD_REF | metal 4 | south, x 101.6 to 102.2 |
| PD_NTC | metal 4 | south, x 103.6 to 104.2 |

The views of the front end are listed below. Build files are not committed, and ``make layout`` writes the GDS of each leaf cell beside the assembly's.

| View | File | Made by |
|---|---|---|
| Layout (GDS) | build/layout/lobtdc_frontend.gds | ``make layout`` |
| Abstract (LEF, CLASS BLOCK) | build/layout/lobtdc_frontend.lef | ``make layout`` |
| Schematic | spice/lobtdc_frontend.spice and its four leaf cells | written by hand |
| Extracted netlist (capacitance only) | build/extracted/lobtdc_frontend.spice | ``signoff extract signoff/lobtdc_core.toml lobtdc_frontend`` |

| Cell | Size (um) | Area (um2) |
|---|---|---|
| lobtdc_frontend | 474.6 x 512.7 | 243,317 |
| lobtdc_cap (leaf) | 357.4 x 502.7 | 179,665 |
| lobtdc_schmitt (leaf) | 68.4 x 33.2 | 2,274 |
| lobtdc_pulldown (leaf) | 53.4 x 9.9 | 528 |
| lobtdc_precharge (leaf) | 9.4 x 10.0 | 94 |
| lobtdc_logic (routed) | 193.5 x 193.5 | 37,438 |

![The assembled front end, lobtdc_frontend, drawn from the GDS of make layout by make layout-picture](layout_frontend.png)

![South-west corner of lobtdc_frontend (Schmitt trigger, precharge switch, SENSE bus and pull-down pair), drawn from the GDS of make layout by make layout-picture](layout_frontend_cells.png)

## Integration

**Pin loads.** Keep each analog pin (SENSE, NTC, REF) under 5 pF outside the IP, pad and board trace included. The idle pin of the resistor that is not discharging charges through that resistor during each precharge, and a larger load leaves it short of VDDA when the next discharge starts. With the thermistor at -6 C (523 kOhm) this costs about 0.08 % of ratio at 5 pF and grows in proportion beyond it. The benches load every pin with 5 pF.

**Reference resistor.** The code follows the ratio of the thermistor to the reference, so the reference's tolerance and drift enter the reading directly. The thermistor's resistance changes by B/T^2 per kelvin, 5.95 %/C at -6 C and 3.74 %/C at 64 C. A 0.1 % reference therefore costs at most 0.027 C (at 64 C), and a 1 % part up to 0.27 C. Its temperature coefficient counts likewise, over the board's temperature range.

**Decoupling.** The first precharge draws C x VDDA, 0.55 nC at 1.8 V, within about 1 us. Place at least 1 uF of ceramic decoupling at VDDA, which keeps that step under 0.6 mV, and let the regulator recover well within the 16 us precharge. The 2 mV rule applies from the rising edge of EN until VALID rises. The trigger has its own on-chip RC supply filter of about 5 ns, which removes clock noise only.

**Clock.** CLK is specified at 32 MHz, where the reference count is about 1,030 and the thermistor count at 64 C at least 130, which keeps the quantisation inside the transfer-error budget. The code does not depend on the exact frequency, because both counts use the same clock within about 130 us. A clock so far off that the reference count leaves 256 to 4095 makes every reading fail with 0x80. Stop CLK at the hub while EN is low if the idle current matters, because the clock gate's own CLK pin still toggles.

**Trigger output.** Place the logic's TRIG input buffer against the trigger's OUT pin. Each 5 fF of wire on TRIG costs about 3 ns of delay at ss and 1.4 V, and about 0.045 % of ratio with the thermistor at 64 C.

## Stability and start-up

No block is a feedback amplifier or self-biased, so no stability or start-up row applies. The trigger's positive feedback is judged by its trip levels and its delay, which the trigger deck measures at both discharge slopes at every corner. Every whole-circuit run (``conv``) starts from a cold supply ramp with EN low, and checks that SENSE is below 10 mV and CODE is 0x80 just before EN rises.

## Open items

Both sign-off runs (signoff/lobtdc.toml and signoff/lobtdc_core.toml) ended with SIGNOFF PASS in the CI run above, which came before the front end was assembled into one cell. On the assembled front end, ``signoff run signoff/lobtdc_core.toml`` ends with SIGNOFF PASS, with DRC, LVS, the LEF and the ratio row at its 36 points (worst 0.288 % at ss_rc_low_cold, 1.4 V, thermistor 64 C). The items below are still open. The first three are listed in signoff/pending, which CI prints, and gate nothing. The last two are not listed, and signoff/lobtdc.toml cannot pass until they are mended.

| Item | Status |
|---|---|
| Current with EN low at 64 C (stretch row) | 303 nA at tt and up to 325 nA at ff_hot, against 20 nA. Most of it is the clock gate's CLK input, which keeps toggling while EN is low. The hub must stop CLK while EN is low, and the logic's supply must be switched off, to come near 20 nA. The row is a stretch row and gates nothing. |
| Trigger trip level at the skewed corner | VL/VDD reaches 0.470 at fs, 1.4 V, -6 C (``make crossings``, extracted cells), above the block budget of 0.45. No row is missed there, because a higher VL only shortens both discharges. |
| Row labels of the sign-off table | signoff's table labels the rows of lobtdc.toml "met on the schematic", although every run simulates the extracted netlists of the four cells. This is a fault of the sign-off command's report, listed as a tool item. |
| Model bench on the assembled front end | The model bench builds its own trigger deck, which probes the trigger's filter node by its schematic name (xdut_ref.xtrigger.vf). The flat extraction of the assembly names it xdut_ref.xtrigger_vf, and signoff renames such probes in plain decks only, so the bench stops and model_agreement and transfer_error are not measured. |
| Planted pin-load fault | ntc_pin_load_slip was planted in an estimated wire load on the NTC pin, which the drawn front end no longer has, so its patch does not apply. |

The trigger also misses its own block budgets for delay (5 ns), crowbar current and trip shift at most corners and crossings. These budgets feed the ratio row, which holds at every corner, supply and thermistor temperature.
