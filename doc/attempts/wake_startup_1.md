# wake_startup, attempt 1: the oscillator as first built

## Why the row is out of reach after the 10 ms ramp

wake_startup counts from the start of the supply ramp to the wake-up
oscillator's first settled period, and must be 5 ms or less at every ramp of
the row (0, 10 us and 10 ms). On the 10 ms ramp the supply is a straight line
from 0 V, so it first reaches the specification's lowest supply, 1.4 V,
7.2 ms into the ramp when it ends at 1.95 V and 10 ms into it when it ends at
1.4 V. At 5 ms the supply is 0.7 V (ramp to 1.4 V) to 0.98 V (ramp to
1.95 V). A settled period by then needs the oscillator's reference, its
comparator and the prescaler's flop to run, and to run at their regular
period, at 0.7 to 1.0 V, which is below the supply range that the circuit is
specified and sized for. In every run below, the first regular edge came at
0.94 to 1.0 V of supply, 5.0 to 7.1 ms into the ramp, and one settled period
follows it. The row is met with ENABLE rising on a settled supply and after
the 10 us ramp: 0.91 to 1.85 ms over the three corners with attempt 2.

## What was built

The wake-up oscillator as first drawn in the schematic: PTAT reference on
res_high_po, MIM ramp charged by a PMOS mirror of identical unit devices and
compared against the reference node, start-up kick on an armed node with no
capacitor of its own.

## Figures

- tt, 10 ms ramp: 7.72 ms (wake bench, signoff sim, schematic).

## Why it was not kept

On the slow ramp the armed node floated up to about half of the supply, the
start-up kick weakened, and at tt, -6 C, 1.4 V the reference started only at
1.19 V. Attempt 2 holds armed low.
