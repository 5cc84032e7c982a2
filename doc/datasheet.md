# wellsleep datasheet

wellsleep is a 256-bit always-on retention SRAM on IHP SG13G2, organised as 16 words of 16 bits. It runs from the 1.2 V logic rail (1.08 to 1.32 V, 0 to 70 C) and keeps its contents through sleep on that rail alone. In sleep a wake footer opens and the array ground (SramVSS) floats up on the cells' own leakage until a replica bias generator clamps it about two thresholds below the supply. Every device is sg13_lv.

The macro comes in two parts. The analog macro (`wellsleep` in cells/wellsleep.sp) holds the array, decoder, columns, sense amplifiers and bias generator. The controller (`wellsleep_ctrl` in rtl/wellsleep_ctrl.sv) is synthesised with the chip's logic. It registers the host's requests and decides when the macro sleeps. The figures of the specification's rows are kept in the results table of the project overview (section Results) and are not repeated here.

## Pins

### Controller

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | clock, 100 MHz, shared with the macro |
| rst_n | in | 1 | reset, active low |
| req | in | 1 | access request, held until an edge with `ready` high |
| we | in | 1 | 1 writes, 0 reads |
| addr | in | 4 | word address |
| din | in | 16 | write data |
| idle_cycles | in | 8 | rising edges without a request before sleep, 0 disables sleep |
| wake_cycles | in | 4 | rising edges from the wake request to `ready`, 0 counts as 1 |
| bias_ok | in | 1 | from the macro, synchronised by two flops |
| a_q, d_q, we_q, ce_q | out | 4, 16, 1, 1 | registered access to the macro's a, d, we and ce |
| sleep | out | 1 | to the macro, a register on the falling edge |
| ready | out | 1 | to the host, a register on the falling edge |

### Analog macro

| Pin | Direction | Description |
|---|---|---|
| clk | in | clock, high phase accesses, low phase precharges |
| a0 to a3 | in | word address, from the controller's `a_q` |
| d0 to d15 | in | write data, from `d_q` |
| we, ce | in | write enable and access enable, from `we_q` and `ce_q` |
| sleep | in | 1 opens the footer, holds every wordline low and stops the internal clock |
| q0 to q15 | out | read data, held until the next read |
| bias_ok | out | high once the bias generator's power-up timer has run |
| vdd | supply | periphery, the 1.2 V logic rail |
| vdda | supply | array and bias generator, the same rail on its own pin |
| vss | ground | ground and p-substrate |

The host reads `q` straight from the macro. Note that `vdda` must be tied to the same rail as `vdd`. It is a separate pin only so that the array's current can be measured alone.

## Operating modes

### Access

The host sets `we`, `addr` and `din`, raises `req`, and holds all four until a rising edge at which `ready` is high. The access happens at exactly that edge. The controller registers the address and data, and the macro opens the word in the high phase and precharges in the low phase. A write stores `din` in that cycle. A read drives `q` within the read access time after the edge and holds it until the next read.

For example, with `ready` high the host can write word 3 at one edge and read word 5 at the next, one access every 10 ns at 100 MHz.

The controller's outputs (`a_q`, `d_q`, `we_q`, `ce_q`) must reach the macro pins before the decoder opens the wordline. At ss, 1.08 V, 0 C that is within 1.5 ns of the rising clock, and it is sooner at the fast corner, where the decoder's settle chain runs faster. At ff, 1.32 V, 70 C an address within 1.5 ns of the clock can open the previous word's wordline and write the new data into it.

### Entry to sleep

At the `idle_cycles`-th rising edge in a row without a request the controller goes to sleep, provided that `bias_ok` has been seen high. On the following falling edge `ready` falls and `sleep` rises. The macro then opens its footer, gates its internal clock so that the periphery is static, and holds every wordline low with the bitlines precharged to vdd. SramVSS rises on the array's leakage until the clamps hold it. The clock may keep running, since the controller needs its edges to see a request. An `idle_cycles` of 0 keeps the macro awake.

The settled SramVSS with nominal models, from the headroom sweep's operating point at the corner's supply, is 0.402 V at tt, 0.303 V at ss, 0.780 V at ff, 0.281 V at sf and 0.382 V at fs. Under mismatch it spreads by 0.6 to 18 mV at one sigma (Retention window note, section "Where the generator puts each corner").

### Standby current

The sleep current row counts the array, the generator on both of its supplies and the 32 bitlines into the array. The periphery (decoder, column circuits, sense amplifiers and output latches) stays on vdd in sleep with its clock gated, and the row leaves it out, but a chip team budgeting the standby current of the rail needs it too. The table gives every part in nA once SramVSS has settled, from the sleep bench with nominal models on the extracted array.

