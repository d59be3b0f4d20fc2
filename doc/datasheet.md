# lobtdc thermistor-to-digital converter for SKY130

lobtdc measures an external NTC thermistor (100 kOhm at 25 C, B = 4250 K) and returns its temperature as an 8-bit two's-complement code of 0.5 C per LSB, CODE = 2T - 60, from -6 to 64 C within 1 C. The thermistor and an external 100 kOhm reference resistor discharge an on-chip 300 pF MIM capacitor in turn, a Schmitt trigger ends each discharge at a fixed fraction of the supply, and the logic counts both discharges at 32 MHz. The ratio of the two counts depends only on the ratio of the two resistors, because the capacitor, the trip level and the clock are common to both discharges. Every rising edge of EN takes one reading with its own reference discharge, so the IP needs no trim and stores no calibration.

The IP is one analog front end of four cells, drawn by a script from the kit's device generators as one cell, and two macros of synthesised logic on sky130_fd_sc_hd: the always-on timer and the conversion logic, which a staged header switches off while EN is low. It runs from one supply of 1.4 to 1.95 V. A timer mode, with a wake-up oscillator and a ring oscillator on the chip, is being built; its blocks are described below, and it is not yet signed off as a whole.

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
| lobtdc_logic | clock input gate on EN, a kit clock gate for each register group, synchronisers, sequencer, 16-bit counter (also the precharge timer), radix-4 divider and threshold table |
| lobtdc_timer | always-on logic: CLK input gate on EN, 22-bit prescaler, power sequencer and clock select, CODE and VALID registers, kit isolation cells and the drivers of the front end's switches (a sky130_fd_sc_hd__buf_16 on each pull-down gate, a buf_4 on PRE_B) |
| lobtdc_switch | staged PMOS header from VDD to the conversion logic's supply VDDS, a 24 um weak header first and a 140 um main one once VDDS is near VDD, both at L 0.5 um |
| lobtdc_wakeosc | wake-up oscillator near 1024 Hz for timer mode: nA current reference on res_high_po and a MIM ramp, period about 2 R C |
| lobtdc_ringosc | ring oscillator of three current-starved stages for timer mode, 25 to 64 MHz at every corner |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | front-end supply, 1.4 to 1.95 V |
| VDD | supply | logic supply, tied to VDDA at the hub |
| VSS | ground | |
| CLK | input | 32 MHz clock |
| EN | input | a rising edge starts one reading; low clears every flop asynchronously, stops the logic's clock and grounds SENSE through the reference resistor |
| TIMER | input | low: host mode, one reading per rising edge of EN. High: timer mode, which is built block by block and not yet signed off as a whole; tie TIMER low for host mode |
| INTERVAL[3:0] | input | timer mode: one reading every 2^INTERVAL x 125 ms nominal; tie low in host mode |
| SENSE | analog | capacitor node and near end of both external resistors; 1 to 5 pF outside the IP (Integration) |
| NTC | analog | far end of the thermistor; 1 to 5 pF outside the IP (Integration) |
| REF | analog | far end of the 100 kOhm 0.1 % reference resistor; 1 to 5 pF outside the IP (Integration) |
| CODE[7:0] | output | two's complement, 0.5 C per LSB; 0x80 while EN is low and until the reading's value is loaded one cycle before VALID rises, then held until EN falls; 0x80 with VALID high when the reading failed |
| VALID | output | rises one clock cycle after CODE has taken the reading's value, and stays high until EN falls |

Connect the thermistor between SENSE and NTC and the reference resistor between SENSE and REF.

## Operation

While EN is low, the reference pull-down holds SENSE and both pins at 0 V, CODE is 0x80 and VALID is low. A rising edge of EN starts the sequence below, timed by CLK.

