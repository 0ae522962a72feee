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

Front-end settling
------------------

The settle bench first took the step's base 1 ns before the rotor's mid-crossing, inside the excitation
ramps, and the final value from a second run at half the rate, in which the front end also had twice as
long to recover from its reset. The figure then mixed the sense step with the reset recovery, and the
stators' recharge at iso ran through the front end's reset, because the bench had no precharge. The bench
now runs the measured period with the logic's own edges and holds every phase from the sense edge on, so
the final value comes from exactly that timing. The step is taken from the reset sample, a half tick
before the sense edge, and a second run with sns held low gives the sense step alone. The stators are
brought to a precharge level before iso by a stand-in path (a bench source 10 mV from the level that
vcm_fe is built for, through hv switches), and the iso and pull-down gates come through the level
shifters from the bias cell's vgn rail.

With C_INT shorted during rst, the OTA sat in unity gain with its output common mode at vcm_fe, and at
ss_hot the sense edge drove both outputs to 43 mV (design run of the settle deck, ss_hot, schematic). The
reset now holds each summing node at vcm_fe and shorts the two outputs, whose common mode the CMFB sets
to vcm_out, a tap midway between vcm_fe and vcm_int. The stators' residual charge at iso then goes to
vcm_fe and not through the OTA, and the output common mode's lowest value at ss_hot rose to 0.22 V
(``signoff sim signoff/dilate_loop.toml settle --corner ss_hot`` of commit 0d16e62, schematic). The
output switches stay nMOS, so vcm_out is kept at 0.4 of VDD, where a 16 um switch still has 350 ohm at
ss_cold.

The CMFB of the OTA took about eight periods from clr to reach its steady charge. Over the bench's first
two periods the output common mode stepped by 20 to 40 mV every time cm2 connected, which moved the
output by up to 0.23% of the step between the reset sample and the check point at ss_hot. The bench now
runs eight periods before the measured one. The same steps reached vcm_fe through the sampling
capacitors, whose right plates sit on vcm_fe while cds_r is on, and moved it by 23 to 38 mV a period on
its 9.6 pF (design runs of the settle deck, tt and ss_hot, schematic). With 60 pF it still moved by 6.8
mV a period at tt, so vcm_fe now has 120 pF, and moves by 4.9 mV at tt and ss_hot (``signoff sim`` settle
of commit 0d16e62). Much of what is left is the slow return of vcm_fe through its resistor string between
periods, which more capacitance does not shrink.

A series rppd of 0.5 to 1 square between C_REF and its summing node, meant to delay C_REF's charge like
the rotor's behind the isolation switch, made the error at ss_hot larger (0.226% against 0.198% without
it, 0.338% with a whole square, in design runs of the settle deck, schematic), although it raised the
summing nodes' lowest voltage. It was dropped. The summing nodes' dip at the sense edge came instead from
the C_REF driver starting about 0.5 ns before the rotor's, which has one inverter more. A 40 um pull-up
in the C_REF predriver in place of 140 um delays that edge and raised the lowest summing node at ss_hot
from 47 to 112 mV (design runs of the settle deck, schematic).

rst now releases at half tick 3 instead of 4. The two-reference reset leaves the OTA open-loop while rst
is on, so its offset appears as a step at the release, and three half ticks to the reset sample give that
step about three time constants at ss_hot.

