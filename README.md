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
     [level_shifter] x3           +-------------------+          D (bit change) ^    E ^   |
     [level_shifter_bbm] x2 (pull-ups, interlocked)                             +-----+   |
                ^ up, dn, iso and complements                                             |
 clk o--[logic: sequencer, bit register, phase gating]<-- decision --[comparator, SR latch]<+
                | every switch phase and complement, trim codes and complements      bit o
 ibias o--[bias]--> ota bias, vcm_fe, vcm_int, HV gate rails
```

## Results

All figures are from schematic simulations with estimated wire loads; no block is drawn yet. The
runs are `signoff sim signoff/dilate_loop.toml BENCH --corner CORNER`, except where a row names
another run. Open rows are listed in `signoff/pending` with their reasons.

@RESULTS@

The noise figure is an estimate: ngspice has no periodic noise analysis, so each of the two samples of
the output CDS is taken from .noise in its own static configuration and folded into the band below
1 MHz. Rows of the model, the trim, the logic's own bench and flow, and the drawn front end are not
built yet.

## Set-up and use

The project needs the `signoff` command installed on the machine (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice,
OpenVAF, Icarus Verilog, Verilator and Yosys on the path.

    make loop     # the whole loop at typical (+1 g, ACCEL_G=-1.5 for the other sign): density and build/loop.png
    make test     # builds everything, runs the unit tests and `signoff run` on every configuration, prints signoff/pending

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
