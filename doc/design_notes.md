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

## Benches

**Comparison read as a redirect.** In an ngspice control block, ``>`` inside ``let`` is taken as an output redirect, so the conversion deck lost its code. The deck uses ``gt``.

**Idle deck too slow.** The idle deck first ran 8 us of the synthesised logic (1110 kit cells) with a 0.2 ns step and had not finished after 20 minutes. It now averages 32 cycles after 2 us and lets ngspice choose its step.

**Enable on a rising supply.** With EN raised 10 us after VDDA passed 1.4 V on a 10 mV/us ramp, the reference discharge saw a rising threshold and the code at 20 C read -24 instead of -20, with VALID high (``conv`` at tt, schematic, ``--at enable_early=1``). The EN rule now asks for a settled supply, and the conversion deck raises EN 10 us after the ramp ends.

**Ratio step too coarse.** With a 20 ns maximum step the ratio errors at the 64 C point scattered by up to 0.1 % between supplies. A 1 ns step agrees with a 0.5 ns step within 0.01 % and is used.
