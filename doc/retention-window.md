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

Retention voltages in volts, from `make sweeps`. Only the ff corner carries sleep-current rows, so its leakage edges are the binding ones. At the other corners even the array's full-rail leakage is below three times the generator's 20 nA budget, so no retention voltage gives a threefold reduction there, and no row asks for one.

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

## The hold bench

The hold row runs benches/hold.sp at every corner with 30 mismatch samples, and the bias generator's devices are sampled with the rest. The deck puts the sleeping generator on a stand-in for the array (below), holds every wordline low and every bitline at vdd through kit buffers, and finds the settled SramVSS as a DC operating point. Each load cell's storage nodes are tied by 0 V sources to vdda and to SramVSS, as the start-up bench does for the whole array. A held cell sits within microvolts of those rails, so every leakage path still ends in SramVSS, and the load has a single DC state. The operating point is solved at 80 C and carried to the corner's temperature by a DC sweep in 16 steps, because it failed when solved directly at 0 and 25 C (see the failure record). The cell under test sits beside the load on its own supply, with its vssm held at the settled SramVSS, and its butterfly (wordline low, bitlines at vdd) is measured as in the read bench. The generator is turned off for the butterfly, so each sweep starts from a trivial operating point.

benches/hold.py prints `snm_mv` only when the log shows no fallback to ngspice's transient operating point and the reference (the diode of the weak-inversion pair) carries 0.02 to 3 nA at the corner's temperature. The dead state, and the second state that leakage can hold at ss, carry under 0.015 nA. The deck prints `sramvss_v`, `a1_v`, `a2_v`, the clamp gates `g1_v` and `g2_v`, `array_na` (the current that the load sinks into SramVSS) and `ref_na`.

A sample costs about 13 s of CPU at every corner.

## The array stand-in

The whole array on the generator costs about ten times more per Newton iteration, and its operating point at ss was still in gmin stepping after 7 minutes. So the generator is loaded with 16 load cells, each with the devices of 16 bit cells as 16 fingers, which keep the cell's W and L per finger. Eight load cells hold q high and eight q low.

We checked the stand-in once against the full array with nominal models, outside CI. The transient runs the whole array and the generator from a supply ramp (10 us), with the footer opened at 20 us, for 4 ms at tt and 0.5 ms at ff.

| Corner | Full array, transient end | Full array, operating point | Stand-in, operating point | Difference |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.41882 V at 4 ms (within 1 mV from 386 us) | 0.41882 V | 0.41751 V | 1.3 mV |
| ff, 1.32 V, 70 C | 0.77945 V at 0.5 ms (within 1 mV from 44 us) | 0.77945 V | 0.77941 V | 0.04 mV |

The stand-in draws slightly less than the array at tt (0.597 against 0.620 nA), because its shared finger diffusions leak less. Under mismatch the array's mean leakage also rises by up to 11% over the nominal one (sf, from the sweep's `array_mismatch_na`), while a 16-finger device averages its own mismatch, so the stand-in may sit up to about 4 mV low at sf. Both are far inside the 10 mV allowed.

## Where the generator puts each corner

From `signoff sim signoff/wellsleep.toml hold --corner NAME` with the bias generator of the sleep bench's landing (single-column timer), 30 samples a corner. Means and sigmas are over the samples that found an operating point.

| Corner | Samples | SramVSS mean, sigma (V) | SramVSS range (V) | Retention (V) | A1, A2 (V) | Hold SNM mean, sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 24 | 0.428, 0.070 | 0.324 to 0.572 | 0.772 | 0.557, 0.518 | 327.4, 32.7 | 229.4 |
| ss, 1.08 V, 0 C | 24 | 0.316, 0.048 | 0.302 to 0.551 | 0.764 | 0.401, 0.380 | 338.9, 6.4 | 319.7 |
| ff, 1.32 V, 70 C | 30 | 0.779, 0.058 | 0.655 to 0.871 | 0.541 | 0.895, 0.784 | 200.9, 30.2 | 110.4 |
| sf, 1.08 V, 0 C | 29 | 0.310, 0.056 | 0.265 to 0.488 | 0.770 | 0.504, 0.359 | 312.2, 31.3 | 218.2 |
| fs, 1.08 V, 70 C | 30 | 0.415, 0.047 | 0.345 to 0.502 | 0.665 | 0.454, 0.558 | 272.5, 21.5 | 208.1 |

The NFET stack (A2) is the lower one at tt, ss, ff and sf, and the PFET stack (A1) at fs, as the replica scheme intends. At ss the clamp gates bottom out (g1 and g2 near 10 mV) and SramVSS settles at the clamps' own source-gate voltage at the array's 63 pA. One ss sample settled at 0.551 V with A1 at 0.637 V, far from the rest, which suggests a second solution of the reference. Every corner lands well inside the window: the retention voltages of 0.54 to 0.77 V sit above every hold edge and, at ff, below both leakage edges.

The spread of SramVSS is the weak point. Its sigma is 47 to 71 mV at tt, ff, sf and fs, twice the architecture's 35 mV budget, and it follows A1 and A2 (sigma up to 65 and 54 mV at tt, 82 mV for A1 at sf). With the measured spread in place of the budget, the sweep moves the hold edge to 0.449 V at tt, 0.293 V at ss, 0.436 V at ff, 0.480 V at sf and 0.334 V at fs, and it predicts the bench's mean and mean - 3 sigma within 5 mV at every corner (at ff, 199.2 and 107.6 mV against 200.9 and 110.4 mV). ff keeps the least margin, so its retention must not drop below about 0.44 V (SramVSS 0.88 V) while the spread stays this large.

With the tied load and the temperature sweep, every sample of the committed generator finds an operating point at tt (mean - 3 sigma 225.5 mV over 30 samples), but its reference has no single live state under mismatch. At ss 4 of 30 samples settle on a reference outside 0.02 to 3 nA, among them one at 0.5 pA with SramVSS at 0.551 V, and one more fails the butterfly's operating point. A generator with a 0.3 x 8 um pair at 1 : 12 and mirrors of thirteen 1 um devices was run in scratch at all five corners and converged in 30 of 30 samples at each:

| Corner | SramVSS mean, sigma (V) | Reference (nA) | Hold SNM mean, sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.401, 0.019 | 0.34 to 1.04 | 340.7, 9.5 | 312.1 |
| ss, 1.08 V, 0 C | 0.303, 0.001 | 0.26 to 1.03 | 339.7, 5.5 | 323.2 |
| ff, 1.32 V, 70 C | 0.768, 0.018 | 0.54 to 1.26 | 205.6, 11.1 | 172.2 |
| sf, 1.08 V, 0 C | 0.281, 0.004 | 0.28 to 1.07 | 326.2, 7.5 | 303.8 |
| fs, 1.08 V, 70 C | 0.381, 0.011 | 0.40 to 1.06 | 285.8, 7.5 | 263.4 |

Its SramVSS spread is within the 35 mV budget at every corner. It has not replaced the committed generator yet, because the start-up bench showed bias_ok rising before the clamp gates settle at tt and sf, and a dead operating point at sf.
