Design notes
============

Each entry is a failure met while building the first cut of the loop, with its cause and the fix.
Figures are from schematic simulations at tt unless a corner is named.

Loop coefficients
-----------------

The first set of coefficients tried in the cycle-level study (``model/coefficients.py``), A = 3, B = 1,
C = 3 and E = 1 mV, oscillated with integrator2 at hundreds of volts. The mass gives the front end only
about 20 uV per period of feedback, so the mechanical path swamped the electronic feedback. The loop is
stable when E sets the loop's crossover and the sensor's own damping (Q = 0.6) supplies the phase that
the missing D term would have given. A = 0.3, B = 0.1, C = 4, D = 0.054 V and E = 0.048 V (cfb code 3)
hold the density within 0.012 of the reference at +1 g and -1.5 g on 3.0, 3.3 and 3.6 V in that study.

Front end and integrators
-------------------------

The OTA's DC gain came out at 42 dB in the front end and 45 dB in the integrators instead of 66 dB. The
kit's lv nMOS has an Early voltage of about 1 to 1.5 V, and with the front-end output at vcm_fe only about
0.14 V is left across each folding sink. This is not fixed yet. The gain error of the front end is taken
up by the C_INT trim, but the integrators' leakage moves the noise-transfer zeros to about 1.9 kHz, which
the trimmed-noise rows will show. Gain-boosted nMOS cascodes in the integrators are the planned fix.

The integrators lost phase margin while holding, with a feedback factor near 1 and under 0.1 pF of load,
because the crossover moved towards the folding-node pole. An output capacitor of 100 fF per current unit
gives 80 degrees.

The switched-capacitor CMFB has no DC state of its own. From power-up the OTA outputs sat at a rail, the
integrators' summing nodes drifted to 0.08 V, and the common mode took tens of periods to recover. The
sequencer's clear now turns the OTA's cascodes off, ties its outputs to cmref and its CMFB node to the sink
bias, and ties every summing node to vcm_fe, so each capacitor holds its settled charge when clr falls.

Whole-circuit simulation
------------------------

No operating point of the whole circuit converged: gmin and source stepping both failed with the phase
driver and the level shifters' latches in it. Every transient bench of the whole circuit now starts from
zero with the supplies and static inputs ramped over 200 ns, and the sequencer holds its reset for 1 us.

With KLU the closed loop stopped with "timestep too small" on the sequencer's clr node at 2.08 us. The
default sparse solver runs past that point, and KLU gave only 10% in speed, so it is not used.

The noise deck stopped with "too many iterations without convergence" in every .noise run, although its
operating point converged. The cause was the noise input source, which had no AC value. A reference source
with an AC value of 1 serves as the input.

The settle deck first simulated the whole top level and needed about half an hour a corner, because
the phase driver, the level shifters and the comparator switch at every edge. It now holds the front end
with both integrators, the excitation, the isolation switches and the bias, with the switch gates driven
from sources through 1.5 kohm, which takes a few minutes a corner.

The Icarus shim cannot step back when ngspice rejects a time step, and prints "time reversal" for each
such slip. The slips seen were about 6 ps, so the loop bench accepts slips up to 1 ns and fails on any
longer one. The sequencer's outputs now change 1 ns after the clock with 300 ps edges, as a kit
flip-flop and buffer would; with 1 ps and 100 ps a run stopped with "timestep too small" on ``clr``,
although the failures that came later show that this was not their only cause.

In the settle deck, vectors made with ``let`` were lost at each ``reset`` and ``tran``, because each run
opens a new plot. The results of each run are kept in shell variables instead.

Feedback path
-------------

The level shifters and the HV gate rails went through several failures: an rppd divider rail that
collapsed under the shifters' contention (now diode-referenced rails with 19 pF each), a clamped low node
that kept the latch's nMOS on (the clamp now has its own well), shifters that froze at ss_cold (wider
inputs, weaker latch pull-ups), an operating point with several latch solutions at ss_cold, a floating
stack node pushed below ground (keepers), and shifters that powered up with the pull-ups and iso on
(ratioed latch pull-ups and always-on leakers). The excitation's ramps first varied from 3 to 10 ns over
the corners and crossed 2 ns apart, because inverter on-resistance set them. A series rppd of about 95 ohm
with wide switches now sets 3.2 to 4.3 ns with crossings within 0.31 ns.

Two faults are still open. HV |VDS| reaches 3.81 V at the 3.6 V corners, on the up-shifter's input nMOS,
whose stack node is pushed to -0.2 V as its enable falls. While vhv ramps up before vdd, a pull-up gate
starts low for a moment and a stator rises to about 1 V.

Sequencer, phase driver and comparator
--------------------------------------

d_cosim lists vector bits from the most significant one, so the sequencer first saw clk and rst_n
swapped. Yosys' ``check`` reported every output as undriven until the Liberty file was read with
``read_liberty -lib``. The comparator first chose the same output at +2 mV and -2 mV, because the SR latch
loaded the StrongARM outputs unequally; inverter buffers, a NOR latch and a dummy load fixed it. Its offset
sigma was 3.8 mV with an 8/0.6 um input pair and is 2.78 mV with 10/0.7 um. The int_s/int_r and up/dn
non-overlaps were 1.63 and 1.85 ns at ff_cold and now exceed 2.5 ns with longer starved delay stages.

Simulation time
---------------

A period of the whole loop first took about 35 CPU seconds at tt, with reltol at 1e-4 and about 3400
time points a period, most of them at the phase edges. With reltol 1e-3, vntol 10 uV, abstol 0.1 nA and
chgtol 0.1 fC the loop bench takes about 1100 accepted points a period, and each Newton iteration costs
about 2.5 ms for the roughly 580 PSP devices. The 30-cycle run at ss_cold (``LOOP_CYCLES=30 signoff sim
signoff/dilate_loop.toml loop --corner ss_cold --samples 0``) took 11.1 CPU minutes including the 1 us
reset, which extrapolates to about 105 CPU minutes for 300 cycles with the looser tolerances described below; at
tt the extrapolation is about 55.
Both are over the 25 minutes planned and over the 40 minutes at which devices must be cut. The bench's
minutes stay at 40, so that the whole sign-off run stays inside CI's 120 minutes, and the loop rows are
open until the device count is cut. The phase driver (128 devices), the five level shifters (150) and
the static code switches of C_INT and C_FB2 (66) are the places to cut.

Long runs also stopped with "timestep too small" at instants that moved from run to run, on nodes such
as ``int``, ``clr`` and ``cmp``. The power deck reproduced one at 7.52 us of simulated time. It stopped
there with KLU or without, with the trapezoidal method, with a larger gmin and with itl4 at 100, and a
shunt of 1 Gohm on every node only moved the failure to 11.4 us. With reltol at 1e-3 and vntol, abstol
and chgtol back at their defaults the same deck ran through 8 us, so the benches now use those
tolerances. They cost 1.7 times more CPU time in that deck (852 s against 510 s for 8 us), which puts a
300-cycle loop run at an estimated 90 CPU minutes at tt and 175 at ss_cold. The power bench, with the
sequencer as kit cells as well, then took 47.2 CPU minutes for its 40 cycles at tt in the sign-off run,
so the estimate for the loop alone is more likely low than high. The whole sign-off run in a clean clone
took 66 minutes on 8 cores, 40 of them in the loop runs that end at their limit.
