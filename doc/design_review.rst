Design review
=============

The plan was reviewed twice before and during the first transistor cut, by
working concrete cases through it by hand, and each landing of the macro was
reviewed again by reading its netlists and benches and by scratch runs outside
the project. The first two tables were worked by hand, with nothing simulated.
The tables keep each fault that held, the case that shows it, how bad it is,
what we did, and the test or run that covers it now. Where the cover is a row
of ``signoff run``, the row's name is given.

Every bench named in the covers is built and runs in CI (hold, read noise
margin, sleep, start-up, read, wake, power and function), and the start-up
bench refuses a reference current outside its stated range. The covers that
are still to be built (the real-number model, the controller's self-checking
bench and its flow) stand on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 10 22 18

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Replica diodes fed with the off-current of zero-VGS twins drop only
       body effect and DIBL, not a threshold
     - sf, 1.08 V, 0 C: A2 sits about 0.3 V under VDD and a cell keeps 0.2 to
       0.5 V, so the hold margin is gone before mismatch
     - blocks hold_snm and function
     - the replica stacks run from a resistor-free nanoampere reference with
       start-up, well above the replicas' off-current at every corner
     - hold_snm at every corner; the sleep and hold benches print A1, A2,
       each diode's VGS and SramVSS
   * - 2
     - One cell-sized replica device moves SramVSS by about 90 mV at one sigma
     - any corner, 30 samples of the sleeping macro: mean minus three sigma
       of the hold margin near zero
     - blocks hold_snm
     - every replica device is an n x n series-parallel array of cell-sized
       instances, repeated, never ``m=``
     - hold_snm with 30 samples at every corner, generator sampled; the hold
       bench prints SramVSS of each sample
   * - 3
     - The leakage budget cut every path by the same factor, but N-sleep cuts
       the pull-up only by DIBL
     - ff, 1.32 V, 70 C at 0.74 V across the cells: 124 to 160 nA in all
     - blocks sleep_current
     - budget split by path; the retention window swept per corner before
       sizing (``make sweeps``); long pull-ups (0.15/0.50 um) to cut the
       PFET path
     - sleep_current; ``make sweeps`` and its committed CSV and plot
   * - 4
     - A single footer NFET leaks more than the array at the clamp level
     - ff, 1.32 V, 70 C: 45 to 165 nA from one 18 to 33 um device
     - risks sleep_current
     - two series footer devices, each twice as wide
     - the sleep bench prints the footer current; sleep_current
   * - 5
     - A dummy ring adds 68 leaking cells
     - 18 x 18 cells at 0.33 nA plus the generator: 128 nA
     - risks sleep_current after layout
     - every dummy terminal on the rail it shares
     - not built yet: the drawn array is on the pending list
   * - 6
     - The write driver acts on the previous cycle's data while the input
       registers change, and precharge restarts under an open wordline
     - ss, write 0xAAAA to word 1, then read word 0: 16 errors, or a 5 ns
       fight between driver and precharge
     - blocks read_access, read_mismatch, active_power, function
     - ``wr_en`` is ``we`` AND ``wl_en``; ``pre_n`` waits for ``wl_en`` and
       ``wr_en`` to fall
     - the read bench writes and reads complementary data back to back; the
       power bench alternates them; function
   * - 7
     - Sleep set on a falling edge collides with a request at the next
       rising edge
     - ``idle_cycles`` of 1: the whole access runs with sleep high
     - risks function and the controller bench
     - rising-edge state machine with falling-edge ``sleep`` and ``ready``
       registers, as in the event table
     - Icarus event-table test in ``make check`` (``idle_cycles`` 0, 1, 255;
       ``wake_cycles`` 0, 1, 15; requests at the sleep edge and one edge
       later); function
   * - 8
     - Picoampere bias leaves the clamp gates settling for milliseconds
     - ss, 1.08 V, 0 C: SramVSS sits about 80 mV high for milliseconds after
       sleep entry
     - risks bias_startup and the hold margin when cold
     - fixed with finding 1; the start-up bench runs for several times the
       slowest node's C dV / I_b
     - bias_startup at every corner
   * - 9
     - The headroom check counted two thresholds but not P2 and the sink
     - ss, 1.08 V, 0 C: about 1.45 V needed
     - risks the hold margin at ss
     - the datasheet answers the headroom question from simulation at ss
       and states the stack that was used
     - hold_snm and function at ss; the bias generator's datasheet section
   * - 10
     - Thin write margin at sf
     - sf, 1.08 V, 0 C, first write of the inverse pattern
     - risks function at sf
     - the function bench writes both patterns at sf, and the datasheet
       reports the bitline write margin: mean - 3 sigma of 30 samples is
       322 mV at sf and 311 mV at ss, the least, so the margin is not thin
     - function at sf; ``make sweeps`` (write-margin sweep)
   * - 11
     - The model bench's CPU time was undercounted
     - its block runs alone take 240 s or more
     - minor
     - budgeted at 300 s
     - the wall time that ``.ci/run`` prints
   * - 12
     - Which element sets SramVSS (clamp or footer) changes with the corner
     - tt, ss and ff with a wide single footer: the clamp carries under 5%
     - risks model_sleep_current and sleep_current
     - two-high footer; the model must include the footer's off-current
     - the sleep and hold benches print the clamp's and the footer's
       currents; model_sleep_current once the model is built
   * - 13
     - Sleep settling at ss takes about 10 ms of simulated time
     - ss, 1.08 V, 0 C: tau near 2 ms
     - minor (CI time), blocks function at ss if left to default stepping
     - the clock stops during the dwell, which runs with a large maximum step
     - function, hold and startup at ss; the wall time that ``.ci/run``
       prints

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 10 22 18

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``wl_en`` was timed against the register delay alone, while the routed
       controller adds clock tree and output buffers
     - ss: a write to row 5, then to row 6 with its address at the pins
       0.9 to 1.3 ns after the clock. With four stages in the settle chain
       (``wl_en`` at 1.24 ns), an address arriving 1.3 ns after the clock
       lifted the old wordline to 0.84 V
     - blocks function at ss, a silicon bug
     - settle chain of six stages: ``wl_en`` at 1.6 ns at ss, and an address
       as late as 1.5 ns leaves the old row shut. The bench bridges carry the
       kit's clock-to-Q plus a 0.5 ns stand-in (scaled by corner) for the
       routed delay once the controller host is built. The flow's
       output-delay constraint is not built yet
     - function and read at every corner with the delayed bridges; the
       controller flow is on the pending list
   * - 2
     - The macro could enter sleep before the bias generator has started
     - ff, 70 C: power-up, writes, then ``idle_cycles`` of 1 opens the footer
       long before the clamps hold
     - loses data, a silicon bug
     - the controller keeps the state awake until it sees ``bias_ok``
       through two flops. The generator's ``bias_ok`` timer is drawn in the
       first cut but not simulated yet
     - Icarus event-table test (``bias_ok`` low blocks sleep); the function
       bench starts from a supply ramp with ``idle_cycles`` of 1
   * - 3
     - A reset during an access could change the address under an open
       wordline
     - reset 3 ns after the edge of a write to row 5: row 0 takes the data
     - loses another word
     - the macro-facing registers take reset only at a rising edge, so the
       access in progress completes
     - Icarus event-table test (reset in the middle of a write); a
       transistor-level case with reset in mid-write is on the pending list
   * - 4
     - It was undefined whether the host or the controller holds a request
       made during sleep
     - one-cycle request while asleep: the write is lost or doubled
     - loses or duplicates an access
     - the host holds ``req``, ``we``, ``addr`` and ``din`` until an edge with
       ``ready`` high, and the controller stores nothing
     - Icarus event-table test (one held request gives exactly one access)
   * - 5
     - The start-up row passes when the reference never starts, since the
       operating point can converge to the same dead state
     - ss, 1.08 V, 0 C with a start-up circuit that does not fire
     - hides a dead generator
     - the start-up bench requires the reference current after the ramp to
       lie in 0.15 to 1.5 nA (the live reference carries 0.46 to 0.75 nA at
       the five corners), and refuses an operating point whose reference is
       not live
     - bias_startup at every corner; the planted bias-generator fault

