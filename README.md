# dilate-loop

dilate-loop is a closed-loop switched-capacitor sigma-delta readout for a capacitive MEMS accelerometer,
built as a hard macro on IHP SG13G2. The proof mass forms the first two integrators of an
electromechanical loop, and a second-order switched-capacitor filter with electronic feedback adds two
more. A 1-bit quantizer drives electrostatic force on the sensor's own electrodes in the second half of
every 500 ns period. The core runs on sg13_lv at 1.2 V and the force feedback on sg13_hv at 3.3 V. The
target is ±2 g full scale at 2 MHz sampling, a 250 Hz band and 6 ug/rtHz total noise.

```
 rotor    o<--[excitation]<------------------------ sns ---------------------+
 stator_p o<->[fb_switch]--sum_p--+-------------------+                      |
 stator_n o<->[fb_switch]--sum_n--+ frontend          |--A, CDS-->[integrator1]--B-->[integrator2]
                ^  ^  ^   excb -->| ota, C_REF, C_INT |--C, CDS------------------------>|   |
           [level_shifter] x5     +-------------------+          D (bit change) ^    E ^   |
                ^ up, dn, iso                                                    +-----+   |
           [phase_driver] <-- held bit <-- [comparator, SR latch, bit register] <----------+--o bit
                ^ every switch gate
 clk o--[sequencer]--phases            ibias o--[bias]--> ota bias, vcm_fe, vcm_int, HV gate rails
```

## Results

All figures are from schematic simulations with estimated wire loads; no block is drawn yet. The
runs are `signoff sim signoff/dilate_loop.toml BENCH --corner CORNER`. Open rows are listed in
`signoff/pending` with their reasons.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| ota_pm_cds (≥ 55 deg) | 85.2 | 84.8 | 83.0 | 85.3 | ota_ac |
| ota_pm_int (≥ 55 deg) | 90.0 | 89.9 | 85.2 | 89.7 | ota_ac |
| integrator_pm (≥ 55 deg) | 80.9 | 81.6 | 80.4 | 79.8 | ota_ac |
| fe_settling (≤ 0.1 %) | 0.40 | 1.29 | 0.33 | 0.16 | settle |
| electronic_noise (≤ 3 ug/rtHz, ss_hot), an estimate from .noise | 2.57 | 3.06 | 2.46 | 2.05 | noise |
| feedback acceleration a_fb (g), from the feedback-path run | 3.65 | 2.99 | 4.33 | | loop |
| power (≤ 3 mW, tt): 1.70 core, 0.33 feedback rail, over cycles 20 to 39 of 40 | 2.04 | | | | power |

No 300-cycle loop run has finished yet. The whole-loop, swing and model rows are open: a 300-cycle run
needs an estimated 90 CPU minutes or more at tt and more at the slow corners, over the loop bench's
40-minute limit (doc/design_notes.rst). The power figure comes from the sign-off run of the power bench,
which took 47 CPU minutes for 40 cycles with the sequencer as kit cells. A loop run at
tt and +1 g with looser solver tolerances ran 105 periods before it stopped with "timestep too small".
In that window the mass moved to 3.6 nm and turned back, against 48 nm open loop at 1 g, and every
integrator output stayed between 0.43 and 0.75 V.

![first 105 periods of the loop at tt, +1 g](doc/loop_tt_partial.png)

The noise figure is an estimate: ngspice has no periodic noise analysis, so each of the two samples of
the output CDS is taken from .noise in its own static configuration and folded into the band below
1 MHz. Rows of the model, the trim, the sequencer's flow and the drawn front end are not built yet.

## Set-up and use

The project needs the `signoff` command installed on the machine (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice,
OpenVAF, Icarus Verilog and Yosys on the path.

    make loop     # the whole loop at typical (+1 g, ACCEL_G=-1.5 for the other sign): density and build/loop.png
    make test     # builds everything, runs the unit tests and `signoff run` on every configuration, prints signoff/pending

`.ci/run` calls `make test`. Both targets install the Python packages that the benches import (pytest,
matplotlib) first.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top subcircuit dilate_loop |
| benches/ | ngspice decks and the command benches (loop, power) with their measurements |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the gate-to-SPICE converter |
| model/ | the cycle-level study that set the coefficients A to E |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurements, test cases and the planted faults |
| doc/ | loop signs, design review and design notes |