| Corner | Array | Generator, vdda | Generator, vdd | Bitlines | Row's sum | Periphery | Whole macro |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.66 | 4.54 | 0.0489 | 0.0644 | 5.31 | 9.86 | 15.2 |
| ss, 1.08 V, 0 C | 0.0694 | 1.53 | 0.00114 | 0.00806 | 1.61 | 0.775 | 2.39 |
| ff, 1.32 V, 70 C | 20.7 | 6.48 | 3.03 | 0.535 | 30.8 | 318.1 | 348.9 |
| sf, 1.08 V, 0 C | 0.48 | 3.34 | 0.044 | 0.0167 | 3.89 | 5.81 | 9.7 |
| fs, 1.08 V, 70 C | 5.56 | 5.01 | 0.145 | 0.126 | 10.8 | 51.5 | 62.3 |

At ff the periphery's leakage is ten times the row's sum, so the whole macro draws about 0.35 uA in sleep there. At the cold corners the generator's own current is most of the row, and it exceeds the idle array's leakage, which is why the reduction is judged at ff only. The ff figures are the nominal run of `make mismatch` (sleep at ff_1p32V_70C) and the others `signoff sim signoff/wellsleep.toml sleep --corner NAME --samples 0`, all on 2026-12-23 at commit 602ede3. The CI run prints the same ff figures.

### Wake and ready

A request while asleep starts the wake at that edge. On the following falling edge `sleep` falls, and the footer pulls SramVSS back to ground. `ready` rises on the falling edge after `wake_cycles` rising edges, counted from the request edge, and the held request is then performed at the next rising edge. With a `wake_cycles` of 1 at 100 MHz the first access edge comes 5 ns after the falling clock edge that releases `sleep`. The time from the release at the macro pin to the first read is therefore 5 ns, less the controller's clock-to-`sleep` delay, plus the read access time. The wake figure holds with the benches' stand-in for that delay, about 1.2 ns at ss (the kit's clock-to-Q and the scaled clock-tree stand-in). A shorter path gives a longer wake, by as much. The wake row of the specification (release to a correct first read) is measured with that setting.

| Event at a rising edge | State after the edge | Next falling edge |
|---|---|---|
| request with `ready` high | awake, idle count cleared | no change |
| `idle_cycles` edges without a request | asleep | `ready` low, `sleep` high |
| request while asleep | waking | `sleep` low, `ready` high if `wake_cycles` is 1 |
| further edges while waking | waking, count steps | `ready` high once `wake_cycles` edges have passed |

### Power-up and bias_ok

`bias_ok` stays low after power-up until the generator's timer has charged. The timer is fed by a quarter of the reference current, so its delay tracks how long the clamp gates take to settle, and it is sized to give at least twice that time at every corner. While the synchronised `bias_ok` is low the controller stays awake, and accesses can proceed as usual. The start-up bench, run at the five corners with nominal models, gives these times from the end of a 10 us supply ramp:

| Corner | Clamp gates settled | bias_ok high |
|---|---|---|
| tt, 1.2 V, 25 C | 140 us | 569 us |
| ss, 1.08 V, 0 C | 12 us | 844 us |
| ff, 1.32 V, 70 C | 116 us | 314 us |
| sf, 1.08 V, 0 C | 149 us | 614 us |
| fs, 1.08 V, 70 C | 142 us | 465 us |

Note that the timer keeps charging after it trips and reaches the rail about 1 ms later at ff. Until then the timer's inverter draws up to a few microamperes from vdd, once after power-up. A sleep that starts in that time shows it in its current.

`rst_n` clears the controller's state and counters at once, and `ready` rises on the first falling edge after its release.

## Why N-sleep

The macro sleeps by raising the array ground (N-sleep). The alternative is to lower the cells' supply and keep their ground at 0 V (P-sleep). We compared both on one bit cell at the same retention voltage, which is the voltage across the cell (VDD - SramVSS in N-sleep, the lowered supply in P-sleep). The wordline is at 0 V and both bitlines are precharged to the full supply. In P-sleep that leaves the bitlines above the cell's own supply. We kept it that way on purpose, because that is how a precharged column meets a P-slept array.

The table gives one cell's leakage with q high, at the retention voltage that the generator sets at each corner (nominal models). The total is all the current that the cell draws from the rails, through its supply and the bitlines.

| Corner | Retention (V) | Scheme | Off pull-up (pA) | Off pull-down (pA) | From the bitlines (pA) | Whole cell (pA) | 256 cells (nA) |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 70 C | 0.540 | N-sleep | 66.9 | 12.1 | 3.0 | 84.8 | 21.7 |
| | | P-sleep | 66.9 | 179 | 293 | 540 | 138 |
| fs, 1.08 V, 70 C | 0.698 | N-sleep | 2.47 | 18.1 | 0.70 | 22.6 | 5.80 |
| | | P-sleep | 2.47 | 80.2 | 87.9 | 172 | 44.0 |
| tt, 1.2 V, 25 C | 0.798 | N-sleep | 0.708 | 0.688 | 0.362 | 3.13 | 0.802 |
| | | P-sleep | 0.708 | 3.73 | 3.28 | 8.97 | 2.30 |
| ss, 1.08 V, 0 C | 0.777 | N-sleep | 0.012 | 0.0049 | 0.048 | 0.365 | 0.093 |
| | | P-sleep | 0.012 | 0.022 | 0.060 | 0.379 | 0.097 |
| sf, 1.08 V, 0 C | 0.799 | N-sleep | 0.698 | 0.040 | 0.094 | 2.16 | 0.553 |
| | | P-sleep | 0.698 | 0.154 | 0.184 | 2.34 | 0.598 |

At ff, where the sleep-current row is judged, P-sleep draws 6.4 times more than N-sleep. Its 138 nA for the array alone would break the 120 nA limit before the generator adds anything. The difference lies in the NFET paths. In N-sleep the raised SramVSS puts a negative gate-source voltage and a reverse body bias on the off pull-down and on both access devices, so the bitline current falls from 293 pA awake to 3 pA. In P-sleep the access device on the low side still sees 0 V on its gate and the full supply across it, so it leaks exactly as it does awake, and the off pull-down is cut only by the lower drain voltage.

The off pull-up carries the same 67 pA in both schemes. This 0.5 um device shows almost no DIBL in the kit's model, so neither scheme cuts it. A P-sleep array with its n-well kept on the rail would add a body bias on the pull-ups. We did not simulate that case, but even with the pull-up current removed entirely P-sleep would keep 473 pA a cell at ff, still 5.6 times the N-sleep figure.

At ss and sf the two schemes are within 8% of each other. At 0 C the channel currents of the off devices are a few femtoamperes, and most of the cell's current is the gate leakage of its two on devices (checked at ss). That leakage depends only on the voltage across the cell, so it is the same in both schemes. No row is judged at those corners, and the array draws under 0.6 nA there.

N-sleep also suits the footer, which must carry a row's read current with SramVSS below 40 mV at ss. The read bench at ss with nominal models sees at most 22 mV on the extracted array (`signoff sim signoff/wellsleep.toml read --corner ss_1p08V_0C --samples 0`, 2026-12-23). An NFET gives about 2.4 times the drive of a PFET of the same width (480 against 203 uA/um for 10 x 0.13 um devices at tt, 1.2 V, from one operating point of the kit's models, run outside `make sweeps`).

