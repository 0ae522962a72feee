# dilate-loop

dilate-loop is a closed-loop switched-capacitor sigma-delta readout for a capacitive MEMS accelerometer,
built as a hard macro on IHP SG13G2. The proof mass forms the first two integrators of an
electromechanical loop, and a second-order switched-capacitor filter with electronic feedback adds two
more. A 1-bit quantizer drives electrostatic force on the sensor's own electrodes in the second half of
every 500 ns period. The core runs on sg13_lv at 1.2 V and the force feedback on sg13_hv at 3.3 V. The
target is ±2 g full scale at 2 MHz sampling, a 250 Hz band and 6 ug/rtHz total noise.

```
 rotor    o<--[excitation]<------------------------ sns ---------------------+
 stator_p o<->[fb_switch]--sum_p--+-------------------+                      |  chopped
 stator_n o<->[fb_switch]--sum_n--+ frontend          |--A, CDS-->[integrator1]--B-->[integrator2]
           stacked, ^  ^  ^  excb>| ota_fe, C_REF,    |--C, CDS------------------------>|   |
           pre ->vpre  |  |       | C_INT             |          D (bit change) ^    E ^   |
     [level_shifter] x3           +-------------------+                         +-----+   |
     [level_shifter_bbm] x2 (pull-ups, interlocked)                                       |
                ^ up, dn, iso and complements; pre straight to fb_switch                  |
 clk o--[logic: sequencer, bit register, phase gating]<-- decision --[comparator, SR latch]<+
                | every switch phase and complement, chop, trim codes and complements  bit o
 ibias o--[bias]--> ota bias, vcm_fe, vcm_int, vpre, stack rails vpr and vnr, HV gate rails
```

## Results

All figures are from schematic simulations with estimated wire loads; no block is drawn yet. The
runs are `signoff sim signoff/dilate_loop.toml BENCH --corner CORNER`, except where a row names
another run. Open rows are listed in `signoff/pending` with their reasons.

Block rows, `signoff sim signoff/dilate_loop.toml BENCH --corner CORNER` and the sign-off run of commit
9818f30 in a clean clone (the same figures):

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| ota_pm_cds (≥ 55 deg) | 85.2 | 84.8 | 83.0 | 85.3 | ota_ac |
| ota_pm_int (≥ 55 deg) | 90.0 | 89.9 | 85.2 | 89.7 | ota_ac |
| integrator_pm (≥ 55 deg) | 80.9 | 81.6 | 80.4 | 79.8 | ota_ac |
| fe_settling (≤ 0.1 %), `signoff sim` of commit 0d16e62 | 0.0239 | 0.182 | 0.0322 | 0.0018 | settle |
| electronic_noise (≤ 3 ug/rtHz, ss_hot), an estimate from .noise | 2.57 | 3.06 | | | noise |
| power (≤ 3 mW, tt): 1.71 core, 0.28 feedback rail, cycles 4 to 11 of 12 | 1.99 | | | | power |
| feedback acceleration a_fb (g), feedback-path run | 3.887 | 3.201 | 4.623 | 4.637 | loop |

Whole loop on transistors, 300 periods from reset with the mass at rest at x = 0, in the sign-off run of
9818f30 (the loop bench at +1 g, main_tt at -1.5 g):

| Run | density (reference) | density error (≤ 0.03) | swing margin (≥ 0.2 V) | excursion | CPU min |
|---|---|---|---|---|---|
| ss_cold, +1 g | 0.605 (0.608) | 0.003 | 0.319 | 1.3 nm | 45.1 |
| ss_hot, +1 g | 0.675 (0.656) | 0.019 | 0.301 | 3.2 nm | 44.5 |
| tt, -1.5 g (main_tt) | 0.230 (0.307) | 0.077 | 0.099 | 16.7 nm | 43.6 |
| tt mismatch sample 2, +1 g | 0.605 (0.629) | 0.024 | 0.277 | 6.9 nm | 43.6 |
| tt, +1 g; ff_cold; samples 1 and 3 | stopped with "timestep too small" at a comparator decision | | | | |

The loop holds its density at both slow corners. At -1.5 g the integrators, started from reset, have
not reached the level that the input needs before the window opens, and the mass swings out to 16.7 nm
and back (below), so main_tt is missed; starting each run from the loop's static state is the planned
fix. Four of the eight runs stopped with "timestep too small" at the instant the comparator decides.
The loop has 327 devices and took about 2100 Newton iterations a period; the CPU minutes were measured
with eight simulations sharing the 8 cores (doc/simulation_budget.rst).

![the loop at tt and -1.5 g, sign-off run of 9818f30, plotted by benches/loop.py](doc/loop_tt_m1g5.png)

The noise figure is an estimate: ngspice has no periodic noise analysis, so each of the two samples of
the output CDS is taken from .noise in its own static configuration and folded into the band below
1 MHz. Rows of the model, the trim, the logic's own bench and flow, and the drawn front end are not
built yet.

## Set-up and use

The project needs the `signoff` command installed on the machine (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice,
OpenVAF, Icarus Verilog, Verilator and Yosys on the path.

    make loop     # the whole loop at typical (-1.5 g, ACCEL_G=1 for the other sign): density and build/loop.png
    make test     # builds everything, runs the unit tests and `signoff run` on every configuration, prints signoff/pending

At +1 g the tt run stops with "timestep too small" at 75 us, as in the table above.
`.ci/run` checks that the tools are installed and calls `make test`. Both targets install the Python
packages that the benches import (pytest, matplotlib) first.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top subcircuit dilate_loop |
| benches/ | ngspice decks and the command benches (loop, power) with their measurements |
| rtl/ | the logic in SystemVerilog, its pin order, its Yosys script and the gate-to-SPICE converter |
| model/ | the cycle-level study that set the coefficients A to E |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurements, the logic and the converter, test cases and the planted faults |
| doc/ | loop signs, design review, design notes and the loop's simulation budget |