At ss_hot the front end still misses 0.1% (0.182%, ``signoff sim`` settle of commit 0d16e62). Its
closed-loop bandwidth in the sense configuration is 9.9 MHz at ss_hot and 12.4 MHz at tt (an .ac design
run built from the noise deck, with the sensor's two sides driven in antiphase, schematic), a time
constant of about 16 ns, so the step is about 0.2% short at 100 ns. The input pair gives 2.56 mS a side
at 170 uA there (gm/id 15). The 0.70 mA budget of the front end is spent, so the speed has to come from
the OTA's gm/id and its own capacitances.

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

In the settle deck, vectors made with ``let`` were lost at each ``reset`` and ``tran``, because each run
opens a new plot. The results of each run are kept in shell variables instead.

Logic and cosimulation
----------------------

The phase driver's functions moved into rtl/sequencer.sv, which now makes every switch phase, its
complement, the bit register, the gating of the held bit into up, dn and iso, and the trim codes with
their complements, on half ticks from both clock edges. Under Icarus through d_cosim the loop deck then
stopped advancing at the first time step, with ngspice using all of its CPU and printing nothing. The
same module ran in a plain Icarus testbench. Runs with subsets of the outputs (up to 16 of the 49 bits)
advanced, and adding the pull-up requests stopped them again; a module that passed its inputs straight
to its outputs also stopped. The cause inside the shim was not found. The same source built by
Verilator through ngspice's ``vlnggen`` script runs every case, so the loop bench now uses it
(``make build`` writes build/sequencer.so); the unit tests still run the RTL in Icarus.

ngspice lower-cases the string parameters of a d_cosim model, so a library path with capitals is not
found, and a misspelt path only warns ("mismatched XSPICE/co-simulator input counts") and runs with
the logic missing. The loop bench copies the library into its run folder and names it ``./sequencer.so``.

While that hang was hunted, the registers' synchronous reset was made asynchronous, so that no
output is unknown from power-up; that did not cure the hang. Several steps of the hunt first seemed
to work only because their model files had capitals in their names and were never loaded (below).
The benches release the reset a quarter tick away from both clock edges.

The comparator's bit register and the phase driver's starved delay stages are gone. Every
non-overlap is a whole half tick, except the gaps around the force pulse, which the pull-up
shifters' interlock makes. The pulsed electrode's pull-down closes at half tick 1, after the pulse has
ended at half tick 0, so the pulse keeps its 16 half ticks and the stator floats at vhv for about
12 ns before it is discharged. That raised a_fb at tt from 3.646 to 3.887 g in the feedback-path run of the loop bench
(``signoff sim``, schematic);
the reference density follows a_fb, so the loop's figures are unaffected.

Level shifters
--------------

The five shifters of the first cut had 30 devices each. The figures in this section come from the shifter
designer's design runs of the schematic feedback-path deck. The iso and pull-down shifters are now 12-device
cells (level_shifter) and the two pull-up shifters 16-device cells with the interlock
(level_shifter_bbm), because the logic gives each request with its complement. In the 12-device cell a
6 um input at 1.08 V first fought a 1/0.5 um latch pull-up for 33 ns at ss_cold; weaker latch pMOS
(0.5/1 and 0.5/2 um) fixed it. At ff_cold the 0.3 ns input edge coupled the latch nodes to -0.4 V,
which put 3.37 V across the gates of the vgn-domain devices; larger first inverters and 6 um inputs cut
that to -0.29 V and 3.255 V. In the interlocked cell, a clamp gated from vgp left the five-device set
stack too weak at ss_cold, and a weaker latch pull-up then took 16.8 ns to turn off and overlapped the
next pull-down. The clamp is now gated from vss, the set stack is 16 um wide and the pull-up is 1/0.5 um:
4.1 ns on and 5.5 ns off at ss_cold. A cascode nMOS with its gate on vtop keeps every enable device
within 2.7 V, so no enable gate sees vhv across its oxide.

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

The first cut's shifters put 3.81 V of |VDS| on the up-shifter's input nMOS at the 3.6 V corners, and a
pull-up gate started low for a moment while vhv ramped before vdd. In the shifter designer's design runs of
the schematic feedback-path deck the new shifters kept their devices within 3.255 V of |VGS|, |VGD|
and |VDS| (ff_cold), which the loop run later contradicted (below), and in power-up design runs at
every corner, in both supply orders, the pull-up gates stayed within 0.4 V of vhv and each stator
below 14 mV. The powerup bench now runs both orders with 10 us ramps at every corner, with the stators
loaded as in the sensor. The pull-up gates stay within 0.29 V of vhv (ss_cold), each stator below
12 mV and the iso gate below 0.1 V. The kit's smallest threshold of the 160 um pull-up is 0.62 V (ff_cold,
|VDS| of 3 V), so the gate row holds it at 0.5 V. The unstacked fb_switch still
holds up to 3.654 V across a gate oxide (VGD at ff_cold).

