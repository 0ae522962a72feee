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
from the sign-off run of commit 74cf1c7 in a clean clone (`.ci/run`), except where a row names another
run. Open rows are listed in `signoff/pending` with their reasons.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| ota_pm_cds (≥ 55 deg) | 86.6 | 92.6 | 96.5 | 83.2 | ota_ac on the cells |
| ota_pm_int (≥ 55 deg) | 80.8 | 85.8 | 88.7 | 76.2 | ota_ac on the cells |
| integrator_pm (≥ 55 deg) | 69.1 | 69.7 | 68.9 | 67.6 | ota_ac on the cells |
| DC gain, front end (dB; plan 66) | 74.2 | 70.2 | 75.7 | 77.9 | ota_ac on the cells |
| DC gain, integrator1 (dB; plan 66) | 72.2 | 67.8 | 73.2 | 75.3 | ota_ac on the cells |
| DC gain, integrator2 (dB; plan 66) | 72.2 | 68.2 | 72.2 | 75.2 | ota_ac on the cells |
| fe_settling (≤ 0.1 %) | 0.0188 | 0.0212 | 0.0539 | 0.0202 | settle |
| sense step alone (%) | 0.0054 | 0.0634 | 0.0732 | 0.0075 | settle |
| vcm_fe excursion (mV; plan 5) | 2.83 | 1.51 | 0.87 | 4.84 | settle |
| fe_settling_4mhz, stretch (%) | 0.497 | 2.01 | 0.695 | 0.0274 | settle |
| electronic_noise (≤ 3 ug/rtHz, ss_hot), an estimate from .noise | | 2.728 | | | noise |
| pulse-area difference of the two bits (%) | -0.0014 | -0.0015 | -0.0023 | -0.0018 | pulse_area |
| smallest gap around a pull-up (ns) | 2.71 | 4.26 | 2.47 | 1.70 | pulse_area |
| a_fb (g), feedback-path run | 3.668 | 3.027 | 4.360 | 4.370 | loop |
| largest HV gate and drain stress, VGS / VDS, feedback-path run (V) | 2.94 / 2.94 | 2.64 / 2.66 | 3.08 / 3.14 | 3.25 / 3.25 | loop |
| power (≤ 3 mW, tt) | 2.366 | | | | power, `signoff sim` of 191e545 (see below) |

Every ota instance has at least 66 dB at the output common mode that its own CMFB reaches in the
chain (front end 0.41 to 0.51 V, integrators 0.43 to 0.60 V), in five held phases after four periods of
the logic's own phases (benches/ota_ac.py). The noise figure is an estimate from .noise: each stage's
spectrum is counted in the band as the sampling leaves it, and integrator1 is chopped.

In this sign-off run the power bench stopped with "timestep too small" at 4.985 us, near the end of
its last period, in the kit-cell logic under gear with a 1 ns largest step (doc/design_notes.rst,
Simulation time). With a 0.5 ns largest step, now the bench's setting, the bench ran through and drew 2.366 mW at tt
(2.058 core, 0.308 feedback rail) in 28.7 CPU minutes (`signoff sim` of the power bench, commit
191e545); no whole sign-off run has run that setting yet.

Whole loop on transistors, 300 periods from the static start (the mass at rest at x = 0 and integrator1
at its static value), in the same sign-off run (the loop bench at +1 g, main_tt at -1.5 g):

