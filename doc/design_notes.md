# Design notes

Each entry records a design failure met while building lobtdc, its cause and its fix.

## Precharge switch

**Thin settling margin.** A pfet_01v8_hvt of W = 30 um and L = 0.35 um left SENSE 20.7 ppm short of VDDA after 4 us at ss_cold. It spent about 1 us slewing in saturation at about 0.25 mA and then settled with a 300 ns time constant. W = 48 um and L = 0.3 um give 3.3 ppm (``precharge`` bench, schematic, ss_cold).

**Leakage read as zero.** The first deck read the off current with the wrong sign, because the current into the positive terminal of a holding source is +i(v). The sign was corrected.

**Leakage stuck at gmin times VDS.** Off currents read about 1 pA whatever the width, which is ngspice's default gmin of 1e-12 S across the device. The block decks set gmin=1e-15.

## Pull-down pair

**Leakage step at L = 0.25 um.** The nfet_01v8 model has a bin edge at L = 0.25 um, where the leakage at ff_hot jumps by about 20 %. L = 0.26 um stays inside the 0.25 to 0.5 um bin, where the leakage is near its minimum (about 1.1 pA/um at 0.9 V against 9.4 pA/um at L = 0.15 um).

**Worst Ron is not at ss_cold.** At 64 C and 1.4 V the loss of mobility outweighs the lower threshold, so Ron is 6.05 Ohm at ff_hot and 1.4 V against 5.28 Ohm at ss_cold. The Ron term of the ratio is therefore judged at ff_hot and 1.4 V too (``ratio`` bench at every corner and supply).

**Inline comments broke netgen.** A ``$`` inline comment is read by netgen as a parameter token. Size reasons are written after ``;``, which ngspice and netgen both accept.

## Schmitt trigger

**Threshold sweeps jumped.** DC sweeps of the trip level were not monotonic, because the trigger has several DC solutions near its thresholds and ngspice solved each point afresh. The trip levels are measured on transient discharges.

**Slow trip at ss_cold.** With minimum-length PMOS and a regular NMOS stack, the delay at ss_cold and 1.4 V was 342 ns and the trip level moved by 27 mV with the slope. VL is then about 0.47 V, below the NMOS threshold, so nothing held OUT low and the PMOS stack crept it up in weak inversion. nfet_01v8_lvt input devices and a wider input PMOS brought the delay to 31 ns.

**Long output PMOS.** A 2 um long output PMOS improved the ratio of currents between ff_hot and ss_cold but slowed regeneration to 58 ns at tt. It went back to 0.15 um.

**Coarse step hid the trip shift.** A 10 ns step put the trip levels 0.25 to 0.3 mV off, which is larger than the differences being compared. The trigger deck caps the step at 0.5 ns, within 0.02 mV of a 1 ns step.

**Filter resistor too large.** A 2.2 kOhm filter moved the trip level at ss_cold by about 1 mV with the slope. The resistor is now about 0.55 kOhm, and the filter's own share of the trip shift is -0.04 to -0.15 mV.

**No untripped point at ff_hot.** The jitter deck looked for an operating point with OUT below VDD/10 and found none at ff_hot, because the untripped output sits at 0.2 to 0.34 V near VL where the low-threshold NMOS stack fights the PMOS. The limit is VDD/4.

**Ratio missed at ss_cold.** With the first trigger the ratio at ss_cold, 1.4 V and a thermistor at 64 C read 0.543 % against 0.3 % (``ratio``, schematic). The trigger took 31 ns to switch there, which adds to both discharge times and does not cancel. Three sizings were tried, judged on that point: low-threshold input PMOS alone (0.278 %), a ratioed stack with a weak feedback PMOS (0.218 %, but VL/VDD reached 0.447 at 1.4 V), and the present one (0.232 %), whose wide xp2 and xn1 bring more current into OUT at the start of its edge and keep the output node small. The price is energy: the trigger now draws about 1.85 nJ a conversion at tt, and the front end 3.52 nJ against 4 nJ.

**Trip level taken at the wrong node.** The trigger deck first took the trip level at OUT and predicted 0.13 % for a sizing that the ratio deck read at 0.218 %. A slow OUT edge reaches the following buffer's threshold later at the slower slope. The trigger deck now takes its trip levels at the buffer output.

**Filter resistor as degeneration.** A 10 to 20 kOhm filter resistor put VH below VL at tt and doubled the trip shift. The filter keeps 0.55 kOhm.

**Energy after every trip.** xn3 and xn1 conduct after each trip until IN falls, and a faster trigger raised the conversion energy at tt from 2.56 to 3.69 nJ. A weaker xn3 (0.42/0.5) brought it to 3.52 nJ.

## Logic

**Truncated constant.** Verilator's lint rejected a 9-bit constant expression that overflowed. The precharge lengths became sized integer parameters.

**Unknown check too eager.** Icarus 13's $isunknown returned 1 on a fully known concatenation of the outputs. The testbench compares a reduction XOR against 1'bx instead.

**Cosim library misnamed.** vlnggen names its output after the first .v argument and wrote a file called .so. The wrapper is linked in as lobtdc_cosim.v and Verilator is told the sources are SystemVerilog.

**Cosim outputs zero before the first clock.** Verilator starts flops at 0 and d_cosim evaluates only on an input event, so the outputs read 0 until the first CLK edge. The conversion deck runs the clock from the start of the supply ramp, and the cosim test reads the EN-low state after the clock starts.

**Unconnected power pins.** Yosys treats empty cell modules as blackboxes, and add -global_input skips blackboxes, so the written netlist had no power pins. The cell stubs are read as plain modules, given their power ports, and only then marked as blackboxes.

**Isolation cells in synthesis.** abc mapped some gates to lpflow_isobufsrc. The lpflow and probe cells are excluded.

