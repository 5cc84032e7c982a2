# wellsleep

wellsleep is a 256-bit (16 words of 16 bits) always-on retention SRAM macro on IHP SG13G2 for the configuration and fault log of a power-management chip. In sleep its wake footer opens and the array ground (SramVSS) floats up on the cells' own leakage until a replica-cell bias generator clamps it, so every cell keeps about two thresholds across it. The target is a standby current of at most 120 nA for the array and its bias generator together, from the 1.2 V logic rail, at ff, 1.32 V, 70 C. Every device is sg13_lv.

The circuits are hand-written SPICE in `cells/`, the controller is SystemVerilog in `rtl/`, and the array with its SramVSS rail is drawn by a short KLayout script in `layout/`. Every macro bench simulates the extracted array with the other blocks as schematics, and the whole macro writes, sleeps, wakes and reads back at 100 MHz on transistors, with the controller acting through ngspice's d_cosim and Icarus. The real-number model and the controller's place-and-route are still to come, and two repairs of the bias generator found in the design review are open. `signoff/pending` lists every row and part that is not met or not built, with its reason.

## Block diagram

```
 host: clk rst_n req we addr[3:0] din[15:0] idle_cycles[7:0] wake_cycles[3:0]
                 |
        +--------v---------+   ready
        | wellsleep_ctrl   |--------------------------------------> host
        +--+---+-----------+
      a_q[3:0] | d_q, we_q, ce_q     sleep            bias_ok
           |   |                      |                  ^
 +---------v-+ |  wl[15:0] +----------v-+ SramVSS +------+-----------------+
 | decoder   |------------>|  array     |<------->| biasgen                |
 | WL drivers| wr_en, sae, | 16 x 16 6T |         | nA reference, replicas,|
 | delays    | pre_n       +-----+------+         | clamps, two-high footer|
 +-----+-----+             bl/blb[15:0]           +------------------------+
       |                       |
       |                 +-----v--------+   +-----------+
       +---------------->| column x16   |-->| sense x16 |--> q[15:0]
                         | precharge,   |   | latch SA, |
                         | write driver |   | out latch |
                         +--------------+   +-----------+
```

## Results

Every figure is from the run of `.ci/run` on a clean clone of main at commit 05e1ae4 on 2026-12-23 (`make check`, 8 cores, wall time 2222 s). `signoff run signoff/array.toml` ended SIGNOFF PASS and `signoff run signoff/wellsleep.toml` SIGNOFF OPEN, with every failed item on the pending list. The macro benches simulate the extracted array with the other blocks as schematics, and signoff words their rows as met on the schematic because those blocks have no layout. The cell benches (hold and read noise margins) run on the bit cell's schematic. A row marked pending is listed with its reason in `signoff/pending`. The wall time of each run is in `doc/bench-times.md`.

