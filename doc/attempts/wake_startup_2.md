# wake_startup, attempt 2: a 75 fF MIM on the kick's armed node

## What was changed

A 75 fF MIM capacitor from the start-up kick's armed node to ground, so that
armed stays low while the supply ramps and the kick keeps its strength.

## Figures

The committed design, in the clean-clone CI run of commit 22b7985 on
2026-12-26 (wake bench, signoff run, schematic):

| Corner | Settled supply | 10 us ramp | 10 ms ramp |
|---|---|---|---|
| tt | 0.91 ms | 1.85 ms | 6.20 ms |
| ss_cold | 1.15 ms | 1.14 ms | 8.32 ms |
| ff_hot | 1.47 ms | 1.46 ms | 5.80 ms |

After the 10 ms ramp these are the best figures of the three attempts. With
ENABLE on a settled supply and after the 10 us ramp the row is met.

## Why it is the committed design, and why the row is still missed

The capacitor is kept: it is the design in the project. It moved the start-up
by 1.5 ms at tt but cannot bring it under 5 ms, because the first regular edge
still needs 0.94 to 1.0 V of supply, which the 10 ms ramp reaches only 5.0 to
7.1 ms after its start (attempt 1 gives the analysis).