## Headroom of the replica stacks at slow and cold

Each replica branch of the generator runs from vdda through two diode-connected replica stacks, one diode-connected PFET (P1 or P2) that feeds its clamp's gate, and an NMOS sink that copies the reference current. For the NFET branch the drops are 2 VGS(MN) + VSG(P2) + VDS(sink), and they must fit under the supply with the sink still saturated. We call a sink saturated when it carries at least 90% of the current of the reference column that it copies.

At ss, 1.08 V, 0 C two stacked thresholds do not fit under the rail. The NFET branch would need 1.48 V, made of 0.484 + 0.441 V across the two NFET diodes, 0.484 V across P2 and 0.071 V across the sink. At 1.08 V the sink is left with 1 mV and carries 5% of its share of the reference. The PFET branch does not fit either (it would need 1.39 V). At tt both branches fit, with 129 mV across the NFET branch's sink.

| Corner | Branch | Supply (V) | Upper diode (V) | Lower diode (V) | P1 or P2 (V) | Sink VDS (V) | Sink share | Needs (V) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | NFET | 1.080 | 0.372 | 0.335 | 0.372 | 0.001 | 0.05 | 1.480 |
| ss, 1.08 V, 0 C | PFET | 1.080 | 0.320 | 0.373 | 0.385 | 0.002 | 0.08 | 1.394 |
| sf, 1.08 V, 0 C | NFET | 1.080 | 0.389 | 0.350 | 0.327 | 0.014 | 0.38 | 1.257 |
| fs, 1.08 V, 70 C | PFET | 1.080 | 0.302 | 0.354 | 0.355 | 0.069 | 0.86 | 1.100 |
| tt, 1.2 V, 25 C | NFET | 1.200 | 0.368 | 0.332 | 0.371 | 0.129 | 0.97 | fits |
| tt, 1.2 V, 25 C | PFET | 1.200 | 0.310 | 0.362 | 0.368 | 0.159 | 0.98 | fits |