| Row | Limit | Bench | Corner | Figure | Netlist |
|---|---|---|---|---|---|
| Read access, clock to last q | <= 4 ns | read | ss, 1.08 V, 0 C | 3.23 ns (SramVSS at most 22.0 mV) | extracted array |
| Read with mismatch, bit errors | 0 | read, 10 samples | ss, 1.08 V, 0 C | 0 in every sample | extracted array |
| Read noise margin, mean - 3 sigma | >= 40 mV | readsnm, 30 samples | ff, 1.32 V, 70 C (worst of five) | 76.3 mV | bit cell schematic |
| Hold noise margin, mean - 3 sigma | >= 50 mV | hold, 30 samples | ff, 1.32 V, 70 C (worst of five) | 169.9 mV | bit cell and generator schematic |
| Sleep current, array and generator | <= 120 nA | sleep | ff, 1.32 V, 70 C | 30.79 nA | extracted array |
| Sleep reduction | >= 3 | sleep | ff, 1.32 V, 70 C | 6.04 | extracted array |
| Sleep reduction, stretch | >= 10 | sleep | ff, 1.32 V, 70 C | 6.04, missed (gates nothing) | extracted array |
| Wake to first read | <= 10 ns | wake | ss, 1.08 V, 0 C | 6.98 ns with `sleep` about 1.2 ns after the falling clock (controller stand-in) | extracted array |
| Active power, 100 MHz | <= 250 uW | power | tt, 1.2 V, 25 C | 151.6 uW (SramVSS at most 31.9 mV) | extracted array |
| Function, bit errors | 0 | function | tt, 1.2 V, 25 C | 0 | extracted array |
| Function at every corner, bit errors | 0 | function | all five | 0 at every corner | extracted array |
| Bias start-up error | <= 20 mV | startup | all five | 0.528 mV worst (ss) | extracted array |
| Array leakage into SramVSS, 0.54 V across the cells | <= 75 nA | leakage | ff, 1.32 V, 70 C | 20.4 nA; DRC clean, LVS match, 2755.9 um2 | extracted array |
| Model sleep current against transistors | within 25% | model | all five | pending, model not built | |
| Controller bench, reset test, flow and slack | 0 failures, 0 unknown outputs, 0 violations, slack >= 0 | ctrl, flow | tt | pending: the reset test runs in `make check`, the rest is not built | |

The runs of that CI add up to 223 CPU minutes, more than the 200 that let CI finish within two hours on a 2-core machine, and the function bench alone takes 125 of them. This is listed in `signoff/pending`. Outside CI, `make crossings` and `make mismatch` record the function, hold and start-up benches at the crossings of the supply and temperature ranges and extra mismatch samples (`doc/crossings.md`, `doc/mismatch.md`). The whole macro's standby current by part is in the datasheet.

The read noise margin is taken with the cell's SramVSS at 0 V. In a read the footer lets SramVSS rise by some tens of millivolts, which the bench leaves out, because a DC row read on the footer left the row's other cells at their metastable point.

Which stack sets the sleep level at each corner, the retention window and its margins are in `doc/retention-window.md`. The pins, operating modes, the choice of N-sleep and the replica stacks' headroom at slow and cold are in `doc/datasheet.md`.

## Tools

`signoff` is a tool that the project needs: it is the project's sign-off command, installed on the build machine, and the project neither writes nor wraps its checks. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN.

The checks also use ngspice, Icarus Verilog, Yosys (with its built-in `read_slang`), Python 3 with NumPy, KLayout's Python module through `$PYTHON_EXE` (which draws the array), and the IHP SG13G2 kit under `$PDK_ROOT`. signoff runs the kit's DRC, LVS and extraction of the array itself. `make sweeps` also uses matplotlib, which it installs from PyPI when it is missing.

## Use

    make              # builds the controller, the host and the array's GDS, and runs the function bench at the typical corner
    make check        # builds, runs the project's tests and signoff run on every configuration in signoff/
    make sweeps       # the retention window of the bit cell at every corner, outside CI
    make picture      # the pictures of the drawn array in doc/
    make crossings    # function, hold and start-up at the crossings of the supply and temperature ranges, outside CI
    make mismatch     # mismatch samples of the sleep, start-up and read benches beyond CI's, outside CI

`.ci/run` installs what the checks use, prints the number of cores, runs `make check`, prints `signoff/pending` and its own wall time. The two campaigns write their records to `doc/crossings.md` and `doc/mismatch.md`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `wellsleep.sp` |
| layout/ | the array's layout script and the script that draws its pictures |
| rtl/ | the controller |
| benches/ | ngspice decks, their measurement scripts, and the controller's host for d_cosim in `benches/host/` |
| sweeps/ | the sweeps of `make sweeps` and the campaigns' configuration and records script |
| tests/ | Icarus tests of the controller, tests of the measurement code, test inputs in `tests/cases/` |
| signoff/ | the configurations of the macro and of the drawn array, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the retention window, the campaigns' records, bench times and pictures |
