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

All figures are from schematic simulations with estimated wire loads; no block is drawn yet. They come
from the sign-off run of commit 216140e in a clean clone (`.ci/run`, SIGNOFF FAIL), except where a row
names another run. Open rows are listed in `signoff/pending` with their reasons.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| ota_pm_cds (≥ 55 deg) | 94.4 | 96.7 | 97.2 | 92.5 | ota_ac on the cells, `signoff sim` of ca75bba |
| ota_pm_int (≥ 55 deg) | 96.6 | 99.0 | 101.2 | 95.2 | ota_ac on the cells, `signoff sim` of ca75bba |
| integrator_pm (≥ 55 deg) | 69.1 | 69.7 | 68.9 | 67.6 | ota_ac on the cells, `signoff sim` of ca75bba |
| DC gain, front end (dB; plan 66) | 43.6 | 41.1 | 43.9 | 46.5 | ota_ac on the cells, `signoff sim` of ca75bba |
| DC gain, integrator1 (dB; plan 66) | 72.2 | 67.8 | 73.2 | 75.3 | ota_ac on the cells, `signoff sim` of ca75bba |
| DC gain, integrator2 (dB; plan 66) | 72.2 | 68.2 | 72.2 | 75.2 | ota_ac on the cells, `signoff sim` of ca75bba |
| fe_settling (≤ 0.1 %) | 0.0493 | 0.327 | 0.0851 | 0.00161 | settle |
| sense step alone (%) | 0.0834 | 0.421 | 0.114 | 0.0103 | settle |
| vcm_fe excursion (mV; plan 5) | 5.49 | 4.72 | 4.35 | 6.16 | settle |
| fe_settling_4mhz, stretch (%) | 2.93 | 6.48 | 2.72 | 0.886 | settle |
| electronic_noise (≤ 3 ug/rtHz, ss_hot), an estimate from .noise | | 2.749 | | | noise |
| a_fb (g), feedback-path run | 3.668 | 3.027 | 4.360 | 4.370 | loop |
| largest HV gate and drain stress, VGS / VDS, feedback-path run (V) | 2.94 / 2.94 | 2.64 / 2.66 | 3.08 / 3.14 | 3.25 / 3.25 | loop |
| power (≤ 3 mW, tt) | stopped | | | | power |

The power bench stopped with "timestep too small" at 2.24 us on a node of the kit-cell logic; with the
stacked switches alone it drew 2.085 mW at tt (1.774 core, 0.311 feedback rail, `signoff sim` of the
power bench). The integrators' ota reaches 66 dB at every corner; the front end's does not (R17,
doc/design_review.rst). The ota_ac rows come from the cells' own loops (benches/ota_ac.py), in five held
phases after four periods of the chain's own phases, each DC gain at the output common mode that the
cell's CMFB reached (front end 0.38 to 0.51 V, integrators 0.43 to 0.61 V). The tt column ran at f1b73d9,
whose bench differs from ca75bba only in the nodesets that start its operating points. The noise figure is an estimate from .noise: each stage's spectrum is counted in
the band as the sampling leaves it, and integrator1 is chopped.

Whole loop on transistors, 300 periods from the static start (the mass at rest at x = 0 and integrator1
at its static value), in the same sign-off run (the loop bench at +1 g, main_tt at -1.5 g):

| Run | density (reference) | density error (≤ 0.03) | swing margin (≥ 0.2 V) | excursion (nm) | HV VGS / VDS (V) | iterations a period | CPU min |
|---|---|---|---|---|---|---|---|
| tt, +1 g | stopped at 34.45 us, timestep too small | | | | | | |
| ss_hot, +1 g | 0.665 (0.665) | 0.0002 | 0.339 | 1.62 | 2.62 / 2.62 | 2192 | 37.5 |
| ss_cold, +1 g | stopped at 98.46 us, timestep too small | | | | | | |
| ff_cold, +1 g | stopped at 82.96 us, timestep too small | | | | | | |
| tt, -1.5 g (main_tt) | stopped at 107.45 us, timestep too small | | | | | | |
| tt mismatch sample 1, +1 g | 0.64 (0.636) | 0.0037 | 0.296 | 3.44 | 2.93 / 2.93 | 2257 | 35.4 |
| tt mismatch sample 2, +1 g | 0.635 (0.636) | 0.0013 | 0.312 | 0.59 | 2.92 / 2.92 | 2258 | 35.2 |
| tt mismatch sample 3, +1 g | 0.64 (0.636) | 0.0037 | 0.338 | 0.30 | 2.92 / 2.92 | 2250 | 36.1 |

The four runs that finished (ss_hot and the three mismatch samples) hold the density within 0.0037 of
the reference and keep at least 0.296 V from the rails, so whole_loop_mismatch is met. The other four
stopped with "timestep too small" about 1.8 ns after a comparator decision; the stops and what was tried
are in doc/design_notes.rst (Simulation time). In an earlier sign-off run of the same design without the
RC at the logic's decision input (commit 243533f), tt, ss_hot and ff_cold finished with density errors
of 0.0037, 0.0002 and 0.0006. Before the stacked switches, main_tt was met at tt and -1.5 g with a
density of 0.315 against 0.307 and a swing margin of 0.332 V (`signoff sim` of the loop bench at
3e4bb82). The loop has 352 devices; the CPU minutes were measured with ten simulations sharing the 8
cores (doc/simulation_budget.rst).

![the loop at ss_hot and +1 g, sign-off run of 216140e, plotted by benches/loop.py](doc/loop_ss_hot_p1g.png)

At the crossed corners (`make crossed`, doc/crossed_corners.rst, commit 73cceb2) every short bench ran, and
two rows missed: electronic_noise (3.111 ug/rtHz with ff devices at 1.08 V and 85 C) and fe_settling
(0.183% with ss devices and fast passives).

Rows of the model, the trim, the logic's own bench and flow, and the drawn front end are not built yet.

## Set-up and use

The project needs the `signoff` command installed on the machine (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice,
OpenVAF, Icarus Verilog, Verilator and Yosys on the path.

    make loop     # the whole loop at typical (-1.5 g, ACCEL_G=1 for the other sign): density and build/loop.png
    make test     # builds everything, runs the unit tests and `signoff run` on every configuration, prints signoff/pending

`.ci/run` checks that the tools are installed and calls `make test`. Both targets install the Python
packages that the benches import (pytest, matplotlib) first. `signoff run` gets two runs more than
the machine has cores (`JOBS`), so that the eight loop runs and the power bench share the machine in
one round. `make crossed` runs each block's shortest bench at the crossed corners, outside CI, and
writes doc/crossed_corners.rst.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top subcircuit dilate_loop |
| benches/ | ngspice decks, the command benches (loop, power), their measurements, the cosimulation wrapper and the crossed-corner sweep |
| rtl/ | the logic in SystemVerilog, its pin order, its Yosys script and the gate-to-SPICE converter |
| model/ | the cycle-level study that set the coefficients A to E |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurements, the logic and the converter, test cases and the planted faults |
| doc/ | loop signs, design review, design notes, the loop's simulation budget and the loop plot |