The "Needs" column is the lowest supply at which the sink reaches 90% of its share, with the drops at that supply adding up to it. We found it by raising vdd and vdda together up to 1.8 V. Those supplies lie outside the operating range and serve only to measure the branch. At ff both branches fit, and so do the PFET branch at sf and the NFET branch at fs (doc/headroom.csv has every corner). The PFET branch at fs misses by only 20 mV, with 69 mV across its sink.

Every supply point of the sweep is solved at 80 C and carried to the corner's temperature in 16 steps, with each load cell's storage nodes tied to the rails they hold. This is how the hold bench finds its operating point, which fails when it is solved directly in the cold.

The stack that was used is the same at every corner. Each NFET diode is six parallel columns of eight series cell pull-downs, and each PFET diode two columns of eight cell pull-ups. We built no one-diode stack for low supply. Where a branch does not fit, its clamp gate bottoms out near ground (g1 at 2 mV and g2 at 1 mV at ss), and SramVSS settles where the clamps' own source-gate voltage carries the array's leakage. At ss that is 0.303 V with nominal models, which leaves 0.777 V across the cells. This is the safe side. The cells keep more voltage than the replica level would give them, and at 0 C their leakage is below 0.1 nA for the whole array. The hold bench measures the hold margin there under mismatch, and its figure is in the results table.

## Write margin

We quote the bitline write margin. The wordline and one bitline are held at the supply, SramVSS is at 0 V, and the other bitline is lowered from the supply towards 0 V. The margin is the highest voltage on that bitline at which the cell flips, so a larger figure means an easier write. Each sweep writes both sides of the cell in turn (q low through bl, then qb low through blb) in steps of a thousandth of the supply, and the flip is interpolated on q - qb between the last point that held and the first that did not. Under mismatch a sample counts with the weaker of its two sides.

The table gives the margin of the cell alone at the five corners, with nominal models and over 30 fixed-seed samples of the kit's mismatch models. The last column is the level on bl when the column's write driver sinks the cell's current, explained below.

