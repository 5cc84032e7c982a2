# wellsleep

wellsleep is a 256-bit (16 words of 16 bits) always-on retention SRAM macro on IHP SG13G2 for the configuration and fault log of a power-management chip. In sleep its wake footer opens and the array ground (SramVSS) floats up on the cells' own leakage until a replica-cell bias generator clamps it, so every cell keeps about two thresholds across it. The target is a standby current of at most 120 nA for the array and its bias generator together, from the 1.2 V logic rail, at ff, 1.32 V, 70 C. Every device is sg13_lv.

The circuits are hand-written SPICE in `cells/`, the controller is SystemVerilog in `rtl/`, and every figure below comes from the schematic. The whole macro writes, sleeps, wakes and reads back at 100 MHz on transistors, with the controller acting through ngspice's d_cosim and Icarus. The array is not drawn yet, so no figure is extracted, and the real-number model and the controller's place-and-route are still to come. `signoff/pending` lists every row and part that is not met or not built, with its reason.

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

Every figure is from the schematic and from the run of `.ci/run` on a clean clone of main on 2026-12-23 (`signoff run signoff/wellsleep.toml`, last line SIGNOFF FAIL because one read mismatch sample stopped in the supply ramp; the read deck was then changed and rerun alone; CI wall time 1684 s on 8 cores). A row marked pending is listed with its reason in `signoff/pending`. The wall time of each bench at each corner in that run is in `doc/bench-times.md`.

| Row | Limit | Bench | Corner | Figure | Run |
|---|---|---|---|---|---|
| Read access, clock to last q | <= 4 ns | read | ss, 1.08 V, 0 C | 3.20 ns (3.21 ns in CI at trtol 7) | `signoff sim signoff/wellsleep.toml read --corner ss_1p08V_0C`, 2026-12-23 |
| Read with mismatch, bit errors | 0 | read, 10 samples | ss, 1.08 V, 0 C | 0 in every sample (trtol 5; in CI at trtol 7 sample 6 stopped in the supply ramp) | `signoff sim signoff/wellsleep.toml read --corner ss_1p08V_0C`, 2026-12-23 |
| Read noise margin, mean - 3 sigma | >= 40 mV | readsnm, 30 samples | ff, 1.32 V, 70 C (worst of five) | 76.3 mV | CI, 2026-12-23 |
| Hold noise margin, mean - 3 sigma | >= 50 mV | hold, 30 samples | ff, 1.32 V, 70 C (worst of five) | 169.9 mV | CI, 2026-12-23 |
| Sleep current, array and generator | <= 120 nA | sleep | ff, 1.32 V, 70 C | 31.2 nA | CI, 2026-12-23 |
| Sleep reduction | >= 3 | sleep | ff, 1.32 V, 70 C | 6.01 | CI, 2026-12-23 |
| Sleep reduction, stretch | >= 10 | sleep | ff, 1.32 V, 70 C | 6.01, missed (gates nothing) | CI, 2026-12-23 |
| Wake to first read | <= 10 ns | wake | ss, 1.08 V, 0 C | 6.97 ns | CI, 2026-12-23 |
| Active power, 100 MHz | <= 250 uW | power | tt, 1.2 V, 25 C | 138.5 uW | CI, 2026-12-23 |
| Function, bit errors | 0 | function | tt, 1.2 V, 25 C | 0 | CI, 2026-12-23 |
| Function at every corner, bit errors | 0 | function | all five | 0 at every corner (the array is not drawn, so not extracted) | CI, 2026-12-23 |
| Bias start-up error | <= 20 mV | startup | all five | 0.104 mV worst (ss) | CI, 2026-12-23 |
| Model sleep current against transistors | within 25% | model | all five | pending, model not built | |
| Controller bench, reset test, flow and slack | 0 failures, 0 unknown outputs, 0 violations, slack >= 0 | ctrl, flow | tt | pending: the reset test runs in `make check`, the rest is not built | |

The read noise margin is taken with the cell's SramVSS at 0 V. In a read the footer lets SramVSS rise by some tens of millivolts, which the bench leaves out, because a DC row read on the footer left the row's other cells at their metastable point.

Which stack sets the sleep level at each corner, the retention window and its margins are in `doc/retention-window.md`. The pins, operating modes, the choice of N-sleep and the replica stacks' headroom at slow and cold are in `doc/datasheet.md`.

## Tools

`signoff` is a tool that the project needs: it is the project's sign-off command, installed on the build machine, and the project neither writes nor wraps its checks. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN.

The checks also use ngspice, Icarus Verilog, Yosys (with its built-in `read_slang`), Python 3 with NumPy, and the IHP SG13G2 kit under `$PDK_ROOT`. `make sweeps` also uses matplotlib, which it installs from PyPI when it is missing.

## Use

    make          # builds and runs the function bench at the typical corner
    make check    # builds, runs the project's tests and signoff run on every configuration in signoff/
    make sweeps   # the retention window of the bit cell at every corner, outside CI

`.ci/run` installs what the checks use, runs `make check`, prints `signoff/pending` and its own wall time.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `wellsleep.sp` |
| rtl/ | the controller |
| benches/ | ngspice decks, their measurement scripts, and the controller's host for d_cosim in `benches/host/` |
| sweeps/ | the retention-window sweep that `make sweeps` runs |
| tests/ | Icarus tests of the controller, tests of the measurement code, test inputs in `tests/cases/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the retention window and its committed sweep results |