Review of the first landing
---------------------------

The landed netlists were read in full, and scratch transients of the array
with the generator at all five corners, and a write and read of the whole
macro from a supply ramp, were run outside the project. Those scratch runs are
not project figures. Every case below was then repaired or answered in the
project, and the last column names the bench that shows it. Figures here are
from ``signoff sim`` runs of that bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 10 22 18

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The whole macro had no DC operating point
     - ss, sf and fs: gmin stepping, source stepping and the transient
       operating point failed; at sf the fallback dropped ``.ic`` and every
       cell came up inverted
     - blocks every macro bench
     - generator start-up released by a copy of the stack device on ``vg``,
       so only a live loop ends it; ``gmin`` and ``abstol`` at 1e-15; the
       start-up load ties each cell's storage nodes to its rails. Macro
       benches ramp the supply from 0 V with ``uic``. Still open under
       mismatch: some hold samples at tt, ss and sf find no operating point
     - bias_startup at five corners, logs without a transient operating
       point; hold_snm (pending until every sample converges)
   * - 2
     - Picoampere sleep currents under default ``gmin`` and ``abstol``
     - ss: the array sleeps on about 80 pA in all
     - risks hold and sleep at ss
     - checked: settled SramVSS and sleep current move by under 0.03%
       between 1e-12, 1e-15 and 1e-17 at ss and tt; 1e-15 kept for the
       operating points
     - sleep bench at ss and tt, three settings, outside CI (entry in
       the design failures)
   * - 3
     - Settling spans 18 us (ff) to 2 ms (ss)
     - a dwell of fixed length is either unsettled at ss or wasted at ff
     - blocks function, hold, sleep and wake
     - the clock stops in sleep and the time step grows; a settling detector
       (SramVSS rising less than 1 mV in 100 us) ends the dwell, with no
       paused or resumed transient; the hold bench takes its level from a
       DC solution with a 16-cell stand-in load, within 1.3 mV of the full
       array at tt and 0.1 mV at ff
     - function, sleep and wake print their dwell; the stand-in check in
       the retention window note
   * - 4
     - Sleep current read on vdda alone
     - fs, 70 C: the bitlines feed the array about as much as vdda
     - risks sleep_current and sleep_reduction
     - ammeters on vdda of the array and of the generator, on all 32
       bitlines and on the generator's vdd; the idle baseline is the array
       alone with the footer on
     - sleep_current and sleep_reduction at ff, with every part printed
   * - 5
     - The clock toggled the periphery in sleep
     - 100 MHz into the clock buffer, address chain and ``pre_n``: about
       14 uA by estimate
     - risks the standby figure
     - the decoder gates its clock buffer with ``!sleep``; ``sleep`` changes
       while clk is low, so the gate can't glitch
     - sleep bench, clock run at 100 MHz after the dwell: 329 nA of
       periphery current against 318 nA with the clock stopped (ff)
   * - 6
     - Power-up timer about 25 times slower than the clamp gates
     - ramp start: ``bias_ok`` near 0.9 ms at tt and 2.6 ms at ss by estimate
     - blocks the ramp-start case
     - one column of the reference into a 12 x 12 um capacitor; ``bias_ok``
       109 to 358 us after the ramp, at least 2.1 times the clamp gates'
       settling (ff)
     - start-up bench prints both times at five corners; the controller's
       Icarus test keeps the state awake until ``bias_ok``
   * - 7
     - Start-up release barely above the leak holding the start node
     - ff, 70 C: both near 0.4 nA, and mismatch doubles the leak
     - risks start-up and every sleep row
     - release from the live loop (copy on ``vg``), leak by a PMOS with its
       gate on its source that tracks the copy; ratio 207 at ff nominal
     - start-up bench prints the start node and the ratio at five corners;
       30 mismatch samples at ff outside CI gave at least 68
   * - 8
     - Read margin measured on a grounded SramVSS
     - a row read lifts SramVSS by some tens of millivolts through the footer
     - minor
     - not repaired in the bench: the README states that the read margin is
       taken with the cell's SramVSS at 0 V. A DC row read was tried with the
       generator's footer, but the other cells of the row settled at their
       metastable point, so the figure was not trusted
     - README, results table
   * - 9
     - The landed footer driver leaked on vdd in sleep
     - ff, 1.32 V, 70 C: three off stages drew about 17 nA from vdd
     - risks sleep_current
     - one inverter with a stacked pull-up, 2.8 nA; the footer gates still
       reach 90% within 0.5 ns at ss
     - sleep_current at ff (generator's vdd part printed)
   * - 10
     - SramVSS spread under mismatch is above the replica budget
     - hold bench, 30 samples: sigma of SramVSS 47 to 71 mV against 35 mV
     - risks hold_snm at ff
     - the reference's pair and mirrors were too small for their offsets
       (case 12); with the larger reference the sigma of SramVSS is 0.6 to
       18 mV at every corner
     - hold_snm at five corners, 30 samples each
   * - 11
     - Macro benches stopped in the supply ramp, and the function bench
       cost 25 to 31 minutes a corner
     - function at tt: time step too small 51 ns into the ramp; read at ss:
       7 of 10 mismatch samples stopped at 122 ns
     - blocks function_typical and the 30-minute CI budget
     - vdd ramps as 100 straight segments of 2 ns, whose breakpoints hold the
       step short; the function bench runs at the default reltol with KLU
       (about 11 minutes a corner), read and power at trtol 7. Read and wake
       keep reltol 1e-4, since 1e-3 moved the access time by 0.12 ns
     - function at five corners, read at ss with 10 samples, power at tt,
       wake at ss
   * - 12
     - The reference had no single live state under mismatch
     - hold bench at ss: 5 of 30 samples without a figure, one settled at a
       reference of 0.5 pA with SramVSS at 0.551 V; a loop-break sweep found
       2 of 30 samples with no live crossing at all
     - blocks hold_snm at ss and sf
     - a 0.3 x 8 um pair at 1 : 12 and mirrors of thirteen series devices;
       the hold and start-up benches refuse a reference outside 0.1 to 3 nA
     - hold_snm, 30 of 30 samples at every corner (mean - 3 sigma 169.9 mV
       at ff, the least)
   * - 13
     - Operating point of the sleeping generator failed when cold
     - hold deck at 0 and 25 C: gmin and source stepping failed, while the
       same samples converged at 50 and 70 C; the start-up bench's own
       operating point fell on the dead state at sf
     - blocks hold_snm and bias_startup
     - the hold and start-up benches solve the operating point at 80 C and
       carry it to the corner by a DC temperature sweep; the cause inside
       the circuit was not isolated
     - hold and startup at five corners, no transient fallback in any log
   * - 14
     - Power-up timer tripped during the start-up kick
     - larger reference: bias_ok at 60 us, clamp gates settled at 148 us
       (tt)
     - risks every sleep row after power-up
     - timer fed by a quarter of the reference through four series pair
       devices; startup.py refuses a bias_ok earlier than twice the clamp
       settling (ratio 2.7 at ff, the least)
     - startup at five corners
   * - 15
     - Strong start-up injector stopped the function bench
     - tt, reltol 1e-3: the self-cascode's inner nodes went to -1.39 V and
       the run stopped at 225 ns
     - blocks function_typical
     - one 0.15 x 10 um injector
     - function at five corners

Review of the second landing
----------------------------

The second landing was read in full (every cell, bench, script and record),
and scratch runs outside the project repeated the whole CI on a clean clone,
ran write, sleep, wake and read sequences of their own at ss, ff, sf and fs,
the hold bench at ff with 1.08 V, and the start-up bench with the supply
stepped from 1.32 V to 1.08 V for 20 us and back while asleep, at sf and ff.
None of those runs found a bit error or a dead reference. The faults below
are the ones that held. Figures are from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 10 22 18

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A dead reference is never re-armed, and ``bias_ok`` stays high
     - after ``start`` releases, its only pull-down is a 12 fA (ss) to
       0.7 pA (sf) leak on about 50 fF, so a loop that died in sleep would
       let the clamps turn off and SramVSS climb past the hold edge
     - risk of data loss
     - open. The controller now leaves sleep when the synchronised
       ``bias_ok`` falls and stays awake until it returns. The generator's
       detector did not land (failure record, section "Dead-reference
       detector and timer cut, not landed"), so the pending list holds
       ``repair-dead-reference``
     - Icarus case of the controller (``make test-ctrl``)
   * - 2
     - The power-up timer's tail draws microamperes in the first sleep
     - ff: ``bias_ok`` at 314 us, the timer at the rail only after about
       1.8 ms, its inverter drawing about 6.1 uA meanwhile; the sleep bench
       waits for the timer, the controller does not
     - risks the standby figure
     - open, with repair 1 (``repair-timer-tail`` in the pending list)
     - none yet
   * - 3
     - No bench printed SramVSS during a row read, so the footer's size
       rested on a comment
     - every corner, most at ff
     - minor
     - the read and power benches print the greatest SramVSS over their
       marked cycles (``sramvss_peak_mv``); the footer keeps its size and its
       comment quotes the read at ss, 22 mV on the extracted array
     - read at ss and power at tt in CI; read at sf with 10 samples in the
       mismatch record
   * - 4
     - Stale records and a results table quoted from a failing run
     - this review's opening, the failure record's trtol values, the README
     - minor
     - corrected; the README quotes the final CI run of this stage only,
       each figure saying schematic or extracted
     - README and records
   * - 5
     - The read mismatch row's corner (ss) was asserted, not shown
     - sf, 1.08 V, 0 C, where the sense delay is shorter for the same cell
       current
     - minor
     - none needed: the nominal run and 10 mismatch samples at sf read every
       bit (access 2.71 to 2.77 ns, SramVSS peak 24.2 to 25.4 mV)
     - ``make mismatch``, recorded in the mismatch record
   * - 6
     - The whole macro's standby was stated nowhere beside the row's figure
     - a chip team reading the datasheet (periphery about 318 nA in sleep
       at ff, outside the row)
     - minor, for the user
     - the datasheet gives the standby current by part at the five corners
     - sleep bench at ff in CI, and at the other four corners outside CI
   * - 7
     - The wake figure assumes the stand-in's clock-to-``sleep`` delay, and
       the address window is given at ss only
     - a shorter path to ``sleep``, or 1.5 ns checked at ff
     - minor, for the user
     - both conditions stated
     - datasheet