| Run | density (reference) | density error (≤ 0.03) | swing margin (≥ 0.2 V) | excursion (nm) | HV VGS / VDS (V) | iterations a period | CPU min |
|---|---|---|---|---|---|---|---|
| tt, +1 g | 0.640 (0.636) | 0.0037 | 0.312 | 1.30 | 2.93 / 2.93 | 2828 | 68.4 |
| ss_hot, +1 g | 0.665 (0.665) | 0.0002 | 0.340 | 2.15 | 2.62 / 2.62 | 2779 | 66.0 |
| ss_cold, +1 g | 0.615 (0.615) | 0.0003 | 0.347 | 1.51 | 3.07 / 3.08 | 2912 | 71.1 |
| ff_cold, +1 g | 0.610 (0.614) | 0.0044 | 0.275 | 0.71 | 3.23 / 3.23 | 2839 | 71.7 |
| tt, -1.5 g (main_tt) | 0.300 (0.296) | 0.0045 | 0.264 | 0.54 | 2.93 / 2.93 | 2829 | 71.6 |
| tt mismatch sample 1, +1 g | 0.640 (0.636) | 0.0037 | 0.246 | 4.06 | 2.93 / 2.93 | 2853 | 72.6 |
| tt mismatch sample 2, +1 g | 0.635 (0.636) | 0.0013 | 0.315 | 0.55 | 2.93 / 2.93 | 2842 | 71.2 |
| tt mismatch sample 3, +1 g | 0.640 (0.636) | 0.0037 | 0.296 | 2.00 | 2.93 / 2.93 | 2843 | 70.1 |

All eight runs finished, ff_cold among them, which had stopped at a comparator decision in every earlier
sign-off run; the cause of those stops is not found (doc/design_notes.rst, Simulation time), so a later
run may stop again. Every run holds the density within 0.0045 of the reference and at least 0.246 V
from the rails; the highest summing node was 0.71 V. The loop has 355 devices. The CPU minutes were
measured with ten simulations sharing the 8 cores and are over the plan's 60; the ss_cold run with the
machine nearly idle took 67.2 (doc/simulation_budget.rst).

![main_tt: the loop at tt and -1.5 g, sign-off run of 74cf1c7, plotted by benches/loop.py](doc/loop_tt_m1g5.png)

At the crossed corners (`make crossed`, doc/crossed_corners.rst, run on commit 1bab9f6, schematic) every
short bench ran at all seven crossings and one row missed: electronic_noise, 3.412 ug/rtHz (an estimate
from .noise) with ff devices at 1.08 V and 85 C, against 3. The smallest phase margin there was 66.6 deg
(integrator_pm, same corner) and the largest settling error 0.054% (ss devices, 1.08 V, -40 C, vhv 3.0 V).

The logic's OpenROAD flow met its four rows in a design run of the flow bench (`signoff sim` of commit
86eca9a, routed layout): no routing violation, a 5% derate, and worst slack 0.407 ns at the slow and
0.141 ns at the fast Liberty corner (doc/flow.rst). The logic's self-checking bench and reset test in
Icarus (doc/sequencer.rst) found no failure in 800 periods and no unknown output, after it had found
the first period's rst a half tick late. The loop model runs under Verilator and Icarus
(doc/model.rst); at the plan's hand values, untrimmed, it gives 4.52 ug/rtHz at 0 g with the Brownian
term (model). The trim procedure (doc/trim.rst) trims the model's 5 by 5 sensor spread to within 0.41%
of the target readout gain, with no part unstable at 3.0, 3.3 or 3.6 V (model, hand values). The
model's parameters from block simulations, its sign-off benches and the drawn front end are not built
yet.

## Set-up and use

The project needs the `signoff` command installed on the machine (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice,
OpenVAF, Icarus Verilog, Verilator, Yosys and OpenROAD on the path, and the stock OpenROAD flow under
`$FLOW_HOME` for the logic's flow bench (`make flow`, doc/flow.rst).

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
| benches/ | ngspice decks, the command benches (loop, power, ota_ac, pulse_area, sequencer), their measurements and the bitstream measurements, the cosimulation wrapper and the crossed-corner sweep |
| rtl/ | the logic in SystemVerilog, its pin order, its Yosys script and the gate-to-SPICE converter |
| flow/ | the logic's OpenROAD flow: configuration, constraints and the script that times the routed result at both corners |
| model/ | the cycle-based loop model in SystemVerilog (Verilator and Icarus), its driver, and the cycle-level study that set the coefficients A to E |
| trim/ | the production trim procedure (`python3 -m trim`), run on the loop model |
| tb/ | the logic's self-checking testbench, its reset test and the decision source that stands in for the model |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurements, the logic and the converter, test cases and the planted faults |
| doc/ | the datasheet, loop signs, design review, design notes, the loop's simulation budget, the model, trim, logic bench and flow, and the loop plot |
