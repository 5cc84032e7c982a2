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

benches/hold.py prints `snm_mv` only when the log shows no fallback to ngspice's transient operating point and the reference (the diode of the weak-inversion pair) carries 0.1 to 3 nA at the corner's temperature. The live reference carried 0.26 to 1.22 nA over the 150 samples of the five corners, and its dead state carries a few pA. The deck prints `sramvss_v`, `a1_v`, `a2_v`, the clamp gates `g1_v` and `g2_v`, `array_na` (the current that the load sinks into SramVSS) and `ref_na`.

A sample costs 12 to 14 s of CPU.

## The array stand-in

The whole array on the generator costs about ten times more per Newton iteration, and its operating point at ss was still in gmin stepping after 7 minutes. So the generator is loaded with 16 load cells, each with the devices of 16 bit cells as 16 fingers, which keep the cell's W and L per finger. Eight load cells hold q high and eight q low.

We checked the stand-in once against the full array with nominal models, outside CI, with the earlier generator. The transient runs the whole array and the generator from a supply ramp (10 us), with the footer opened at 20 us, for 4 ms at tt and 0.5 ms at ff.

| Corner | Full array, transient end | Full array, operating point | Stand-in, operating point | Difference |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.41882 V at 4 ms (within 1 mV from 386 us) | 0.41882 V | 0.41751 V | 1.3 mV |
| ff, 1.32 V, 70 C | 0.77945 V at 0.5 ms (within 1 mV from 44 us) | 0.77945 V | 0.77941 V | 0.04 mV |

The stand-in draws slightly less than the array at tt (0.597 against 0.620 nA), because its shared finger diffusions leak less. Under mismatch the array's mean leakage also rises by up to 11% over the nominal one (sf, from the sweep's `array_mismatch_na`), while a 16-finger device averages its own mismatch, so the stand-in may sit up to about 4 mV low at sf. Both are far inside the 10 mV allowed.

## Where the generator puts each corner

From `signoff sim signoff/wellsleep.toml hold --corner NAME` with 30 mismatch samples a corner. Every sample found its operating point on the live reference.

| Corner | SramVSS mean, sigma (V) | SramVSS range (V) | Retention (V) | A1, A2 (V) | Hold SNM mean, sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.395, 0.018 | 0.354 to 0.423 | 0.805 | 0.525, 0.493 | 343.1, 9.3 | 315.2 |
| ss, 1.08 V, 0 C | 0.303, 0.001 | 0.302 to 0.304 | 0.777 | 0.387, 0.372 | 339.7, 5.5 | 323.2 |
| ff, 1.32 V, 70 C | 0.772, 0.018 | 0.724 to 0.799 | 0.548 | 0.886, 0.779 | 203.5, 11.2 | 169.9 |
| sf, 1.08 V, 0 C | 0.281, 0.004 | 0.272 to 0.287 | 0.799 | 0.457, 0.339 | 326.2, 7.5 | 303.8 |
| fs, 1.08 V, 70 C | 0.382, 0.011 | 0.360 to 0.399 | 0.698 | 0.423, 0.534 | 285.7, 7.5 | 263.3 |

The NFET stack (A2) is the lower one at tt, ss, ff and sf, and the PFET stack (A1) at fs, as the replica scheme intends. At ss the clamp gates bottom out (g1 and g2 under 4 mV) and SramVSS settles at the clamps' own source-gate voltage at the array's 66 pA, so it hardly moves with mismatch. Every corner lands well inside the window. The retention voltages of 0.55 to 0.81 V sit above every hold edge and, at ff, below both leakage edges. ff keeps the least hold margin, 170 mV against the 50 mV limit.

The spread of SramVSS is 0.6 to 18 mV at one sigma, inside the architecture's 35 mV budget at every corner, so the hold_min_generator edge of the window is a safe bound. The small spread comes from the reference, whose pair of 0.3 x 8 um devices at 1 : 12 and NMOS mirrors of thirteen 1 um devices in series keep their offsets small against the 60 mV that sets its current. The earlier generator, with a 1 : 8 pair of cell pull-ups and four-device mirrors, spread SramVSS by 47 to 71 mV and lost samples at ss and sf to a reference with no live state (see the failure record).