| Corner | Nominal (mV) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Lowest sample (mV) | bl under the driver (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 538.4 | 525.7 | 21.5 | 461.3 | 474.8 | 118.4 |
| ss, 1.08 V, 0 C | 388.4 | 375.4 | 21.5 | 311.1 | 323.6 | 80.9 |
| ff, 1.32 V, 70 C | 708.4 | 695.6 | 21.7 | 630.5 | 643.7 | 152.5 |
| sf, 1.08 V, 0 C | 399.2 | 386.3 | 21.5 | 321.9 | 334.4 | 79.0 |
| fs, 1.08 V, 70 C | 525.5 | 513.1 | 21.4 | 448.8 | 464.0 | 130.6 |

The mean lies about 13 mV below the nominal figure because every sample takes the weaker side. The two sides of the nominal cell agree within 0.1 uV.

The margin is least at ss, 1.08 V, 0 C (311 mV at mean - 3 sigma), with sf 11 mV above it. sf was expected to be the worst corner, since a fast pull-up fights a slow access device there. Between ss and sf only the PMOS corner changes, and the fast PMOS raises the margin rather than lowering it. The 0.5 um pull-up is weak at either corner, so the slow access device and the low supply set the margin. The margin is not thin. At every corner its mean - 3 sigma is above 28% of the supply, and the lowest of the 150 samples is 324 mV (ss).

The write driver pulls the bitline to 0 V. We checked this with one DC operating point per corner of a column and one cell, with the wordline and `wr_en` at the supply, precharge off and `d` low. After the write settles, bl sits at 0.1 uV at sf. To bound the level during the write, q is also held at the supply through 1 ohm, where the access device draws the most current it can at that bitline level. Even then bl stays at 79 mV at sf and at most 153 mV (ff), more than three times below the margin's mean - 3 sigma at every corner.

### What the sweep covers

The figures come from the schematic and DC analyses in ngspice, one thread a run. The sweep (`make sweeps`, python3 sweeps/write_margin.py) runs 160 decks in about 47 s of ngspice CPU, 17 s of wall time on three cores, and a second run reproduced doc/write_margin.csv exactly.

Not simulated:
- the write in time, within the wordline's high phase, which is the function bench's job at every corner (its result is in the project overview, section Results),
- the other 15 cells on the column, bitline wire resistance and the wordline driver's own level,
- a raised SramVSS during the access (the footer lets it rise a little while a row is open),
- mismatch in the write driver, which was run with nominal models only.

## Drawn array

![The drawn array, 62.0 x 43.2 um](array.png)

The array and its SramVSS rail are drawn by `layout/array.py` from the kit's sg13_lv nmos and pmos PCells under the ordinary logic rules, and `make` writes the GDS to build/gds/array.gds. The bit cell is 2.80 x 2.40 um (6.72 um2) and is drawn once. Cells alternate in x so that neighbours share their edge contacts, and odd rows are mirrored in y, so each pair of rows shares one n-well with its vdda rail (Metal1) and one SramVSS rail (Metal1). Bitlines run vertically on Metal2 and wordlines horizontally on Metal3, with a short poly wordline between the two access gates of each cell.

![Four bit cells](array_cells.png)

A ring of dummy cells surrounds the array, and a dummy column stands on each side of the middle tap column, so every cell sees the same neighbours. Every terminal of a dummy sits on the rail it shares (its NMOS on SramVSS, its PMOS on vdda), so the dummies leak nothing through their channels and LVS drops them. Three tap columns (both ends and the middle) hold a substrate tap on every NMOS strip and a well tap on every vdda rail. The middle column is needed because taps at the ends alone would leave the centre cells more than 20 um from a tie. SramVSS is strapped on Metal2 in the two end tap columns, with a via on every rail, so each rail is fed from both ends.

| Figure | Value | Run |
|---|---|---|
| array size | 62.00 x 43.20 um, 2755.9 um2 | `signoff run signoff/array.toml`, extracted |
| wiring capacitance | 1043 fF in all; bl 10.1 fF, blb 13.8 fF, wordline about 22 fF | the same |
| devices | 1536 matched, 624 shorted dummies dropped | the same |
| array leakage into SramVSS, 0.54 V across the cells, ff, 1.32 V, 70 C | 20.4 nA (limit 75 nA, the array's share of the sleep budget) | the same, bench `leakage` |

blb carries more than bl because the Metal2 wire of the cell's qb node runs beside it. Every macro bench that holds the array (read, wake, function, power, sleep and start-up) simulates this extracted netlist. The other blocks are still schematic, with estimated wire loads.

## Retention window

![Retention window of the bit cell](window.png)

The plot shows one cell's sleep leakage by path and its hold margin against the retention voltage at the five corners, for 256 cells. The generator has to place every corner between the hold edge on the left and the leakage edge on the right. The [Retention window](retention-window.md) note explains the sweep, the edges and where the generator lands at each corner.

## What was simulated

The sweeps in this section run on the schematic of one bit cell and of the generator, so they include no extracted parasitics. The macro benches simulate the extracted array (section Drawn array). The leakage and headroom sweeps use nominal models (no mismatch) at the five signoff corners (tt 1.2 V 25 C, ss 1.08 V 0 C, ff 1.32 V 70 C, sf 1.08 V 0 C, fs 1.08 V 70 C) and are DC operating points in ngspice, one thread a run.

| Sweep | Circuit | Command | ngspice CPU |
|---|---|---|---|
| N-sleep against P-sleep | one bit cell, q high, retention from 0.2 V to the supply in 40 mV steps plus the generator's level | `make sweeps` (python3 sweeps/sleep_choice.py) | about 8 minutes with the headroom, 3 to 4 minutes of wall time |
| headroom | bias generator asleep on the hold bench's 16-cell array stand-in, with its load cells tied to their held levels; each supply point, from the corner's value to 1.8 V in 20 mV steps, is solved at 80 C and carried to the corner's temperature in 16 steps | the same | |
| retention window | one bit cell, leakage nominal and hold margin with 30 mismatch samples | `make sweeps` (python3 sweeps/window.py) | about 8 minutes |
| write margin | one bit cell, bitline write margin with nominal models and 30 mismatch samples, and the column's write driver on one cell | `make sweeps` (python3 sweeps/write_margin.py) | about 47 s |

The results are in doc/sleep_choice.csv (leakage by path for both schemes at every corner and retention voltage) and doc/headroom.csv (the drops of both branches at the rail and where they fit). The start-up times above come from the start-up bench (`signoff sim signoff/wellsleep.toml startup --corner NAME`) at all five corners, and the settled SramVSS in the section on entry to sleep from the headroom sweep's point at the corner's supply. The two agree within 3 mV.

Not simulated: P-sleep's own header and clamps, P-sleep with the n-well on the rail, the headroom under mismatch (the hold bench samples the generator at every corner), and the cell with q low, which is the mirror image of q high in a symmetric cell.
