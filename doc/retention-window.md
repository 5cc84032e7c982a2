# Retention window

In sleep every cell holds its data on the retention voltage, VDD - SramVSS. Lower retention cuts the cells' NFET leakage, higher retention buys hold margin, and the window at a corner is the range of retention voltage in which both the sleep-current rows and the hold row can be met. The replica stacks and the clamp ratio of the bias generator must put SramVSS inside that window at every corner.

## How the window is swept

`make sweeps` (sweeps/window.py) simulates one bit cell at each of the five signoff corners, read from the locked limits file, with its wordline at 0 V, both bitlines and vdd at the corner's supply, and SramVSS from a source. The retention voltage steps from 0.2 V to the full rail in 25 mV. A nominal run gives the leakage by path with q high, and 30 mismatch runs (seeds 1 to 30, the kit's `mos_<corner>_mismatch` models) give the hold butterflies, which benches/snm.py turns into noise margins. Every run is a single-threaded ngspice, two at a time. The whole sweep takes about 8 minutes of CPU (4 minutes of wall time), and a rerun reproduces doc/window.csv and doc/window.png exactly.

The edges of the window use these rules:

| Edge | Rule |
|---|---|
| leakage_max | 256 cells stay within 75 nA, the sleep-current limit less the architecture's 20 nA generator budget and 25 nA margin |
| reduction_max | 256 cells plus the 20 nA generator budget stay at or below a third of the array's leakage at full rail |
| hold_min | hold SNM, mean - 3 sigma over the cell's own mismatch, reaches 50 mV |
| hold_min_generator | the same with a 35 mV one-sigma spread of SramVSS added through the margin's slope, the replica budget of the architecture |

## The window

Retention voltages in volts, from `make sweeps`. Only the ff corner carries sleep-current rows, so its leakage edges are the binding ones. At the other corners the array leaks less than the generator's budget, and no threefold reduction exists to lose.

| Corner | leakage_max | reduction_max | hold_min | hold_min_generator |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1.200 (rail) | none | 0.272 | 0.344 |
| ss, 1.08 V, 0 C | 1.080 (rail) | none | 0.281 | 0.354 |
| ff, 1.32 V, 70 C | 1.199 | 1.011 | 0.299 | 0.370 |
| sf, 1.08 V, 0 C | 1.080 (rail) | none | 0.341 | 0.411 |
| fs, 1.08 V, 70 C | 1.080 (rail) | none | 0.218 | 0.299 |

So the window is wide. At ff the cells may sit anywhere from 0.37 V to 1.0 V, and the other corners only need 0.30 to 0.41 V. sf needs the most voltage, because its fast pull-ups against slow pull-downs leave the weakest inverters at low supply.

## Leakage by path

Per cell at a retention voltage of 0.6 V, in pA, from doc/window.csv:

| Corner | Off pull-up | Off pull-down | From the bitlines | Whole cell | 256 cells |
|---|---|---|---|---|---|
| tt | 0.70 | 0.28 | 0.36 | 1.87 | 0.48 nA |
| ss | 0.012 | 0.0019 | 0.048 | 0.16 | 0.042 nA |
| ff | 66.9 | 15.4 | 3.0 | 88.6 | 22.7 nA |
| sf | 0.69 | 0.015 | 0.093 | 1.28 | 0.33 nA |
| fs | 2.47 | 11.9 | 0.70 | 15.9 | 4.1 nA |

Note that the off pull-up barely moves with retention. At ff it carries 66 pA at 0.2 V and 68 pA at the full rail, because the 0.50 um pull-up shows almost no DIBL in the kit's model, so sleep cuts only the NFET paths. The bitline current at low retention is the bitline junction alone, and it rises only in the last 0.2 V below the rail, where the access device's gate-source voltage comes back to zero. At ff the array's full-rail leakage is 187.5 nA, and its floor is the pull-ups' 17 nA. The threefold reduction holds below 1.0 V of retention. No retention voltage gives the tenfold stretch figure, because the array alone still draws 19 nA at 0.2 V, more than a tenth of 187.5 nA.