**Comment read as a pragma.** A comment beginning with the word Verilator in the wrapper was parsed as a pragma by vlnggen. It was reworded.

**Logic on transistors too slow.** A transient of the whole synthesised logic (1110 cells) did not finish in 20 minutes. Three causes were found: the model set-up grows faster than the netlist without ngspice's hsa behaviour (which signoff sets), the operating point of the whole logic is slower than a transient from a cold supply, and a 0.1 ns step forced the maximum step. The idle deck uses KLU, starts from zero with uic and lets ngspice choose its step up to 5 ns, and runs in about 9 minutes at one corner.

**CODE and VALID on one edge.** CODE and VALID changed on the same clock edge, so a host sampling CODE on the rising edge of VALID could take the old 0x80. CODE is now loaded one cycle before VALID rises, and the testbench counts a CODE that changes on the edge that raises VALID (one such reading for each whole reading on the earlier RTL).

**Clock gate with a plain AND.** A clock gate built as CLK AND EN gave 25 runt pulses when EN was raised and dropped at 32 phases of CLK (Icarus, ``test_reset``). The gate holds EN in a latch while CLK is high, as the kit's sky130_fd_sc_hd__dlclkp does, and synthesis maps it onto that cell.

**Gated logic never cleared in d_cosim.** With the clock gated, the Verilator logic kept its all-zero start with EN low, because no falling EN and no clock edge reached a flop. PRE_B and PD_REF sat at 0 and the cosim test read CODE 0x00. The cosim wrapper starts the core's EN high and lets it follow the pin from the first evaluation, which gives the clear its falling edge.

**Divider adders too slow.** The platform's full-adder chains ripple, and with them the divider's subtractions missed their two cycles at ss_n40C_1v35. The flow leaves adders to abc (ADDER_MAP_FILE is empty), which builds faster carries.

**State gate enable too deep.** The state register's gate was enabled where the next state differed from the state. That enable comes through the whole next-state logic and must settle before the gate's latch, which sits ahead of the tree. The enable is now a cheap superset of a state change (the low count bits all ones in a precharge, TRIG or the high count bits all ones in a discharge), and a clock without a change only reloads the same state.

## Layout

**Stale cell view broke the GDS.** A second ``make layout`` loaded the .mag saved by the first run, which names generated device cells that were never saved. Magic wrote an empty GDS and the script still reported success. Each cell's .mag is now deleted before the cell is drawn again, and both the script and the make target fail on an empty GDS.

