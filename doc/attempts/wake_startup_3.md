# wake_startup, attempt 3: low-threshold PMOS in the mirrors

## What was changed

On top of attempt 2, the PMOS of the charge and reference mirrors were
low-threshold devices, so that the mirrors conduct at a lower supply and the
oscillator could start earlier on the ramp.

## Figures

After the 10 ms ramp (wake bench, schematic; signoff sim and one plain
ngspice run of the same deck):

- tt: 8.83 ms
- ff_hot: 8.48 ms
- the settled period moved by -19 % and -38 % against attempt 2's.

## Why it was not kept

The start-up came later than with attempt 2, not earlier, at both corners
that were run, and the period moved far from its nominal 125 ms, which would
spend most of wake_interval's range. The mirrors were returned to standard
PMOS.
