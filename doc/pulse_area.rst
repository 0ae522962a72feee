Force pulses and switch gaps
============================

Each period the held bit pulls one stator to vhv for 16 half ticks (250 ns) and the other is held at
0 V. The bit register loads at dump, so both edges of every pulse are set by the logic's phases and
not by the comparator's decision time (R4 in doc/design_review.rst). The pulse-area bench
(``benches/pulse_area.py``, signoff bench ``pulse_area``) shows this at the transistor level: the pulse
of a held 1 carries the same force impulse as that of a held 0, whatever the previous bit and whenever
the decision arrived, and no pull-up conducts together with its electrode's pull-down or isolation
switch.

Bench
-----

The logic (``rtl/sequencer.sv``) first runs alone in Icarus with the bench clock, a reset and a
decision input that changes either 2 ns after cmp rises (early) or 6 ns before the clock edge that
loads the bit register (late). The bench fails if any output is unknown after the reset asserts, if
the printout stops before the logic bench's last line, or if any edge of the phases that the deck uses
leaves the half-tick grid by more than 1 ps. These edges then drive the feedback path of
``benches/fbpath.sp`` (bias, five level shifters, both fb_switch stacks, the excitation, the sensor with
its 2 pF pads, and the front end with its clear, phases and C_INT code) in place of that deck's
hand-written phases, each 1 ns after the logic's edge with a 0.3 ns ramp through 1.5 kohm, as the
loop's cosimulation gives them. The held bits after the first, pulse-free period are 0, 1, 1, 0, 1,
0, 0; the first pulse follows a period without one and is not counted. The six pulses that are
counted hold each bit value after the same bit, after the other bit with an early decision, and after
the other bit with a late one.

The run starts from an operating point, so vcm_fe and the rails start settled. A first version drove
the path from the logic by d_cosim, as the loop does; it was replaced for the reasons in
doc/design_notes.rst (Pulse-area bench).

Figures
-------

The pulse area of a period is the integral of (V_pulsed - V_rotor)^2 - (V_other - V_rotor)^2 from one
rise of iso to the next, which holds the whole pulse, its float and its dump. It is the net force
impulse over C0/(2 d0), so a_fb is its mean times C0/(2 d0 m g0 T). The difference is the mean area of
the held 1 less that of the held 0, over the mean of the two. The spread is the largest less the
smallest area within one bit value, over the same mean. The offset is the difference expressed as
acceleration, a_fb times half the relative difference.

A switch counts as on while the gate drive of its outer, switched device (gate over the lower of drain
and source for nMOS, the higher of them over the gate for pMOS) exceeds its threshold. The thresholds
are the gate drives at which each device carries about 1 uA at the corner where it leaks most, from design DC
sweeps of the kit's models at the four corners:

.. list-table::
   :header-rows: 1

   * - Switch, outer device
     - Threshold (V)
     - Current at the threshold
   * - pull-up, sg13_hv pMOS 360/0.5 um, \|VDS\| 1.5 V
     - 0.40
     - 0.91 uA at ss_hot, 0.27 uA at tt, under 0.04 uA cold
   * - pull-down and iso, sg13_hv nMOS 60/0.6 and 50/0.6 um, VDS 1.5 V
     - 0.40
     - under 0.15 uA
   * - precharge, sg13_lv nMOS 20/0.13 um, VDS 0.3 V
     - 0.25
     - under 1 uA (1 uA is reached at 0.27 to 0.40 V)

A gap is the time from one switch's turning off to the other's turning on at these thresholds, and is
negative by the length of any overlap. The rows judge the pull-up against the pull-down and the iso
switch of its own electrode. The gaps of the other pairs are printed and gate nothing.

Limits
------