**Lone gate contacts under minimum area.** The kit generator gives every finger a gate contact at each end, and a contact that is not wired is a 0.29 x 0.23 um metal 1 pad, below the metal 1 minimum area (94 errors in KLayout's deck for the pull-down pair, 8 for the precharge switch). The pull-down's pads are grown to 0.29 x 0.31 um, and the precharge switch's lower contacts are joined by a bar.

**Off-centre channel with one gate contact.** With only the top gate contact drawn, the generator moves the channel below the centre of the guard ring, so straps placed from the instance centre hit the gate pads of the Schmitt trigger (126 errors in Magic's rules). The channel centre is now computed with that offset.

**Wire load on the trigger output.** The first drawing of the Schmitt trigger ran the output tracks 0.4 um from IN and VSS and put 5.9 fF on OUT. Wider gaps bring it to 5.2 fF, which is still new load that the schematic did not carry. The trigger's delay at ss_cold rose from 11 ns on the schematic to 13.8 ns on the extracted cell (``schmitt`` at ss_cold).

**Ratio missed at a crossing on the extracted cells.** With ss transistors, low passives, 1.4 V and -6 C, the ratio at a thermistor of 64 C read 0.314 % against 0.3 % (``ratio`` on the extracted cells, ``make crossings``). Low capacitance makes that discharge the shortest, and the trigger took 13.7 ns to switch there. The drawn cell had added 5.2 fF on OUT, and the floorplan's 60 um route to the logic another 5 fF. The OUT node sets the trigger's regeneration at low supply, so the logic's TRIG input buffer is placed against the trigger's output (10 um of metal 2, 1 fF) and drives the long route itself. The delay at ss_cold fell from 13.8 to 11.7 ns, the ratio at that crossing to 0.268 % and at ss_cold, 1.4 V to 0.244 %. Widening xp2 to 5.5 um would gain about 0.5 ns more, and halving the OUT wiring inside the cell about 1 ns (both from runs of the schematic with the extracted wiring added). The case is kept as the corner ss_rc_low_cold of the drawn-core configuration.

**Ratio missed with pins lighter than 5 pF.** The ratio deck drove each pull-down from a step source into its buf_4, timed each discharge from that buffer's input, and put 5 pF on every pin. Driven as on silicon (the sequencer's kit flop on a clock through a clkbuf_4, the timer's isolation cell and its buf_4, TRIG into the logic's edge buffer and the first synchroniser flop) and timed from the flop's clock edge to TRIG at the synchroniser's input, the point ss_rc_low_cold, 1.4 V, thermistor 64 C read 0.368 % with 1 pF on each pin and 0.316 % with 5 pF, against 0.3 % (``ratio`` with `signoff sim` on lobtdc_core.toml, extracted front end, 1 ns step; 0.365 % with 1 pF at a 0.5 ns step and reltol 1e-5). About 20 ns lies between the clock edge and the synchronised TRIG there: 1.4 ns of flop and isolation cell, 2.8 ns of buf_4 into the 0.7 pF pull-down gate, the trigger on its slow input into 7.25 fF of wiring, and 1.3 to 1.7 ns of buf_2. The delay adds to both discharges and weighs five times more in the 4.7 us thermistor discharge. The old deck left the first 1.4 ns out, and with 5 pF pins the idle NTC pin follows SENSE through the thermistor during the reference discharge while the idle REF pin lags behind 100 kOhm during the short thermistor discharge, so the reference discharge grew more and hid about 0.05 points. The deck now drives the switches from the flops and carries cpin, and lobtdc_core.toml holds the row ratio_light_pins (1 pF) and the corner ss_nominal_cold (ss, 1.4 V, -6 C, nominal passives).

Each lever was first tried on a copy of the extracted netlist at that point with 1 pF pins (0.5 ns step, reltol 1e-4 or 1e-5):

| Change | Ratio error (%) |
|---|---|
| as drawn | 0.365 |
| TRIG wiring scaled by 0.5, 0.25 and 0 | 0.325, 0.304, 0.282 |
| pull-down drivers buf_8, buf_16 | 0.349 (1 ns step), 0.333 |
| buf_16, TRIG wiring halved | 0.293 |
| the same, TRIG into buf_1 in place of buf_2 | 0.284 |
| the same, TRIG straight into the synchroniser flop | 0.274 |
| the same with buf_2, xn2 or xp2 halved | 0.309, 0.310 |
| the same with buf_2, xp3 0.45 um | 0.302 |
| the same with buf_2, xp1 and xp3 1.15 times | 0.284 |
| buf_16, TRIG wiring at a quarter, buf_1 | 0.263 |
| the same with half the OUT junction of xn2 and xp2 | 0.249 |

The drawn fix takes each lever that costs nothing elsewhere. The timer's pull-down drivers are buf_16, which add about 0.4 nA of leakage at ff_hot (kit cells alone, 0.22 and 0.31 nA against 0.05 and 0.07 nA for buf_4). The logic's TRIG buffer is a buf_1, which switches earlier than a buf_2 on the trigger's slow edge although its input is 0.4 fF larger. In the trigger cell the two feedback devices sit between the two output drains, and one metal 2 bar across the row joins the drains and the feedback gates, so the OUT tracks above and below the row and the link between them are gone; xn2 and xp2 are two fingers each round a shared OUT drain, which halves the OUT junction. OUT then carries 2.73 fF of wiring in the cell against 5.2 fF (Magic, lone cell). The assembly puts the trigger on the south edge, cuts the VSS bus under its row, and brings VDDA to the trigger over its filter capacitors, so TRIG runs 4 um of metal 4 to the edge and crosses no supply: 3.33 fF of wiring on TRIG against 7.25 fF. Finally xp1 went from 1 to 1.15 um (0.282 to 0.273 % at the point, 16 ns step cap, and front-end energy at tt from 3.68 to 3.82 nJ; 1.1 um gave 0.279 %). The point then read 0.274 % in `signoff sim` of the whole lobtdc_core.toml ratio bench (16 ns step cap), and 0.275 % with the deck's 8 ns cap in the clean-clone CI run of commit 816ed94. Left out: TRIG straight into the synchroniser flop, because the flop's clock edges would kick charge into the trigger's output while it regenerates; xp1 and xp3 together 1.15 times, whose energy at tt read 3.90 nJ against 4 nJ; xp3 wider (0.286 and 0.293 % at 1.3 and 1.6 times), worse because the trip level falls while the feedback weakens.

**Trip level high at the skewed corner.** VL/VDD reaches 0.469 at fs, 1.4 V, against the block budget of 0.25 to 0.45, and 0.388 at sf (``make crossings``). VL follows the standard-threshold feedback PMOS xp3 against the low-threshold xp1, whose thresholds do not track across the skewed corners. No row is missed there, because a higher VL only shortens both discharges, so it is listed in signoff/pending.

**Capacitance between the plates of each MIM unit.** Magic's extraction puts 79 fF between the plates of one 30 x 30 um unit on top of the kit's device model, 13.8 pF on SENSE for the array (4.6 %). It cancels in the ratio but lengthens both discharges and the precharge energy. It is not wiring: about 13.0 pF of it is Magic's metal 4 over metal 3 rule applied through the capacitor's top plate. It is kept as extracted, as a stated conservative bias of about 4 % on C, because the sign-off extraction is the judge, and the model takes its C from a measurement on the extracted SENSE node.

**Resistor implant lost in the assembly.** The first drawing of lobtdc_frontend failed LVS with a res_generic_po in place of the trigger's res_high_po. Magic writes the high-resistance poly implant (rpm, 86/20) of a generated resistor cell only in the first GDS that one run writes, and the trigger's own GDS had been written earlier in the same run. ``make layout`` now runs Magic once for each cell it writes, and the layout script refuses to write the trigger and the assembly in one run.

**Wide metal beside narrow straps.** The fingered filter capacitors' metal 1 plate is wider than 3 um, so it needs 0.28 um to the gate-contact bar, and the first drawing had 0.16 um (15 errors in KLayout's deck, 699 in Magic's). The plate now stops 0.15 um short of the channel edge. Likewise the assembly's VSS metal 3, widened past the pull-down's ends, needs 0.4 um to the drain straps, so it starts 1 um from them.

**Antenna on the trigger's gate.** With SENSE taken from the array's metal 4 down to the trigger's IN track before it met the precharge switch's drain, Magic's antenna check marked 1347 errors on metal 4: SENSE joins about 150,000 um2 of metal 4 to 8.5 um2 of gate. The trigger's IN track now meets the switch's SENSE strap on metal 2, and only then climbs to metal 3, 4 and 5, so the gate always sees the drain diffusion first. ``make antenna`` (run by ``make test``) reads 0 violations on the assembly.

**Hard-coded pull-down coordinates.** The pull-down's pitches, strap spans and ring contacts were typed in for L = 0.26 um, and a length of 0.3 um shorted PD_NTC to PD_REF in LVS. Every size now comes from layout/sizes.tcl, which tests/test_sizes.tcl holds to the schematics, and every offset from the device parameters and the generated instance's edge. tests/test_pulldown_length.tcl draws the pair at 0.3 um in a copy and requires DRC and LVS to pass.

**Extracted pull-down slow to simulate.** With the pull-down pair drawn as 94 fingers of 6 um, the extracted front end held 141 transistors, one for each finger, against about 25 in the schematic, and a ratio run at tt with the thermistor at 64 C took 54 s against about 10 s on the schematic, at the same 77,300 time points of the 1 ns step. With the pair's fingers replaced by the schematic's two devices in the same netlist it took 23 s, so the fingers cost more than half of every front-end bench and of CI. The pair is now 26 fingers of 23 um, each diffusion joined to its strap by a column of via1 cuts, with the VSS strap a quarter of each half finger; the same run takes 27 s (ngspice on one core, extracted assembly). At ss_cold, 1.4 V, thermistor 64 C, the ratio error read 0.2626 % with 94 fingers and 0.2635 % with 26 (``ratio`` at that point, extracted assembly, single via1 contacts then).

**Pull-down pair not common centroid.** The pair is interdigitated ABAB in pairs of fingers, a dummy, (NTC NTC REF REF) x 6 and a dummy, and is not common centroid: the thermistor switch's centroid sits one pair of fingers (1.1 um) west of the reference switch's. A gradient along the row therefore still reaches the two switches unequally.

**Pull-down deck without its cell.** With the assembly alone listed in signoff/lobtdc.toml, the pull-down deck stopped at "unknown subckt ... lobtdc_pulldown", because signoff supplied lobtdc_frontend alone. The model bench's charge deck names lobtdc_cap alone in the same way. The pull-down pair and the array are now listed beside the assembly, each extracted from its own GDS, and the assembly is still extracted whole. The crossings configuration lists the pull-down pair likewise.

**Trigger's filter node in the model bench.** In the flat extraction of the assembly the trigger's filter node is xdut_ref.xtrigger_vf, and signoff renames the probe xdut_ref.xtrigger.vf to match in a plain deck and its measure include. The model bench builds its own trigger deck from the same files, where nothing renames the probe, so that deck stops at "RHS db(v(xdut_ref.xtrigger.vf)) invalid" at every corner. A label in the layout cannot mend it, because the flat netlist has no level between the front end's instance and the node. The model bench must rename the node as signoff does before it runs a deck, and until then it gives no figure.

**Pin-load fault lost with the wire loads.** tests/faults/ntc_pin_load_slip.patch planted its fault in the estimated wire load on the NTC pin in spice/lobtdc_frontend.spice. Those loads were removed when the front end was drawn, so the patch no longer applies, and the fault needs a new place in the drawn front end.

## Benches

**Comparison read as a redirect.** In an ngspice control block, ``>`` inside ``let`` is taken as an output redirect, so the conversion deck lost its code. The deck uses ``gt``.

**Clock power with EN low.** The idle deck measured 56 uA at tt and 64 C (``idle`` at tt, schematic), almost all of it in the logic, because CLK kept toggling the clock pins of all 117 flops while EN was low. With the clock gated by EN it read 1.47 uA, and 0.30 uA once the bench's own clock and enable drivers were moved to a supply of their own, since they stand for the hub. What remains is mostly the clock gate's CLK input toggling, against a stretch limit of 20 nA.

**Conversion bench ended too early when cold.** The conversion bench stopped at EN + 200 us, so a thermistor at -6 C at ss_cold (208 us from EN to VALID) would end with no code. The run length now follows the slowest discharge of both resistors, and that case reads -72 as it should (``conv`` at ss_cold, ``--at tntc=-6``, schematic).

**Enable on a rising supply.** With EN raised 10 us after VDDA passed 1.4 V on a 10 mV/us ramp, the reference discharge saw a rising threshold and the code at 20 C read -24 instead of -20, with VALID high (``conv`` at tt, schematic, ``--at enable_early=1``, with the first trigger sizing). The EN rule now asks for a settled supply, and the conversion deck raises EN 10 us after the ramp ends.

**Ratio step too coarse.** With a 20 ns maximum step the ratio errors at the 64 C point scattered by up to 0.1 % between supplies. A 1 ns step agrees with a 0.5 ns step within 0.01 % and is used.

**Planted fault lost with the layout.** The first planted circuit fault entered the thermistor pull-down with a tenth of its width in the schematic alone. Once the benches simulate the extracted cells, such a patch changes no simulated netlist and only breaks the layout's match. The circuit fault now sits in lobtdc_frontend, which stays a schematic (the NTC pin's wire load entered in picofarads), and the layout fault is a drawing slip that LVS catches.