| Step | Switches | Length | At 32 MHz, thermistor at 20 C |
|---|---|---|---|
| power-up | the header raises VDDS, and EN_C follows EN | 128 cycles, counted on the timer's prescaler | 4.0 us |
| EN_C synchronised | as with EN low | 2 cycles | 0.06 us |
| precharge | PRE_B low, both pull-downs off, one idle cycle before and after | 512 cycles | 16.1 us |
| reference discharge | PD_REF on, count until the synchronised TRIG rises | N_ref | 32 us |
| precharge | as above | 128 cycles | 4.1 us |
| thermistor discharge | PD_NTC on, count | N_ntc | 41 us |
| divide | Q = (2 N_ntc + 1) 2^14 / (2 N_ref + 1), two quotient bits a step, two cycles a step | 23 cycles | 0.7 us |
| look up | binary search of 254 thresholds, two cycles a step, CODE takes its value on the last step | 16 cycles | 0.5 us |
| publish | the timer loads CODE, and VALID rises one cycle later | 2 cycles | 0.06 us |
| done | front end back to the EN-low state, CODE held, VALID high | until EN falls | |

A count N is floor(t / Tclk), with t from the clock edge that turns the pull-down on to the rise of TRIG, less the two cycles of the TRIG synchroniser. The factors 2N + 1 centre the quantisation. Read CODE on or after the rising edge of VALID. It stays valid until you drop EN. To take another reading, drop EN for at least two CLK cycles and raise it again.

A reading fails, and gives CODE 0x80 with VALID high, when the thermistor count is below 8 (shorted thermistor, far above 150 C) or saturates at 65535 (open thermistor, or below about -40 C), or when the reference count lies outside 256 to 4095 (reference open or shorted, or a wrong clock). Codes beyond the table clamp to -127 and +127 (-33.5 and +93.5 C), and VALID still rises. A CODE of -127 or +127 therefore means a reading at or beyond the end of the table, not a temperature of exactly -33.5 or +93.5 C. Note that a partly shorted thermistor reads +127 with VALID high (805 Ohm already does), so treat +127 as a fault unless the board can really be that hot. The specification holds from -6 to 64 C.

### EN and supply rules

- Hold EN low until VDDA has settled at its final value (at least 1.4 V) for at least 10 us.
- Keep VDDA within 2 mV of that value from the rising edge of EN until VALID rises. The trip level is a fraction of VDDA, so a supply step between the two discharges does not cancel.
- Raising EN during the supply ramp is not supported. The reading is then wrong without any flag: on a 10 mV/us ramp with EN raised 10 us after VDDA passed 1.4 V, a thermistor at 20 C read -24 instead of -20 (``conv`` at tt on the schematic, with an earlier trigger sizing).
- Dropping EN at any point of a reading ends it at once. Every output returns to its EN-low value without waiting for CLK.

## Electrical characteristics

The figures below come from the CI run named after the tables. Typical is the tt corner (1.8 V, 25 C). Minimum and maximum are taken over the three sign-off corners tt, ss_cold (ss, 1.4 V, -6 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 64 C, low). Where a figure holds at one corner only, the other columns are empty. The front end is simulated as extracted from its drawn layout, lobtdc_frontend (capacitance only).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply VDDA = VDD | | 1.4 | 1.8 | 1.95 | V | operating range |
| Code error | thermistor at 20 C | 0 | 0 | 0 | LSB | ``conv``, extracted front end, logic in Verilator |
| Enable to first valid code | thermistor at 20 C | 90.7 | 95.7 | 95.7 | us | ``conv``, extracted front end |
| Front-end energy per reading | 1.8 V, thermistor at 20 C, from EN's rise to VALID | | 3.82 | | nJ | ``conv``, extracted front end |
| Logic energy per reading | 1.8 V, thermistor at 20 C, from EN's rise to VALID | | 5.81 | | nJ | ``flow``, routed netlist, typical Liberty |
| Ratio error, worst over supply and thermistor | 1.4 to 1.95 V, thermistor -6, 20, 64 C, 5 pF on each pin | 0.115 | 0.135 | 0.185 | % | ``ratio``, extracted front end |
| Rms jitter of the crossing | thermistor at 64 C (estimate) | 0.033 | 0.036 | 0.056 | % of the discharge | ``jitter``, extracted front end |
| Current with EN low | 64 C, CLK running | 3.5 | | 23.3 | nA | ``idle``, extracted front end, both macros as kit cells, the switch and both oscillators |
| Transfer error | -6 to 64 C, raw CODE | 0.30 | 0.30 | 0.30 | C | ``model`` with the RTL |
| Transfer error, offset fitted (information) | -6 to 64 C | 0.275 | 0.275 | 0.275 | C | ``model`` with the RTL |