The noise budget in the plan (electronic 2.3, quantization 1.5 and Brownian 4.6 ug/rtHz) comes to
5.36 ug/rtHz against the 6 ug/rtHz limit, which leaves 2.7 ug/rtHz. The force pulses are given
1 ug/rtHz of it, which raises the total to 5.45 ug/rtHz. A force error that changes from period to
period, folded white from the 1 MHz Nyquist band, reaches that density at 1 mg rms a period. A pulse
area that varies within a bit value by a spread w (as a fraction of the mean) has an rms of at most
w/2, in acceleration a_fb w/2. A difference d between the bit values is an offset of a_fb d/2, which
no row of the specification bounds; it is held to the same 1 mg, the size at which it would take the
whole share if it moved with the input, as the pulse edge did when the decision set it (R4). Both
limits come to 2 mg over the largest a_fb, 4.37 g at 3.6 V, which is 0.045%. At 3.3 V one ns of pulse
is 0.0147 g of force a period, half the 0.029 g per ns of R4, where the nanosecond moves from one
electrode to the other, so 0.045% of the pulse is 0.11 ns of either edge.

No pull-up may conduct with its electrode's pull-down or iso switch (R4, R23), so the overlap row's
limit is 0 ns. The gap row asks for 0.5 ns, so that the break-before-make interlock keeps its order
when mismatch and wiring, which this schematic run does not hold, move a shifter's delay.

Results
-------

``signoff sim signoff/dilate_loop.toml pulse_area`` at each corner, commit f241f3c, schematic with
estimated wire loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - area of a held 1 (V^2 us)
     - 2.7131
     - 2.2389
     - 3.2251
     - 3.2327
     -
   * - area of a held 0 (V^2 us)
     - 2.7131
     - 2.2389
     - 3.2252
     - 3.2327
     -
   * - difference (%)
     - -0.0017
     - -0.0017
     - -0.0024
     - -0.0015
     - ±0.045
   * - spread within a bit value (%)
     - 0.0037
     - 0.0043
     - 0.0062
     - 0.0026
     - 0.045
   * - offset (mg)
     - -0.031
     - -0.025
     - -0.051
     - -0.033
     -
   * - a_fb (g)
     - 3.668
     - 3.027
     - 4.360
     - 4.370
     -
   * - longest overlap, pull-up with pull-down or iso (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - smallest gap, pull-up to iso (ns)
     - 2.71
     - 4.26
     - 2.48
     - 1.70
     - 0.5
   * - smallest gap, pull-up to pull-down (ns)
     - 11.89
     - 10.54
     - 12.20
     - 12.94
     - 0.5
   * - gap, pull-down to iso (ns)
     - 17.07
     - 17.93
     - 16.78
     - 16.50
     -
   * - gap, pull-down to precharge (ns)
     - -0.11
     - -0.44
     - -0.40
     - 0.08
     -
   * - gap, iso to precharge (ns)
     - 3.50
     - 5.73
     - 2.93
     - 2.05
     -
   * - CPU (min)
     - 1.28
     - 1.15
     - 1.29
     - 1.38
     -

Since then the deck holds its summing nodes through the front end instead of a stand-in of C_REF and
vcm_fe (doc/design_notes.rst, Feedback path). At tt (``signoff sim signoff/dilate_loop.toml pulse_area
--corner tt``, commit b89a64b, schematic) the difference came to -0.0014%, the spread to 0.0028%, a_fb
to 3.668 g, the smallest gap to 2.71 ns and the overlap to 0 ns in 1.68 CPU minutes, against -0.0021%,
0.0037%, 3.668 g, 2.71 ns and 0 ns in 1.41 minutes for the same run of commit 1bab9f6.

The smallest gap is the pull-up's turn-on after iso opens, which the interlock in level_shifter_bbm
sets. The pull-up to pull-down gap is the half tick between the pull-up's release at half tick 31 and
dump, less the shifters' delays. a_fb agrees with the loop bench's feedback-path run at each corner
(3.668, 3.027, 4.360 and 4.370 g in the README). The areas of the six counted pulses at tt were
2.71302, 2.71309, 2.71309, 2.71312, 2.71313 and 2.71315 V^2 us in the order of the held bits, and at
every corner the spread comes from a slow rise of about 0.005% over the record rather than from the
previous bit or the decision's arrival. The CPU minutes were measured with other simulations sharing
the machine.

The pull-down and the precharge switch of the same stator overlap by up to 0.44 ns at these
thresholds (ss_hot), at the end of dump (half tick 1), where the precharge gate rises as the pull-down
gate falls. When the pull-down's drive falls through 0.4 V the precharge device's drive is at most
0.34 V, where it carries 4.2 uA at ss_hot, so under 2 fC is drawn from vpre in a period. No row holds
this pair.