**Stop and alter lost the step sources' breakpoints.** A one-transient ratio deck that paused as TRIG rose and rewrote the PWL step sources with ``alter`` moved the 64 C thermistor time by 0.006 to 0.019 % against the two-run deck (tt, ss_cold and ff_hot, schematic), because the rewritten edges are not breakpoints of the running transient. The deck opens the reference switch at a fixed time instead.

**Reference switch held past TRIG.** The ratio deck ran the reference discharge once to find TRIG and then reran the whole sequence with the reference switch opened three cycles after it. It now runs one transient, opens the reference switch 50 us after it closes, past the slowest reference discharge of the crossings (36.4 us), and stops once TRIG has risen in the thermistor discharge. At -6 C the idle NTC pin (523 kOhm and 5 pF) follows SENSE down while the reference switch is held, so it starts the second precharge lower, and the thermistor discharge is up to 0.0052 % shorter, which moves the ratio error by at most 0.0052 percentage points. Opening the switch at the old deck's time gives the old figures within 0.0011 %, and opening it after 40 and 45 us gives up to 0.0033 and 0.0046 %, so no fixed time past the slowest discharge meets 0.002 % at -6 C. The table compares the discharge times with the old deck's (schematic, 1 ns step, ngspice on one core each, the two decks run side by side).