First-cut sequencer, phase driver and comparator
------------------------------------------------

d_cosim lists vector bits from the most significant one, so the sequencer first saw clk and rst_n
swapped. Yosys' ``check`` reported every output as undriven until the Liberty file was read with
``read_liberty -lib``. The comparator first chose the same output at +2 mV and -2 mV, because the SR latch
loaded the StrongARM outputs unequally; inverter buffers, a NOR latch and a dummy load fixed it. Its offset
sigma was 3.8 mV with an 8/0.6 um input pair and is 2.78 mV with 10/0.7 um. The int_s/int_r and up/dn
non-overlaps were 1.63 and 1.85 ns at ff_cold and now exceed 2.5 ns with longer starved delay stages.

Simulation time
---------------

In the first cut a period of the whole loop took about 41 CPU seconds at tt with xtrtol 7, so a 300-period
run came to about 205 CPU minutes, and no such run finished inside the bench's 40 minutes. Long runs
there also stopped with "timestep too small" at instants that moved from run to run; reltol 1e-3 with
vntol, abstol and chgtol at their defaults ran through, and those tolerances stay.

With the logic in place of the phase driver and the smaller shifters (327 devices), a period took
17.9 CPU seconds at tt with an analog clock, a 2 ns largest step, reltol 1e-3 and xtrtol 7, over a
12-period design run of the schematic loop deck. The clock and step figures below come from design
runs of 7 periods of the same deck, edited by hand. An event-driven clock (``d_osc``) cut the iterations by 23%, and a 10 ns largest step by
a further 8%, over 7 periods. Over 300 periods, however, the Verilator shim printed "XSPICE time is
behind vtime" about once a period with that clock, and two runs stopped with "timestep too small" right
after such a message (at 40 us and at 119 us). With the analog clock the message did not appear, so the
clock is analog again and its edges are paid for. The solver settings were then compared over 43
periods (doc/simulation_budget.rst): reltol 2e-3 with xtrtol 20 and rshunt 1e12 took half the
iterations of reltol 1e-3 with xtrtol 7.

The power bench, with the logic as 123 kit cells (1148 MOS), stopped with "timestep too small" at
1.1 to 3.5 us, naming the static code node ``cint5b``, with a 10 ns largest step or without rshunt.
With a 2 ns largest step, reltol 1e-3 and rshunt it ran through, at about two CPU minutes a period, so it
now averages 8 periods after 4 settling ones.

The first sign-off run with this deck (commit 9818f30) finished four of its eight 300-period runs. The
other four stopped with "timestep too small" at half tick 28, where the comparator decides and its
output, which enters the logic through an adc_bridge, falls or rises in under 0.4 ns. Hysteresis in
that bridge let the ff_cold and tt runs pass the points where they had stopped; it is not yet in the
bench.

The same run showed |VGS| of 3.45 V at ss_cold on the pull-up shifter's long leaker, whose gate sits on
vgp while its source is at vhv, so the shifter's own design runs had missed one device. The unstacked
pull-down of fb_switch reached 3.646 V of |VDS|.

The project's goals on loop and power-up figures were never judged: signoff's goals read only the
figures of [[spec]] rows, and it runs no bench that no row uses, so the power-up bench did not run at
all. They are now [[spec]] rows of the project's own configuration.

The power-up bench first measured with ``meas``, which printed its window times and each side's drop as
figures too; vector masks and ``vecmax`` now give exactly the six figures. Its first fault check, a
pull-up request with the pull-down still on, changed nothing because the interlock blocked it.