The ``model`` bench measures four parameters of the front end on the extracted front end at each corner and runs the real-number model with them. The last two rows compare the model with the transistors, on the reference discharge time and on the signed ratio error with the thermistor at 64 C, where t_d and Ron act.

| Model parameter | tt | ss_cold | ff_hot | Unit | Measured by |
|---|---|---|---|---|---|
| k = VL / VDDA | 0.3871 | 0.4274 | 0.3728 | | trigger deck at the reference slope |
| t_d, trigger and driver delay | 6.27 | 14.10 | 5.10 | ns | trigger deck, and the switch's drive from the sequencer's clock edge in the pull-down deck |
| Ron, reference pull-down | 4.15 | 5.18 | 4.30 | Ohm | pull-down deck |
| C, loaded SENSE node | 324.3 | 360.9 | 289.6 | pF | charge ramp on SENSE with 5 pF pins, every switch off |
| C of the 165 MIM units alone | 300.0 | 336.6 | 265.3 | pF | extracted netlist |
| Reference discharge, model against transistors | -0.0110 | -0.0080 | -0.0131 | % | ``model`` |
| Ratio error at thermistor 64 C, model less transistors | -0.019 | -0.030 | -0.014 | percentage points | ``model`` |

All figures in both tables come from one run of `bash .ci/run` in a clean clone of commit 816ed94 on 2026-12-26 (`signoff run signoff/lobtdc.toml`). The current with EN low has no figure at tt, because that run was stopped out of memory in CI. The ratio figure is the worst of nine points at each corner (supply 1.4, 1.8 and 1.95 V, thermistor at -6, 20 and 64 C) with 5 pF on each pin, and 10 mismatch samples at tt with the thermistor at 64 C give at most 0.085 %. With 1 pF on each pin and the thermistor at 64 C the drawn-core configuration reads at most 0.275 % (Open items). The jitter figure is an estimate from a noise analysis at the untripped point just above VL, divided by the slope of the 64 C discharge.

### Energy

A reading with the thermistor at 20 C and 1.8 V draws 3.82 nJ from VDDA in the front end and 5.81 nJ from VDD in the conversion logic, both from EN's rise to VALID; the logic's figure comes from its routed netlist, and the always-on timer's share is not measured yet. The front end draws more after VALID until SENSE has fallen below the trigger's input threshold, unless VDDA is removed at VALID, and more with a colder thermistor, whose discharge is longer. Of the front end's share, the two precharges of the capacitor take about 1.7 nJ and the trigger's crowbar current most of the rest. Each register group of the logic has its own kit clock gate, enabled only in its own steps, and every clock stops once VALID has risen, so a host that leaves EN high after VALID costs no clock power. Of the logic's share, the clock gates and the clock tree take 3.67 nJ and the counter 1.41 nJ, and the rest is below 0.5 nJ a group (``flow``, OpenSTA's instance power report). The logic's clock stops at its input gate while EN is low.

### Transfer curve

![Transfer curve and error of the model with the RTL](transfer.png)

The upper plot is CODE against the thermistor's temperature from the real-number model with the RTL, one reading every 0.05 C, at each corner. The lower plot is the range of the error (CODE + 60) / 2 - T within each 1 C band. Rounding to 0.5 C accounts for 0.25 C of it. The rest, at most 0.05 C on the sweep's grid, comes from the quantisation of the counts, the divider's truncation and the front end's residuals after the reference discharge. The offset-fitted error is 0.275 C at every corner, so a fitted offset would gain almost nothing.

![Ratio error of the transistors](ratio_error.png)

The ratio of the two discharge times against the ratio of the resistors, on the extracted cells, at each corner and supply. The ratio error is largest with the thermistor at 64 C, where the thermistor's discharge is shortest, so the trigger's delay and the pull-down's on-resistance weigh most.