| Corner | Thermistor | Reference time change (%) | Thermistor time change (%) | Two runs (s) | One transient (s) |
|---|---|---|---|---|---|
| tt | 64 C | 0.0000 | 0.0000 | 21.5 | 10.2 |
| ss_cold | 64 C | 0.0000 | 0.0000 | 21.8 | 10.2 |
| ff_hot | 64 C | 0.0000 | 0.0000 | 20.9 | 10.2 |
| tt | -6 C | 0.0000 | -0.0029 | 69.9 | 28.9 |
| ss_cold | -6 C | 0.0000 | -0.0052 | 67.8 | 30.5 |
| ff_hot | -6 C | 0.0000 | -0.0023 | 74.5 | 28.4 |

**Ratio step.** Only the 1 ns step at the default tolerances reproduces the two-run deck. On the drawn front end's schematic at 64 C, a 0.5 ns step reads the thermistor time 0.014 to 0.020 % longer and a 2 ns step moves it by up to 0.033 % (tt, ss_cold and ff_hot). A converged run (0.25 ns with reltol=1e-4 and trtol=1, which agrees with 0.25 ns at the default tolerances within 0.001 %) reads it 0.027 and 0.030 % longer at tt and ff_hot, and the reference time 0.005 and 0.002 % longer. Both decks therefore read the ratio error at 64 C 0.02 to 0.03 percentage points low. A 1 ns step with reltol=1e-4 comes within 0.005 % of the converged run in about the same time, and a 0.25 ns step within 0.001 % in about 3.5 times the time. Either moved the ratio figures, so the deck kept the two-run deck's numerics until the switches were driven from the sequencer's flops (next entry).

**Ratio step for the flop-driven deck.** With the sequencer's flops, the isolation cells, the buf_16 drivers and the synchroniser flop in the deck, it holds about 300 kit transistors against 83, and each time point cost 2.2 ms against 0.35 ms, so a 1 ns step took 170 s at thermistor 64 C and about 8 minutes at -6 C. The 1 ns step at default tolerances also read 0.002 to 0.008 points off a converged run, in either direction, at ss_rc_low_cold, 1.4 V, thermistor 64 C. The deck now lets the truncation error set the step with reltol 1e-5 and trtol 1 under an 8 ns cap. At that point, on a drawing before the trigger moved to the south edge, it read 0.2915 % against 0.2917 % at a 0.25 ns step (reltol 1e-5, trtol 1), 0.2915 % at 0.5 ns (reltol 1e-4) and 0.2998 % at 1 ns with the default tolerances, and at -6 C -0.0546 against -0.0550 % at a 2 ns step (ss_cold, 1.4 V) and -0.0276 against -0.0274 % (ff_hot, 1.95 V); a run takes 35 to 50 s at 64 C and 85 to 135 s at -6 C with eight at once. A 16 ns cap stepped over TRIG's edge in the reference discharge at tt, 1.95 V, 64 C and read 0.126 % against 0.081 % at 2 ns, so the cap stays at 8 ns.

**Circuit fault lost with the drawn assembly.** The planted circuit fault entered the NTC pin's wire load in picofarads in lobtdc_frontend. The drawn assembly has no estimated wire loads, so the patch no longer applied, and the benches now simulate the extracted front end, which a schematic patch does not change. It was also caught only by the ratio rows, the longest benches after conv. The circuit fault is now the precharge switch lengthened to 3 um in the size table and the schematic. The model bench's ratio row catches it at tt (0.072 percentage points) and at ss_cold (about 61) on the schematic, in about 75 s a corner, and at tt on the extracted front end (0.103 against 0.035 without it), where the bench takes about 5.4 minutes a corner, 4 of them in the trigger deck.

## Model

**C counted the idle REF pin.** The first charge measurement on SENSE, with every switch off, counted the REF pin's 5 pF through the reference resistor, and C came out about 1.6 % above what the reference discharge sees, because the pull-down holds REF at VSS during that discharge. The ``model`` bench now measures the charge that enters SENSE apart from the current in the reference resistor's branch, and the agreement is within 0.01 % at every corner (``model`` at tt, ss_cold and ff_hot, extracted cells).

**Trip level and delay in one figure.** The trigger deck takes its trip level where the following buffer switches, so its VL at the reference slope already holds the trigger's delay. The ``model`` bench separates the two from the trip levels at the reference and 64 C slopes, and adds the PD_REF driver's delay, which the transistors' reference time includes. The split moves the agreement by less than 0.03 %.

**Driver delay from the compared deck.** The model took the PD_REF driver's delay from the transistor reference discharge that its reference time is compared with. The pull-down deck now steps the reference switch of a separate front end on, with REF swinging from VDDA as it does when the reference discharge starts, and times the driver from its input to the gate (0.95 ns at tt, 2.26 ns at ss_cold, 0.86 ns at ff_hot, schematic).

**Agreement judged where t_d and Ron hardly act.** The reference discharge lasts about 30 us, so t_d (5 to 12 ns) and Ron (4 to 5 Ohm) move it by under 0.05 %, and model_agreement would pass a model with t_d ten times too long. The model bench now also runs the ratio deck with the thermistor at 64 C, where the discharge lasts 5.8 us, and compares the transistors' signed ratio error with the model's for the same resistances. The difference reads -0.034, -0.032 and -0.043 percentage points at tt, ss_cold and ff_hot (schematic, about 72 s a corner), against 0.05, and -0.035, -0.017 and -0.018 on the extracted front end (about 5.5 minutes a corner). At ff_hot the 1 ns step alone moved it by 0.016 points when the reference switch opened 10 us earlier, so its margin there is thin. With t_d ten times too long it reads -0.67 at tt, and with Ron three times too large -0.069 (bench runs on copies of the model bench). By the same arithmetic, a model without Ron would still pass (-0.017 at tt), and one without t_d fails at ss_cold alone (+0.14).

