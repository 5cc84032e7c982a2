# Design failures

Each entry is a failure met on the way, with its cause and the fix.

## Delay-chain parameter named `ln`
The decoder's delay stage took its channel length as a parameter called `ln`. ngspice read it as its natural-logarithm function and the netlist failed to parse. The parameter was renamed, and the chain stages now have fixed sizes.

## Eight-stage address settle chain too slow at ss
With eight long-channel stages ahead of `wl_en`, a scratch run at ss, 1.08 V, 0 C put the wordline at 2.2 ns and the last `q` at 3.6 ns after the clock, which left too little of the 4 ns read access. The chain was cut to four stages.

## Four-stage chain opened the old row at ss
With four stages, `wl_en` rose 1.24 ns after the clock at ss. An address that reached the macro pins 1.3 ns after the clock (register delay plus the routed controller's clock tree and output buffers) lifted the previous row's wordline to 0.84 V, which would write the new data into the old word. The chain now has six stages: `wl_en` rises at 1.6 ns, an address as late as 1.5 ns leaves the old row below 20 mV, and the last `q` of a read comes 3.2 ns after the clock (scratch PWL deck, bias generator replaced by its footer, ss, 1.08 V, 0 C).

## Pull-up leakage set the sleep reduction
With minimum-length pull-ups (0.15/0.13 um) one cell drew 0.76 nA idle and about 0.23 nA asleep at ff, 1.32 V, 70 C, so the array's reduction came out near 2.4 against the limit of 3. N-sleep cuts the PFET path only by DIBL. The pull-ups are now 0.15/0.50 um, which cuts their off-current about threefold (0.44 nA idle and 0.087 nA asleep at 0.62 V across the cell).

## Bias generator draft breaks the macro's operating point
With the first-cut bias generator, the whole macro's DC operating point fails gmin and source stepping (singular matrix at a replica stack node) and falls back to a 45 s transient operating point, against 2 s without the generator. Not fixed yet: the generator's series nodes need DC paths and its start-up a unique live solution.

## Read butterfly bench lost its bitline figure
The read noise-margin deck computed the bitline droop from `v(bl)` after its second DC sweep, when the first sweep's vectors were no longer the current plot, and ngspice stopped with an error. The droop is now taken from the named plots `dc1` and `dc2`.

## Host clock in Icarus ran ahead of the analog time step
The first host made its own clock with Verilog delays. d_cosim runs Icarus up to the end of each analog step, and when ngspice then shortened a step that Icarus had already passed, the run stopped with "time reversal" at the first clock edge. The clock is now an XSPICE gate that inverts its own output after 5 ns, enabled by the host's `run` output, so the host only reacts to its inputs.

## Balanced cells at power-up stopped the macro benches
Ramped from 0 V with `uic`, every cell and DOUT latch came up balanced near 0.55 V and stayed there until the first clock edge, when they all resolved at once and the transient stopped with a time step of 6e-21 s at 305 ns (tt). The harness now lifts one side of each cell and latch by 0.3 V with `.ic`, so every cell starts at 0 and every DOUT at 1.

## Paused transient flipped the sleeping array
The first function and wake decks paused the transient every 100 us to check SramVSS and then resumed it. At ss, 1.08 V, 0 C the first step after one such resume, 250 us into the sleep with SramVSS at 82 mV, flipped every cell of the array to 0, and the reads after the wake returned 0x0000 (16 bit errors). The same dwell run straight through keeps every bit. The decks now run one transient to the host's end, and a monitor in the harness ends the dwell.

## Dwell ended at the footer's dip
The first dwell monitor took the size of SramVSS's change over 100 us either way. As the footer turns off, SramVSS dips about 30 mV below the trail and then crosses it on the way up, so the monitor read it as settled and the wake bench released the macro 47 us into the sleep at -6 mV. Only a rise now counts, and the host waits for a rise before it waits for the settled level.

## Nodesets left the hold bench's array metastable
The first hold deck wrote the array's checkerboard with `.nodeset`. Gmin stepping dropped the nodesets, and every cell came out at its metastable point with both nodes near 0.9 V at tt, so the array drew 1.9 uA into SramVSS and lifted it to 0.57 V. A current between the two storage nodes (100 nA) still left 9 cells flipped and 3 metastable, and at 10 uA the release sweep failed to converge between steps, so ngspice restarted gmin stepping and lost the states again. The write current now enters only the high node, returns to vdda through the on pull-up, and a DC sweep releases it to zero. The post script fails the run unless every load cell holds its data at the last point.

## Whole array in the hold bench
With the 256-cell array on the generator, a hold sample took 1.5 to 11 minutes of CPU at tt, and the operating point at ss was still in gmin stepping after 7 minutes, since every iteration evaluates some 2000 devices and each butterfly sweep began with a fresh operating point. The generator is now loaded with 16 load cells of 16 fingers each, which settle within 1.3 mV of the full array at tt and 0.1 mV at ff, and the generator and load are switched off before the butterfly, so a sample costs about 12 s.

## Hold samples without an operating point
Under mismatch some samples of the bias generator have no operating point that ngspice can find: at tt, seeds 19 and 22 failed dynamic gmin, true gmin and source stepping, and fell back to the transient operating point, which the hold bench refuses. Gmin steps in factors of 2 recover both, but seed 13 then fails the same way. A supply-ramp sweep instead lost 12 of 30 samples, because it cannot follow the reference's start-up. Not fixed: the generator needs an operating point that converges under mismatch.

## Bias generator operating point: tolerances, start capacitor and array load
The redesigned generator alone still failed gmin and source stepping at ss and sf and fell back to the transient operating point, and the logs showed NaN at a reference node in the first Newton step. With `gmin` and `abstol` tightened from 1e-12 to 1e-15 its operating point converges at all five corners without stepping. With the array on SramVSS it failed again at tt, ss or sf whether the cells were left free (they came out metastable, 1 uA into SramVSS), held through 1 ohm or through 100 kohm. Tying each storage node of the load array to the rail it holds with a zero-volt source, and giving nodesets for the reference, start and timer nodes, makes the start-up bench's operating point converge directly at all five corners and at tt under mismatch (seeds 5, 13, 19 and 22).

## Self-cascode reference stayed dead after the ramp at ss
Ramped from 0 V with `uic`, the reference alone reached its operating point at tt, ff and fs only after 1 to 5 ms, and after 5 ms at sf and ss it was still below it (at ss vn 0.13 V against 0.37 V, and vg only 67 mV below vdda). The landed start-up could not catch this, since its release copy sensed vn, which the injector lifts itself, and its leak was comparable to the release at ff. The release is now a copy of the long stack device on vg, which conducts only once the mirrors have pulled the large vg node down, the leak is a PMOS with its gate on its source, and a MIM capacitor holds the start node low while the supply ramps. The start-up bench shows the reference at its operating-point current after the ramp at every corner, and a release-to-leak ratio of 207 at ff (30 mismatch samples at ff, 1.32 V, 70 C outside CI: at least 68).

## Time step too small at SramVSS during the start-up kick
With a plain 10 us supply ramp and a 2 us maximum step, the transient stopped with "timestep too small" at SramVSS about 4 us into the ramp at tt and ss, when the injector fires. A 10 ns maximum step passed. The start-up and sleep decks now ramp the supply in a hundred steps, whose breakpoints keep the step short through the ramp and let it grow afterwards.

## Resumed transient of the start-up bench stopped at a buffer
The first start-up deck ran in 50 us chunks with `stop` and `resume` and tested the settling between chunks. The first step after a resume stopped with "timestep too small" at a kit buffer's internal node, while the same deck run straight through passed. The start-up and sleep decks now end on a settling detector, a behavioural source on its own node that is 1 while the watched nodes move slowly, averaged over 100 us, with one `stop when` and no resume. The sleep deck runs a second transient, the same up to the end of the dwell, for the clocked cycles.

## Slow sleep edge put every cell at its metastable point
In the first sleep deck sleep rose over 100 ns through its kit buffer. In one time step 30 ns into the edge every cell of the array went to its metastable point (both nodes at 0.57 V) while the footer gate was still at 1.32 V, which no current in the circuit can do, and the array woke up inverted. With a 100 ps edge, as elsewhere, every cell keeps its data, and the sleep bench counts the cells that differ from the checkerboard at the end of the dwell.

## Footer driver leaked on vdd in sleep
The landed three-stage footer driver left three off devices across the supply in sleep and drew about 17 nA from vdd at ff, 1.32 V, 70 C. It is now one inverter with a stacked pull-up of two 4 um devices (2.8 nA), which still lifts the footer gates to 90% within 0.5 ns at ss.

## Power-up timer held its inverter half on
With the timer charged by a quarter of the reference through sixteen PMOS in series, the timer sat 0.19 V below vdda 0.3 ms after tripping at ff, 70 C, and the timer inverter's pull-up drew 7.6 nA in sleep. A keeper that snapped the timer to the rail stopped the start-up transient at tt ("timestep too small"), and an NMOS sensing the timer against a copy of the reference tripped during the ramp at ff. The timer is now charged by one column of the reference into a 12 x 12 um capacitor, and the generator draws 3.0 nA from vdd at ff.

## Tolerances of the settled sleep level
The sleep bench ran once outside CI at ss, 1.08 V, 0 C and tt, 1.2 V, 25 C with `gmin` and `abstol` at 1e-12 (the defaults), 1e-15 (the project's setting) and 1e-17. Settled SramVSS was 0.30561, 0.30553 and 0.30553 V at ss and 0.41874 V at every setting at tt, and the sleep current 1.2725, 1.2723 and 1.2723 nA at ss and 4.6398 nA at every setting at tt, so the figures move by less than 0.03%. The tightening is kept for the operating points, which needed it.

## Relaxed time-step control stopped the supply ramps
XSPICE parts make ngspice cut `trtol` from 7 to 1 for the whole deck, which doubles the time points of the macro, so the first decks set it back to 7. With the tightened `gmin` and `abstol`, nine of ten mismatch samples of the read bench at ss then stopped in the supply ramp near 120 ns with a time step too small, and a function run with `reltol` 1e-3 stopped at 71 ns. The read and power decks were set to 3 at that point, which ran all eleven read runs at ss, and only the function deck, which has no mismatch samples, kept 7 with the project's `reltol`. The later entries below moved them again.

## Function run stopped in the supply ramp at tt
With the generator of the sleep-bench landing, the function deck (KLU, trtol 7 for the XSPICE parts, the project's reltol of 1e-4) stopped 51 ns into the 200 ns supply ramp at tt with a time step too small, after 26 accepted points. The nodes moving fastest at the last good point were the generator's start-up injector and the internal nodes of the kit buffers. trtol 3 passed at all five corners but cost 22 s of CPU a write cycle, and reltol 1e-3 stopped at 47 ns (trtol 3) or 253 ns (trtol 7). A 50 ns ramp passed at tt, ff and fs and stopped near 19 ns at ss and sf. The vdd ramp of the macro benches is now the same straight line given in segments, whose breakpoints keep the step short in the ramp. With 40 segments of 5 ns, trtol 7 and reltol 1e-3 the function bench ran at all five corners, but 7 of 10 read mismatch samples at ss still stopped near 122 ns with trtol 7. With 100 segments of 2 ns all eleven read runs at ss passed with trtol 7. A trtol of 15 saved another fifth of the function bench's busy cycles but stopped in its second read phase at tt and sf.

## Reference with no live state under mismatch
The hold bench lost 6 of 30 samples at tt and ss to a failed operating point. With the load cells tied to their held levels the load has one state, yet at ss 6 samples still failed, and a loop-break sweep of the reference at vn (30 seeds, nominal supply) showed why: in 2 of 30 samples at ss the loop crossed unity gain only below 1 pA, so there was no live state, and the live current spread over 0.0005 to 0.84 nA (1.8 in ln I at one sigma). The 1 : 8 pair of cell pull-ups and the four-device NMOS mirrors carry offsets of the same order as the 50 to 60 mV across the pair. With a 0.3 x 8 um pair at 1 : 12 and mirrors of thirteen 1 um devices in series, the sweep found one live crossing in every sample at all five corners, with 0.26 in ln I at ss and 0.14 at ff. That generator has not landed yet, because its larger gates on vn and vp slow the clamp gates' settling (148 us at tt) past the power-up timer (bias_ok after 60 us), and its start-up bench found a dead operating point at sf.

## Hold operating point failed when cold
Even with a reference that converges alone at ss, the whole hold deck failed dynamic gmin, true gmin and source stepping at 0 C and 25 C, while the same samples converged at 50 and 70 C. Fixing start, SramVSS, the clamp gates or A1 and A2 with sources did not help, nor did KLU, gmin or abstol of 1e-12, reltol 1e-3, rshunt or more iterations. Removing either replica branch with its clamps let it converge. The bench now solves the operating point at 80 C and carries it to the corner's temperature with a DC sweep in 16 steps, which converged in every sample at all five corners and costs about 13 s of CPU a sample with the butterfly.

## Power-up timer tripped during the start-up kick
With the 0.3 x 8 um pair and the thirteen-device mirrors, the clamp gates settled 148 us after the ramp at tt and 153 us at sf, but bias_ok rose after 60 and 36 us. The timer, one pair device on a 12 x 12 um capacitor, had not waited for the reference's steady current. It charged while the injector pulled vp down hard during the start-up kick. The timer is now four pair devices in series on the same capacitor, a quarter of the reference, and bias_ok comes 2.7 times the clamp gates' settling time after the ramp at ff (314 against 116 us) and 3.3 to 73 times at the other corners. Two devices in series on 15 x 15 um gave only 2.06 times at ff, and four on 20 x 20 um took 2 ms at tt.

## Timer tail in the sleep current
The sleep bench ended its dwell once SramVSS had stopped moving, 113 us after bias_ok rose at ff. The timer was then still on its slow rise from the trip point, and the generator drew 6.1 uA from vdd through the timer's inverter, so the bench read 6156 nA. The dwell now also waits for bias_ok and for the timer to come within 20 mV of vdd, which took 1.8 ms at ff, and the sleep current is 31.2 nA. A keeper on the timer (a 0.15 x 10 um PMOS gated by timerb) and a timer inverter with its pull-down limited by a mirror copy of the reference would each have ended the tail. Both sent the start-up bench's operating point at 80 C into the transient fallback at tt and ff, so neither was kept.

## Start-up operating point of the new reference
Solved directly at sf, 1.08 V, 0 C, the start-up bench's operating point with the new reference landed on the dead state (9e-6 nA). It is now solved at 80 C and carried to the corner's temperature in 16 steps, as in the hold bench, and it found the live reference (0.46 to 0.75 nA) at all five corners. That solution is fragile. With the timer as two devices in series, the operating point sat in gmin stepping for over 6 minutes at sf and 5 minutes at ff, against one to four minutes with four.

## Inner nodes of the self-cascode below ground in the function bench
With the larger reference, the function bench at tt stopped 225 ns into the run with a time step too small, reported at the harness node trail. At the last time points the inner nodes of the self-cascode stack swung outside the rails (s0 at -1.39 V, and s4 at -0.42 V in a second try), while vg fell by 0.27 V in one 10 ns step. The deck's reltol of 1e-3 let that through, and the same deck ran its first microsecond at reltol 1e-4. The injector was a column of four cell pull-ups, which drove vn, and through the mirrors vg, very hard. As one 0.15 x 10 um device it still starts the reference at all five corners, and the function bench ran through. A 0.15 x 2 um injector stopped at 239 ns.

## Function bench stopped in the generator's start-up
With the live reference landed, the function deck at reltol 1e-3 stopped with a time step too small at ff (574 ns, in the writes) and at sf (2.25 ms), while it passed at tt, ss and fs. In the last steps before the stop at ff the start node released (0.79 to 1.13 V) and the inner nodes of the self-cascode stack (s3, s4) moved by 0.3 to 0.8 V. A trtol of 3 passed ff and sf but stopped at tt (370 ns). At reltol 3e-4 with trtol 7 the deck passed at tt, ff and sf, at 18 to 21 minutes of CPU a corner with seven runs sharing the machine, against 11 to 16 minutes before. The circuit itself was left as it is: its own start-up bench settles at every corner.

## Headroom sweep failed its operating point with the live reference
With the live reference landed, the headroom deck of `make sweeps`, which released write currents into its load cells, failed its operating point at ss with "Transient op failed, timestep too small". It now ties the load cells to their held levels, takes the hold bench's nodesets, and reaches every supply point from 80 C by a temperature sweep, as the hold bench does. It then ran at all five corners, and a rerun reproduced its CSVs.

## Read mismatch sample stopped in the supply ramp
With the live reference landed, mismatch sample 6 of the read bench at ss stopped 119 ns into the supply ramp with a time step too small (trtol 7 for the XSPICE parts), while the nominal run and the other nine samples read both patterns with no bit error. A maximum step of 2 ns stopped at the same point. trtol 5 and 6 both ran it through, and the read deck now uses 5: all eleven runs at ss then passed, with access_ns 3.2035 ns nominal.

## Layout script shadowed a standard module
The first build of the array crashed while the kit registered its PCells, with a `NoneType` error. The script is named `array.py`, which hides Python's `array` module, and psutil imports that module during the registration, so the script imported itself. It now drops its own folder from `sys.path` before the kit's import.

## First DRC of the array
The first drawn array failed four rule families. M1.c1 and V1.c1 (end-of-line enclosures) and M1.d (Metal1 area) failed at the wordline contact and via stack, and were cleared by raising the NMOS row by 60 nm into slack in the middle of the cell and reshaping the pad. M1.d also failed at the bitline pads, which are now 0.36 um wide. Gat.a (0.11 um width on a diagonal) came from the poly strip that joins the pull-down and pull-up gates, drawn offset from the pull-down gate; it is now aligned with it.

## Dummy pull-ups not dropped by LVS
LVS of the first array with its dummy ring counted 513 PMOS in the layout against 512 in the schematic. The dummy pull-ups had their gates on SramVSS through the cell's inverter poly while drain and source sat on vdda, so they were not shorted devices and LVS kept them. The dummy's inverter poly is now cut. Its pull-down gates reach SramVSS through the local wordline poly, and its pull-up gates have their own contacts to vdda.

## Power-up states lost on the extracted array
The first wake run on the extracted array ran for 338 s and was then voided, with "IC on non-existent node" 256 times. signoff rewrites hierarchical probe names at the deck's own level (`xarr.xr0.xc0.q` becomes `xarr.xr0_xc0_q`) but not below the macro's instance, where the harness sets the cells' power-up states (`xdut.xarr...`). The harness now names those nets as the extracted array does, so the macro benches that use it no longer run against the schematic array with `--schematic`.

## Function bench stopped at clock edges at the 1.32 V crossings
On main's design the function bench stopped with "Timestep too small" at four of the six crossing points (ss and sf at 1.32 V and 0 C after 355 and 455 ns, fs at 1.32 V and 70 C after 1.243 ms, ff at 1.32 V and 0 C after 2.115 ms). Scratch copies of the deck reproduce the ss stop at 355.22 ns and the fs stop at 1.24287 ms. Neither is at the generator's start release. At ss the generator has not released yet and moves by millivolts, at fs it released within the first microsecond, and in both cases the macro has settled and the last accepted point is exactly an edge of the harness's XSPICE clock gate. The next step fails Newton iteration at every size down to delmin, with no trouble node named. Raising abstol or gmin to 1e-12, itl4 to 100, cutting tmax to 1 us, setting minbreak, gating the dwell monitor and saving every vector all left the ss stop where it was. Moving the clock edges by 1 ps a half period, or XSPICE trtol 5 instead of 7, let it pass 355 ns. With trtol 5 the full runs at fs (1.32 V, 70 C) and ff (1.32 V, 0 C) passed with no bit error, but the one at ss stopped at a later edge (643.4 ns), so neither change is a fix. The gen branch's working-tree generator stopped the same way at ff, 1.32 V, 70 C (1.0796 ms, on a clock-gate edge with the generator at rest), so the cause is in the bench's mixed event and analog solution rather than in either generator. Not fixed: the device or code model that refuses to converge after the edge is not found yet, and the crossing runs of the function bench wait for it. The runs and decks are in /work/runs/b (findings.md).

## Dead-reference detector and timer cut, not landed
The design review's repairs of the generator (a dead reference that bias_ok never reports, and the power-up timer's tail in the first sleep) were built on a branch and did not land, because two of their runs stop. The branch's circuit charges a node ok from a copy of the stack device on vg (0.15 x 10 um, 2 x 2 um MIM) against a sink mirrored from 0.5 um2 of gate tunnelling on vdd (about 2 pA at ss, 0 C and 0.4 nA at ff, 70 C), pulls start low through a tunnelling-limited column when ok falls, resets the timer through start NAND ok, and lets bias_ok cut the pull-up of the timer's inverter once it rises. It met the start-up bench at tt, ss and ff, the sleep bench at ff (33.8 nA, reduction 5.50), the function bench at ss with no bit error, and the supply step from 1.32 V to 1.08 V and back at sf and ff with bias_ok high throughout. These attempts failed on the way:
- A keeper on the timer node ran away at 0.39 V (gated by timerb), latched high in the ramp at ff (gated by bias_ok), or stopped the transient at the snap (gated by both).
- Four pair devices on vp as the detector's source held ok high after a 3 ms kick of vg at ss, because the loop crawled back over some 40 ms with vp only 0.16 V below vdda.
- A 0.3 x 0.13 um pull-up in the detector leaked 1.1 nA at ff, 70 C, and a reset of the timer by two 10 um NMOS leaked 0.2 nA onto the timer, more than its 0.18 nA source.
- A hard pull-down on start lifted vn by 80 mV in 0.5 us and stopped the transient at s0, the self-cascode's top inner node.
- The kick bench at ss still stops at the re-arm, because the kick leaves the self-cascode's inner nodes up to 0.14 V above vdda. Capacitors of 2 x 2 um on each inner node let one run with a 1 us step through and 5 x 5 um did not.
- The function bench at ff stopped at 1.080 ms on a clock-gate edge with the generator at rest, the same numerical stop as main's at the 1.32 V crossings (previous entry).
- The sleep bench raised sleep 2 us after a bias_ok found in a separate run, which came 10 us later in the measured run, so the generator's vdd current read 3.3 uA at the entry against 5.4 nA once bias_ok is high.
The two repairs stay in the pending list.

## Sleep bench's pin drivers on a fixed supply
The first sleep campaign under mismatch at ff lost 8 of 30 samples at the first time point, with a time step too small at clk or inside its kit buffer. The bench's pin drivers sat on a supply that was at 1.32 V from time zero while every node started at 0 V, so the first step had to charge them at once. The drivers now hang on the ramping vdd through a 0 V source, which keeps them out of every ammeter. Samples 1 and 2, which had failed, ran, and the nominal current moved from 30.78977 to 30.78989 nA.

## Start-up and sleep under mismatch at the session's end
In the mismatch record, start-up samples 3 and 8 at ff raised bias_ok sooner than twice the clamp gates' settling time after the ramp, so the timer's margin does not hold under mismatch there. Seven other start-up samples gave no figure, some hung in gmin stepping for the DC operating point, and 4 of 30 sleep samples at ff still stopped at the clock pin's buffer about 1.9 us into the ramp after the fix above. Not fixed: neither cause has been traced yet, and all three stand in the pending list.