## Logic

The conversion logic is synthesised onto sky130_fd_sc_hd and taken through the stock OpenROAD flow. The always-on timer is synthesised to kit cells for the transistor-level decks and has no flow of its own yet. It is timed at the kit's ss_n40C_1v35 and ff_n40C_1v95 Liberty corners, which cover the IP's 1.4 V and -6 C, with a 5 % derate and a 64 MHz clock. The counting path (synchronisers, counter and stop) is timed at the full rate; the divider and the search take two cycles a step and are two-cycle paths in the SDC. Each register group has its own kit clock gate, enabled only in its own steps, and every clock stops once VALID has risen.

| Figure | Value | Source |
|---|---|---|
| Die area | 206.1 x 206.1 um (42,473 um2) | ``flow`` |
| Standard cells | 1,677 instances, 132 of them flops, 13,945 um2, 34 % utilisation | ``flow`` |
| Routing DRC and antenna violations | 0 | ``flow`` |
| Worst setup slack, both corners, 64 MHz | 0.78 ns (slow corner, from the search's probe register into CODE[7], a two-cycle path) | ``flow`` |
| Worst hold slack, both corners, 64 MHz | 0.097 ns (fast corner, CODE[4] to its output) | ``flow`` |
| Routed TRIG net against the benches' load on TRIG | 2.42 fF routed (0.22 fF of it wire) against 3.10 fF in the benches | ``flow`` |

## Timer-mode blocks

Timer mode is built block by block and is not yet signed off as a whole. The figures below come from the CI run named under Electrical characteristics (``wake`` and ``ring``, schematic) and from `signoff sim` of the switch deck (schematic), which no row judges, so CI does not run it.

| Block | Figure | tt | ss_cold | ff_hot | Budget or row |
|---|---|---|---|---|---|
| lobtdc_wakeosc | interval against 125 ms, 1.4 and 1.95 V, -6 and 64 C | -4.5 to -0.3 % | +17.2 to +22.2 % | -24.9 to -21.7 % | within 40 % (stretch 10 %) |
| lobtdc_wakeosc | interval over mismatch, 10 samples at the corner's own supply and temperature | -13.6 to +16.7 % | +5.0 to +48.9 % | -30.5 to -9.4 % | within 40 % |
| lobtdc_wakeosc | start-up from a settled supply, after a 10 us and a 10 ms ramp | 0.91, 1.85, 6.20 ms | 1.15, 1.14, 8.32 ms | 1.47, 1.46, 5.80 ms | at most 5 ms |
| lobtdc_wakeosc | supply current at the corner | 7.9 nA | 5.9 nA | 11.3 nA | 15 nA at tt, 40 nA at ff, 64 C |
| lobtdc_ringosc | frequency, 1.4 and 1.95 V, -6 and 64 C | 38.7 to 41.8 MHz | 31.2 to 34.5 MHz | 47.1 to 49.9 MHz | 25 to 64 MHz |
| lobtdc_ringosc | supply current, 1.4 to 1.95 V | 5.6 to 12.5 uA | 4.1 to 9.4 uA | 7.7 to 17.0 uA | 20 uA at tt |
| lobtdc_switch | drop at 0.1 mA | 5.9 mV | 12.2 mV | 5.1 mV | 20 mV at ss_cold |
| lobtdc_switch | off leakage | 0.03 nA | 0.001 nA | 0.08 nA | 2 nA at ff, 64 C |
| lobtdc_switch | VDDS within 2 % of VDD after SLEEP falls, peak in-rush | 0.35 us, 1.5 mA | 0.95 us, 0.8 mA | 0.29 us, 1.5 mA | 2 us, 5 mA |

The wake-up oscillator's start-up after a 10 ms supply ramp is counted from the ramp's start, and its first regular edge comes at 0.94 to 1.0 V of supply, 5 to 7 ms into the ramp, so that case misses the 5 ms row; the locked row marks it out of reach, with its analysis and three recorded attempts. Over mismatch, one of the ten samples at ss_cold reads +48.9 % against the 40 % row, because the charge mirror and the comparator are built of small unit devices. The always-on timer synthesises to 218 kit cells with 42 flops and one latch. A whole-circuit reading in timer mode (bench/timer.sp) ran once at tt with `signoff sim`: the reading started 122.4 ms after TIMER rose and VALID rose 88.5 us later, but the run gave no code, because the deck read CODE past the end of its run, which it no longer does. The run takes about 16 CPU minutes on the transistor ring oscillator, and the deck is not yet in CI.

## Layout

The front end is drawn in Magic from the kit's device generators as one cell, lobtdc_frontend. The trigger, the precharge switch and the pull-down pair sit at the south-west foot of the array's SENSE strap. The analog ports face the pads on the west edge and the switch controls face the logic on the south edge. The trigger's row lies on the south edge itself, so TRIG runs about 4 um of metal 4 from the trigger's output to its pin and crosses no supply: the VSS bus is cut under that row, and VDDA reaches the trigger in metal 4 over its filter capacitors. The pull-down pair is one row of 26 fingers of 23 um, interdigitated ABAB in pairs of fingers as a dummy, (NTC NTC REF REF) x 6 and a dummy, with every source shared by one finger of each switch. The assembly has zero DRC errors in KLayout's and Magic's decks, matches its schematic in LVS and has a LEF abstract that covers every shape (``signoff run signoff/lobtdc_core.toml``). Magic's antenna check finds no violation on it (``make antenna``). The logic's size is the routed die of the ``flow`` bench.

| Port | Layer | Edge (from the lower left corner, um) |
|---|---|---|
| VDDA | metal 4 | west, y 16.2 to 18.8 |
| VSS | metal 3 | west, y 0 to 10, the end of the VSS bus |
| SENSE | metal 4 | west, y 35.6 to 43.6 |
| REF | metal 4 | west, y 51.7 to 56.7 |
| NTC | metal 4 | west, y 63.4 to 68.4 |
| PRE_B | metal 4 | south, x 17.3 to 17.9 |
| TRIG | metal 4 | south, x 30.7 to 31.0 |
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
| lobtdc_schmitt (leaf) | 68.2 x 30.8 | 2,104 |
| lobtdc_pulldown (leaf) | 16.0 x 26.9 | 430 |
| lobtdc_precharge (leaf) | 9.4 x 9.8 | 92 |
| lobtdc_logic (routed) | 206.1 x 206.1 | 42,473 |

![The assembled front end, lobtdc_frontend, drawn from the GDS of make layout by make layout-picture](layout_frontend.png)

![South-west corner of lobtdc_frontend (Schmitt trigger, precharge switch, SENSE bus and pull-down pair), drawn from the GDS of make layout by make layout-picture](layout_frontend_cells.png)

## Integration

**Pin loads.** Keep each analog pin (SENSE, NTC, REF) between 1 and 5 pF outside the IP, pad and board trace included; a pad alone is of the order of 1 pF. The ratio rows are judged at both ends of that range: every point with 5 pF on each pin, and the thermistor at 64 C with 1 pF. A lighter load is worse at 64 C, because the idle NTC pin follows SENSE through the thermistor during the reference discharge while the idle REF pin lags behind 100 kOhm during the short thermistor discharge, so a heavy load lengthens the reference discharge more and hides part of the trigger's delay. A heavier load costs more with a cold thermistor, because the idle pin charges through its resistor during each precharge and a larger load leaves it short of VDDA when the next discharge starts. That cost is small up to 5 pF and grows steeply beyond it.

**Reference resistor.** The code follows the ratio of the thermistor to the reference, so the reference's tolerance and drift enter the reading directly. The thermistor's resistance changes by B/T^2 per kelvin, 5.95 %/C at -6 C and 3.74 %/C at 64 C. A 0.1 % reference therefore costs at most 0.027 C (at 64 C), and a 1 % part up to 0.27 C. Its temperature coefficient counts likewise, over the board's temperature range.

**Decoupling.** The first precharge draws C x VDDA, 0.55 nC at 1.8 V, within about 1 us. Place at least 1 uF of ceramic decoupling at VDDA, which keeps that step under 0.6 mV, and let the regulator recover well within the 16 us precharge. The 2 mV rule applies from the rising edge of EN until VALID rises. The trigger has its own on-chip RC supply filter of about 5 ns, which removes clock noise only.

**Clock.** CLK is specified at 32 MHz, where the reference count is about 1,030 and the thermistor count at 64 C at least 130, which keeps the quantisation inside the transfer-error budget. The code does not depend on the exact frequency, because both counts use the same clock within about 130 us. A clock so far off that the reference count leaves 256 to 4095 makes every reading fail with 0x80. The logic is timed for up to 64 MHz. CLK enters the logic through one small AND gate enabled by EN, so a running CLK with EN low toggles nothing behind it, and every clock in the logic stops once VALID has risen.

**Trigger output.** TRIG enters the logic through one fixed buffer, a sky130_fd_sc_hd__buf_1, beside its TRIG pin on the logic's west edge. Place the logic so that this pin lies next to the front end's TRIG pin on its south edge: the benches allow 1 fF of route between the two pins, beside the buffer's input and the front end's own 3.3 fF of extracted wiring on TRIG. Every femtofarad more on TRIG slows the trigger's output edge and adds to the ratio error where the thermistor's discharge is shortest (64 C) and the trigger slowest (ss, 1.4 V), the worst point of the ratio rows.

## Stability and start-up

No block is a feedback amplifier or self-biased, so no stability or start-up row applies. The trigger's positive feedback is judged by its trip levels and its delay, which the trigger deck measures at both discharge slopes at every corner. Every whole-circuit run (``conv``) starts from a cold supply ramp with EN low, and checks that SENSE is below 10 mV and CODE is 0x80 just before EN rises.

## Open items

In the CI run named above, signoff/lobtdc_core.toml ended with SIGNOFF PASS and signoff/lobtdc.toml with SIGNOFF OPEN, because the timer-mode code and sleep-current rows have no bench in CI yet, the wake-up interval over mismatch is missed at ss_cold, and the wake-up start-up after a 10 ms ramp is missed and marked out of reach in the locked row, all listed in signoff/pending. Only SIGNOFF PASS is signed off. The items below are open. Each is listed in signoff/pending, which CI prints.

| Item | Status |
|---|---|
| Current with EN low at 64 C (stretch row) | 23.3 nA at ff_hot against 20 nA and 3.5 nA at ss_cold; no figure at tt (next item). CLK stops at the timer's input gate and the header switches the conversion logic off, so what remains is the front end's, the always-on timer's and the header's leakage. The row is a stretch row and gates nothing. |
| Trigger trip level at the skewed corner | VL/VDD reached 0.470 at fs, 1.4 V, -6 C (``make crossings`` on the four cells extracted one by one, before the front end was drawn as one cell), above the block budget of 0.45. No row is missed there, because a higher VL only shortens both discharges. |
| Idle run at tt in CI | The idle deck holds both macros as some 17,000 kit-cell transistors, and each of its runs takes 7.8 to 8.7 GB, over the 2.5 GB that a simulation run may take. The kernel's out-of-memory killer stopped the run at tt while the three ran at once beside the other benches, so CI has no figure there. |
| Row labels of the sign-off table | signoff's table labels the rows of lobtdc.toml "met on the schematic", although every run simulates the extracted front end. This is a fault of the sign-off command's report, listed as a tool item. |
| Timer mode | The wake-up oscillator, the ring oscillator, the switch and the always-on timer are built and checked block by block (Timer-mode blocks). The timer-mode code and sleep-current rows have no bench in CI yet. The wake-up interval over mismatch reads +48.9 % at ss_cold against 40 %. The wake-up start-up misses 5 ms after a 10 ms supply ramp (8.32 ms at ss_cold), and the locked row marks that case out of reach. |

The trigger also misses its own block budgets for delay (5 ns), crowbar current and trip shift at most corners and crossings. These budgets feed the ratio rows, which hold at every corner, supply, thermistor temperature and pin load that they judge.