**MIM units from a cell that the extraction flattens.** The model gathered its MIM units from the netlist's lobtdc_cap, which a flat extraction of the drawn front end no longer holds. It now follows the front end's hierarchy down to the kit's MIM devices and takes the largest group that shares both plates, 165 units from SENSE to VSS on the schematic. Other MIM units are counted and left out.

**Trigger probe lost in the flat front end.** The model bench runs the trigger deck on signoff's netlist directly, and the deck's measure include reads the filtered supply as v(xdut_ref.xtrigger.vf). The extracted front end is flat and names that net xtrigger_vf, so ngspice stopped on the probe and the bench gave no figure. When the front end in the netlist is flat, the bench now copies the deck's own include files in and renames such probes as the extraction names them (``model`` at tt, extracted front end).

## Logic bench and flow

**Counts read after the power-down.** With both macros in the logic bench, the first timer-mode cases read the conversion logic's counts as 0, because the timer clears and switches off the conversion logic four ring cycles after the capture, before the bench looked. The bench now keeps the counts as VALID_C rises, in host mode as well (``logic`` with `signoff sim`).

**EN_C raised with the clock edge.** The timer first raised EN_C on the rising edge of CLK that ended the host delay, so in Verilator EN_C and the gated clock rose in the same evaluation, the conversion logic took that edge as a clock edge of its own, and PRE_B fell for two cycles as EN_C rose (``test_cosim``). In silicon the conversion logic's input gate would pass a pulse cut short by the timer's clock-to-output delay. EN_C now rises on the falling edge of CLK after the delay, so the gate passes whole pulses.

**CODE not cleared in the cosim model.** With both macros behind one wrapper, CODE read 0x00 before the first reading, because Verilator starts every flop at 0 and the timer's shared clear was low from the start, so its clear to 0x80 never saw an edge. The wrapper walks both macros through their clears over the first three input events, with EN low, then high, then following its pin (``test_cosim``).

**String case in Icarus.** Icarus 13 mis-ran a case statement on strings in the logic bench, printed "VVP ERROR" and carried on. The bench uses if chains, and ``bench/logic.tcl`` treats any simulator error line as a broken run.

**Threshold table as a ROM.** The stock flow's synthesis read the generated threshold table as a ROM and stopped at its memory limit. SYNTH_MEMORY_MAX_BITS is raised to 8192, and the table is mapped to gates.

**Untimed synchroniser inputs.** With no input delay on EN and TRIG, OpenSTA left the clock gate's latch input and the first TRIG synchroniser flop untimed. Both inputs get a zero input delay, a 5 ns bound on wire and buffer delay, and no hold check.

**Routing congestion on the lower metals.** At the stock layer adjustments the first detailed routing pass had about 1,500 violations, mostly metal 1 shorts. Derating metal 1 by 0.5 and metal 2 by 0.4 for global routing, at 30 % core utilisation, routes with no violation, and the whole flow took about 4 minutes on 4 cores. Under ``signoff sim`` the flow gets one core, and the OpenROAD flow then takes about 10.5 minutes.

**Logic energy ten times the front end's.** The first routed logic drew 37.2 nJ in a reading at 20 C, against 3.7 nJ for the front end (``flow`` bench, typical Liberty). About half was the clock, and the dummy loads that the clock tree builder adds for balance took about a tenth. The tree is now built without them, which gives 34.6 nJ with no loss of slack. The flops' own clock pins remained the largest share, since 118 flops were clocked for every cycle of a reading.

**Flops clocked through the whole reading.** With one clock for every register, the flops' clock pins and the tree took most of the 34.6 nJ. Each register group now has its own kit clock gate, enabled only in its own steps, one gate stops every clock once VALID has risen, and CLK enters through one AND gate on EN. The clock tree is built from clkbuf_1 and clkbuf_2 without delay buffers. The routed logic then draws 5.77 nJ in a reading at 20 C, of which 3.67 nJ is the clock tree and its gates and 1.38 nJ the counter (``flow`` bench on its own, typical Liberty, 99.98 % of the pins annotated).

**Negative internal power.** OpenSTA's instance power report gives some cells a negative internal power, and the instance parser took no sign, so it stopped on those lines. The parser now reads a signed number.

**Stray bracket in the TRIG report call.** The flow script closed one bracket too many in its call of the TRIG net parser, which then looked for a net named TRIG] and stopped the flow after the power report. The bracket was removed.

**TRIG load read from an estimate that is gone.** The flow compared the routed TRIG net with the benches' load, which it took as the kit buffer in the decks plus the 1 fF wire estimate on TRIG in lobtdc_frontend. The drawn front end has no wire estimates, so the check would have read no load there and stopped the flow. The 1 fF route from the front end's TRIG pin to the logic's edge buffer is now a capacitor in the conversion, ratio and idle decks, and the flow reads the load from the decks alone (2.73 fF against 2.13 fF routed, ``flow`` at tt with `signoff sim`).

**Longest bench started last.** In the first clean-clone CI run with the drawn front end, signoff started the flow bench, the longest single run (about 16 minutes on one core), after every other bench, and it ran alone for the last ten minutes. The benches are now listed longest first in signoff/lobtdc.toml, and the two configurations run at once.

**Self-clearing power request.** The always-on macro first cleared its power request with a flop on the ring oscillator's clock, which the request in turn cleared, and Yosys reported the pair as a logic loop. The request now toggles on the wake-up clock at each interval's end, and the ring oscillator's clock acknowledges it by copying it once the reading is done, so the power is on while the two differ and neither flop clears the other.

**Clears not seen from initialised inputs.** In Icarus the timer testbench first started TIMER and EN at 0 by initialisation, which gives no falling edge, so the flops with asynchronous clears stayed at X and every output was unknown. The testbench now starts both at X and drops them 1 ns later, as a supply ramp with both inputs held low does.

**Idle run stopped out of memory.** With both macros on transistors, the conversion logic behind the switch and both oscillators, an idle run takes 13 minutes at tt on its own. In the clean-clone CI runs the run at tt ended with exit code -9 and the stretch row had no figure there. That was first read as signoff's time limit, and the bench was given 30 minutes a run, which did not help: the kernel's log shows its out-of-memory killer stopping an ngspice run that held 7.8 GB, while the three idle runs ran at once beside the other benches on the machine's 23 GiB. The run's memory is not cut yet, and signoff/pending lists it.

## Block decks

**A missing analysis read another's vectors.** When the trigger and precharge decks' arithmetic moved into measure includes, a precharge run with the operating point alone printed cap_pf = 0, because a vector of the same name was found in another plot. Each include now opens an empty plot first and names the plot of each analysis, so a missing analysis gives no figure.

**Block decks lost their cells with the assembly.** Once the front end is drawn as one cell, signoff supplies lobtdc_frontend alone, because a listed parent hides its children, and a deck that names lobtdc_schmitt or lobtdc_precharge would find no cell. The trigger, jitter and precharge decks now drive the trigger and the precharge switch through the front end's own ports, with the other switches held off by kit buffers. The trigger then sees the array and the wiring of the drawn SENSE node instead of an ideal 300 pF, so the model can no longer take the discharge slopes from the deck's resistor and capacitor values. The trigger deck measures both slopes where IN crosses each trip level, by a central difference over 40 ns, since ngspice's meas has no working derivative (``deriv`` reports that it is not supported), and the jitter deck takes its slope and discharge time from its own transient in the same way.

**Trigger deck ran past its last crossing.** The trigger deck ran every corner to 48 us, the slowest corner's reference discharge, although its last crossing at tt comes at 31 us, and the model bench runs it at every corner and again for each of the two planted precharge faults. The deck now stops 100 ns after the reference trigger's buffer has switched, and runs the rail's AC sweep ahead of the transient, because a sweep run after a paused transient left the measures without its time vector. That saves about a third of the time steps, since the reference trigger switches at about 31 us at tt and 29 us at ff_hot. Every figure of the deck at tt, and every figure of the model bench at ff_hot, is unchanged to the printed digit, and the trigger deck now takes 95 s at tt and 97 s inside the model bench at ff_hot (``schmitt`` and ``model`` with `signoff sim`, extracted front end, ngspice on one core each).

## Power switch

**Leakage read from trapezoidal ringing.** The first switch deck read 0.62 nA of off leakage at tt and 1.03 nA at ff_hot, but an operating point with SLEEP high and VDDS at 0 V gave 0.07 nA. The trapezoidal rule left microamperes of alternating capacitive current in the supply branch long after SLEEP rose, and the window average kept part of it. The deck now integrates with the gear method and reads 0.079 nA at ff_hot, as the operating point does (``switch`` with `signoff sim`, schematic).

**Main header turned on too fast.** With a 0.42/6 um pull-down on the main header's gate, the main header's turn-on set the in-rush: 2.45 mA at tt and ff_hot, and 3.32 mA at ss, 1.95 V and -6 C. The gate passed the header's threshold within a few tens of ns, while VDDS was still 0.6 to 0.7 V below VDD. A pull-down of 12 um length takes the gate from 90 % to 10 % of VDD in about 165 ns, which gives 1.54 mA at tt and ff_hot and 2.09 mA at ss, 1.95 V, and lengthens the rise at ss_cold from 0.86 to 0.95 us.

**Cell not found by the deck.** The first switch run stopped on an unknown subcircuit lobtdc_switch, because signoff supplies a cell only where the deck includes its file. The deck includes spice/lobtdc_switch.spice, as the front-end decks include theirs.

## Ring oscillator

**Low-threshold PMOS below its length range.** A low-Vt PMOS at L 0.15 um stopped ngspice with no valid model name, because the kit's pfet_01v8_lvt starts at L 0.35 um. The inverter PMOS are 0.35 um long.

**Supply not passed into the control section.** ``{vdd}`` inside ``.control`` is not substituted, so every measure of the first ring deck failed. The deck passes it with ``.csparam``.

**Frequency barely followed the charge current.** Raising the charge current by 12 % gave only 3.5 % more frequency, because the wide low-Vt inverter PMOS loaded the trip node and its fall on the quarter-current sink took about 3.5 ns of each stage. Halving that PMOS to 0.42 um gave 12 % more frequency and cut the current at tt from 17.4 to 13.1 uA. A feedback NMOS on the trip node fought the trip PMOS at each reset (about 23 MHz, twice the current), and a longer inverter NMOS cost 20 % of frequency for 1.3 uA, so neither was kept.

**Period scatter from the charge tolerance.** The period scattered by up to 6 % from cycle to cycle under trapezoidal integration and 0.4 % under gear, and the settling figure was wrong by up to 1.4 %, because ngspice's default charge tolerance of 10 fC is larger than a stage's charge of about 7 fC. The ring deck uses gear with chgtol=1e-16, where the period repeats within about 0.03 % and agrees with a 20 ps trapezoidal reference within 0.1 % (``ring`` with `signoff sim`, schematic). A 50 ps step cap cost about 170 s a run and was dropped for the error control.

## Wake-up oscillator

**Mirror ratio by width.** The reference branch's PMOS was first 2 um wide and the charging PMOS 1 um, for a 2:1 mirror. The two widths fall in different model bins, so the ramp got about 2.3 nA instead of 1 nA and the period was 0.40 ms. Every ratio is now made of identical unit devices (PMOS 1/4 um, NMOS 2/2 um).

**Trapezoidal ringing on slow nodes.** With a 1 us maximum step, trapezoidal integration rang on the slow nodes, and the mean current at tt, 1.95 V read 22 nA against 10 nA with gear integration. The wake deck integrates with the gear method.

**Reset released too early.** At ss_cold, 1.4 V the ramp's reset came from the weak NAND, so the ramp was released before the output buffer finished its edge. The ramp kept resetting and OUT never rose. The reset is taken from the buffer's last internal node, so the pulse spans the whole chain.

**Logic PMOS leakage.** Standard pfet_01v8 at L 0.15 um leaks about 22 nA/um at ff, 64 C, which gave 98 nA of quiescent current at 1.95 V. The oscillator's logic PMOS are hvt (about 12 pA/um), and the current there is 11.3 nA.

**Edge not resolved.** A time step spanning the OUT edge made edge_ns read 332 ns, and later 20.3 ns at tt, 64 C, 1.4 V. With trtol=1 and reltol=1e-4 it reads 0.13 to 0.32 ns. Under-resolution only overstates the rise time.

**Edge count rounding.** The edge count computed as a mean times N came out at 10.9999, so only ten of eleven edges were kept, and one period read -34.8 % at tt, -6 C, 1.4 V on the 10 ms ramp. The count is rounded.

**Kick too weak on a slow ramp.** On a 10 ms ramp at tt, -6 C, 1.4 V the armed node floated up to about half of VDD, the start-up kick weakened, and the reference started only at 1.19 V. A 75 fF MIM from armed to ground holds it low.

**Start-up after the 10 ms ramp, three attempts.** wake_startup counts from the start of the supply ramp, and 5 ms into a 10 ms ramp the supply is only 0.7 to 0.98 V, while the oscillator's first regular edge comes at 0.94 to 1.0 V. Without a capacitor on armed the start-up read 7.72 ms at tt. With the 75 fF MIM it reads 6.20 ms at tt, 8.32 ms at ss_cold and 5.80 ms at ff_hot, the committed design. Low-threshold PMOS in the mirrors gave 8.83 ms at tt and 8.48 ms at ff_hot and moved the period by -19 % and -38 %, so they were not kept (``wake`` with `signoff sim`, schematic, and one plain ngspice run for the third). The row stays in signoff/pending with these figures.

## Series resistance of the discharge path

Extraction is capacitance only, so the metal between the capacitor and the pins is not simulated. Its resistance is taken here by hand from the kit's sheet and via resistances (metal 1 and 2 at 0.125, metal 3 and 4 at 0.047 and metal 5 at 0.0285 Ohm per square; via 4.5, via3 3.41 Ohm a cut) and from the widths and lengths that layout/core.tcl draws. A strap that collects or delivers its current evenly along its length counts as a third of its resistance when it is fed from one end, and a twelfth when it is fed from both.

| Part | Drawing | Resistance |
|---|---|---|
| SENSE row straps | 15 rows of metal 4, 3 um wide and 351 um long, fed along their length | 0.12 Ohm |
| SENSE strap | metal 4 and metal 5, 15 um wide each and 503 um long, tapped 43 um from its south end | 0.18 Ohm |
| SENSE bus | metal 5 (107 um) and metal 4 (100 um), 8 um wide, to the SENSE port | 0.23 Ohm |
| VSS sources | 12 source columns that carry one switch's current, each a via1 column of about 17 cuts and 8.6 um of 0.23 um metal 1 each side of the strap, fed along its length | 0.07 Ohm |
| VSS strap | metal 2 and metal 3, 5.75 um wide each and 16 um long, fed from its east end, because the bus is cut under the trigger and the west riser reaches the array only through the strap | 0.03 Ohm |
| VSS return | the 25 um metal 3 plate east of the pair, the 6 um east riser down to the VSS bus and the 10 um bus to the array's frame | about 0.55 Ohm |
| array frame | metal 3 fill between the bottom plates | about 0.1 Ohm |
| common to both discharges | | about 1.28 Ohm |
| pin strap (NTC or REF) | metal 4, 5 um wide and 15 um long, to the port | 0.14 Ohm |
| pin landing | via3 array of about 380 cuts, 8 um by the drain strap's 7.7 um | 0.01 Ohm |
| drain strap | metal 2 and metal 3, 8 um wide each and 16 um long, fed from one end | 0.02 Ohm |
| drain columns | 6 drain columns, each a via1 column of about 24 cuts, and 14.9 um of 0.23 um metal 1 below the strap, fed along its length | 0.22 Ohm |
| each branch | | 0.39 Ohm |

Each discharge then runs through about 1.67 Ohm of metal besides its switch, and the ratio reads high by 1.67 Ohm x (1/R_ntc - 1/R_ref). That is +0.007 % at a thermistor of 64 C (19.2 kOhm), -0.0004 % at 20 C and -0.0014 % at -6 C (523 kOhm), against about 0.02 to 0.04 % at 64 C before the VSS strap was doubled in metal 3 and the SENSE strap was widened from 5 um of metal 4 (4.7 Ohm end to end). With the pull-down drawn in 46 fingers of 6 um, the sum was 2.0 Ohm: its straps were then 53 um long and 1.6 um wide, with one via1 a diffusion column, and its columns were short. The cut in the VSS bus under the trigger, which keeps TRIG short, took the west riser out of the return path and added about 0.1 Ohm, or 0.0004 %. The ratio rows' figures on the extracted front end leave this term out. Their worst point, at ss_rc_low_cold, 1.4 V and a thermistor of 64 C with 1 pF pins (ratio_light_pins, error positive), read 0.275 % in the clean-clone CI run of commit 816ed94 (signoff/lobtdc_core.toml, extracted front end), so the term brings it to about 0.282 %, within the 0.3 % limit.
