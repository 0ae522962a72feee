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
kit's lv nMOS reaches a gm/gds of only 20 to 35 in weak inversion at any length from 0.5 to 4 um (ss_hot,
10 uA), so a folded cascode is held near 50 dB by its nMOS side whatever its sizing: longer and wider
sources, sinks and cascodes with re-biased cascodes gave at most 49 dB at the integrators' 0.6 V output
(design runs of the schematic cell at ss_hot). The integrators' ota (cells/ota.sp) now regulates each
nMOS cascode with a one-transistor common-source booster loaded by a pMOS mirror, which replaces the
cascode bias branch, and its sinks are 11/1 um and its pMOS sources 1 um long. The booster holds
the folding node at its own VGS, about 0.17 V at ss_hot and 0.28 V at ss_cold, so the regulated cascode
needs an output of about 0.38 V at ss_cold. The front end's ota (cells/ota_fe.sp) now has the same
regulated cascodes, and its output sits at vcm_out (below, Front-end ota).

Integrator1's chopper was first drawn around its ota, with nMOS switches at the summing nodes and
transmission gates at the outputs. At ss_cold (1.08 V, -40 C) both devices of a gate at vcm_int, 0.54 V,
are barely on, and the integrator's phase margin fell to 12 degrees in ota_ac (``signoff sim ... ota_ac
--corner ss_cold``, schematic); larger gates did not help at that corner. The chopper is now inside its own
ota (cells/ota_chopped.sp), where every switch sits near a rail: the inputs near vcm_fe, the folding nodes
near 0.2 V and the pMOS sources' drains 0.3 V below vdd. It swaps the gates, the folding currents ahead of
the nMOS cascodes and the source currents ahead of the pMOS cascodes, so the outputs do not move when it
turns over, and the pair's, the sinks' and the sources' offset and flicker noise move to f_s/2. The
cascodes and boosters are not chopped, but their noise reaches the output only through the sinks'
output conductance. The chopper turns over at half tick 28, on the edge that raises cmp, after integrator2
has released integrator1's output (int_s falls at 27) and before the held bit moves C_FB1 at half tick 0,
so it adds no switching instant.

With the first-cut clear (outputs to cmref, CMFB node to the sink bias) but the cascodes left on, the
regulated ota's common-mode current flowed into vcm_int through the clear switches and pulled it to 0.07 V,
and vcm_fe with it, in the settle deck at tt. The clear again turns both cascodes off, the nMOS ones
through their booster nodes and the pMOS ones through vpc with clrb, which the logic now gives, and one
output switch to cmref serves because the integrator shorts its outputs while clearing.

The longer sinks have four times the first cut's gate area on the CMFB node, and with the first cut's
15 fF per unit of sense capacitance the output common mode fell to 0.12 V when the clear released and
stayed there, with the nMOS cascodes in triode (settle deck, ss_hot). The CMFB capacitors are now four times
larger (60 fF per unit), which restores the first cut's ratio to the sink gates. The common mode still
drops by about 0.15 V as the clear releases, because the boosters turn the nMOS cascodes on before vpc has
come down from vdd, and the switched capacitors then bring it back by about a tenth a period. This start is
not fixed yet.

The front end's common-mode loop crossed over near 9 MHz in the CDS load (R18). Its CMFB capacitors are
now three times larger (45 fF per unit), which moves that crossover to 16.5 MHz and the integration
load's to 31.8 MHz at ss_hot, and costs 3 to 6% of differential crossover (ota_ac, ``signoff sim ...
ota_ac --corner ss_hot``, schematic). In the settle deck (with the integrators' new ports tied) the error
fell from 0.308% to 0.216% at tt and from 1.43% to 0.81% at ss_hot, so the common mode's recovery, not the
differential speed, dominated the error there.

The integrators lost phase margin while holding, with a feedback factor near 1 and under 0.1 pF of load,
because the crossover moved towards the folding-node pole. An output capacitor of 100 fF per current unit
gives 80 degrees.

The switched-capacitor CMFB has no DC state of its own. From power-up the OTA outputs sat at a rail, the
integrators' summing nodes drifted to 0.08 V, and the common mode took tens of periods to recover. The
sequencer's clear now turns the OTA's cascodes off, ties its outputs to cmref and its CMFB node to the sink
bias, and ties every summing node to vcm_fe, so each capacitor holds its settled charge when clr falls.

Noise estimate
--------------

The noise bench first folded each sample's whole spectrum from 1 kHz as white noise, which hid
integrator1's flicker noise in the band (R16). It now sweeps from 1 Hz and counts each stage in the band as
the sampling leaves it (benches/noise_fold.py). Taking integrator1's noise from its summing node alone gave
373 nV/rtHz at ss_hot, because that node carries about 4 nV/rtHz of switch noise out to several GHz, which
the sampling capacitor's own switch filters away. The integrators' noise is therefore what the sensed
sample holds beyond the reset sample. Below about 10 Hz that difference is lost under the front end's
integrated leakage noise (0.59 mV/rtHz at 1 Hz on its floating summing nodes, which the CDS removes), so
below 100 kHz each integrator's own summing-node spectrum stands in; the two agree within 2% from 10 Hz to
1 MHz.

Loop gain of the cells
----------------------

ota_ac first broke copies of the loops typed in beside the cells: a 10/10 um transmission gate where the
front end resets through a 4 um nMOS, no C_INT in the reset loop, ideal loads that followed no capacitor
corner, and an ideal servo that held each output common mode 40 to 60 mV from where the cell's CMFB puts
it (R19). The bench (benches/ota_ac.py) now copies the frontend, integrator1 and integrator2 cells from
the netlist that signoff supplies and changes only the ota's line in each, so that a probe sits at the
ota's output pins and, inside a copy of the ota, between the CMFB capacitors and the sink gates. Every
other switch and capacitor is the cell's own. The differential loop is broken at the pins and the
common-mode loop at the CMFB node, because a break at the pins leaves the CMFB closed inside the ota.

The chain (front end on both integrators, integrator2 on the comparator, with the excitation, the stacked
switches and a sensor at rest) runs the sequencer's phases for four periods from the logic's reset, so
each CMFB settles on its own switched capacitors, and then holds the gates of one half tick. The summing
nodes and CMFB nodes, which only capacitors hold, keep the run's voltages through the operating point by
inductors that are open in the sweep. Holding a CMFB node at a voltage opens the common-mode loop at DC,
so the operating point moves with every millivolt by which the run differs from it. At first the front
end's output landed 31 mV from the run's end in the reset phase at tt. vcm_fe, vcm_int and vcm_out, which
are still recovering from their kicks on their decoupling, are now held at the run's values too, which
brought it within 1 mV. The run fails if the operating point lands more than 30 mV from the run's end at
any ota output. An integrator's output still lands up to 10 mV away at ss_cold, because at 73 dB that is
2 uV at its held summing nodes. Every ``ac`` repeats the operating point, which took source stepping (about 15 s each, 13
a phase), and at ss_cold fell back to a transient operating point of over two minutes even with the ota
outputs given by ``.nodeset``. The sweeps therefore have a deck of their own, which gives every node its
voltage at the run's end (read from the run's raw file) by ``.nodeset``. The reference phase's sweep
deck at ss_cold, with its operating point and 12 sweeps, then took 9 s.

After four periods the integrators' output common mode still moves by about 11 mV a period and the front
end's by 4 mV (cm_step figures). From three to eight periods the sensed-sample phase at tt moved the
margins by under 1 degree and the gains by under 0.3 dB (design runs of the bench), so the bench stays at
four periods for its time. The front end's differential margin is above 90 degrees because the isolation
switch separates the stators from the summing node at high frequency, so the feedback factor rises there.
With rst closed its differential loop stays below unity (rst shorts the outputs), and pm_cds takes that
phase's common-mode loop and the reset sample's two loops.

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

With the stand-in precharge replaced by the stacked switches' own path, and with the faster CMFB of
ota_fe, the error at ss_hot came to 0.327% (sense step alone 0.421%) against 0.182% with the stand-in,
and 0.049% at tt, in ``signoff sim`` settle runs of the merged tree at tt and ss_hot (schematic). vcm_fe
then moved by 5.5 mV a period at tt and 4.7 mV at ss_hot. The cause of the loss at ss_hot has not been
found; the front end's closed-loop bandwidth there (9.9 MHz) is still the first suspect.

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

Front-end ota
-------------

The front end's ota now has the integrators' regulated nMOS cascodes, with 2 um boosters at 2 uA a unit,
and its tail carries 36 uA a unit instead of 24 (0.88 mA in all at 14 units, against 0.70 mA), which
puts the loop's crossover in the integration load at 16.3 MHz at ss_hot (ota_ac). Its DC gain at the
front end's vcm_out (0.4 of VDD), held there by a servo in a design deck of the cell alone, is 74.2,
70.3, 75.7 and 77.9 dB at tt, ss_hot, ss_cold and ff_cold, and within 0.2 dB of that with the outputs
50 mV either side (schematic). ota_ac still takes the gain with the outputs at vcm_fe, about
0.1 V lower, where the cascodes near their limit at ss_cold (63.3 dB there).

The first try at this, with the first cut's 0.5 um sink replica, gave 4.27% at ss_cold in a design run
of the settle deck (schematic): the output common mode sat at 0.25 V, where the regulated cascodes
starve. Two things held it there. The 0.5 um replica diode sat 35 mV above the 7 um sinks
(narrow-width threshold), and the switched-capacitor CMFB copies any difference between the control
node and vcmb into the output common mode. And vcm_fe, on 120 pF to vss through its resistor string, was
still rising by about 4 mV a period when the measured period began, so vcm_out and the output common
mode were still trailing their final levels by 40 to 120 mV. The replica is now one finger as wide as a
sink's (4 mV from the sinks' gate), and vcm_fe's decoupling is split to vdd and vss in the string's
ratio, so it follows vdd from the start. That also removed most of vcm_fe's excursion at tt, where about
4 mV of the 5.5 mV a period was that drift.

The second try had 1 um nMOS cascodes and boosters at 1 uA a unit, for 1.5 dB more gain. Its
common-mode loop kept only 58.9 degrees in the integration load at ss_hot (ota_ac, ``signoff sim`` of
commit 25b6cc9, schematic), because the booster, loaded by the longer cascodes' gates, added its pole
near the common-mode crossover of 41 MHz. With 0.5 um cascodes and the boosters at twice the current it
keeps 69.3 degrees there.

At ff_cold vcm_fe still moved 6.2 mV a period on 120 pF (design run of the settle deck, schematic). It
falls about 2.5 mV when rst ties the summing nodes to it, 15 mV below it after the last period, and
rises about 5 mV when iso closes while rst is still on, because the stators come off their precharge
above vcm_fe. vcm_fe now has 160 pF.

The crossed corner with ff devices at 1.08 V and 85 C got noisier: electronic_noise 3.412 ug/rtHz
against 3.111 with the first cut's ota (noise bench at that corner, ``signoff sim`` of commit 4437a74
and the same deck with the first cut's ota_fe and bias, schematic), the front end's share 2.851 against
2.638. The same deck with the first cut's ota_fe and the new bias gave 3.111 again, so the ota alone
makes the difference. Design runs of that deck with one change to the ota each (front end's share, in
ug/rtHz): boosters at 1 or 4 uA a unit instead of 2, 2.972 and 2.849; the first cut's tail current,
2.984; sinks 1 um long, 2.827; pMOS sources 2 um long, 2.852; boosters 1 um long, 2.923; boosters
0.5 um long at 4 uA a unit, 2.743 (3.319 in all). The short, fast booster helps most, which points at
the booster loop shaping the noise near the folding node's pole, but that is not shown yet, and none of
these reaches 3 ug/rtHz. The row at the locked ss_hot corner stays met (2.728).

At ss_cold the error at 100 ns is 0.054% (settle, ``signoff sim`` of commit 4437a74, schematic) after a tail
of about 40 ns. In design runs of the settle deck, booster current doubled, or cascodes of 0.5 um
instead of 1 um, left it unchanged within
0.002%, so it is not the boosters' doublet. Its cause is not found.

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

ngspice's Verilator shim for d_cosim (verilator_shim.cpp, built by ``vlnggen``) tests output bit i
as ``topp->out_vec & (1 << i)`` with a 32-bit int, so on this machine every bit from 31 up reads a low bit
instead: bit i follows bit i - 32 (bit 31 is set whenever any higher bit is). A logic-only deck with the
loop's cosimulation lines showed it after chop, chopb and clrb were appended at bits 49 to 51: chop
followed up_pb, chopb followed up_n and clrb followed up_nb. The same holds for the code outputs
already at bits 31 to 48 (cint4_q to cint6_q, every cintNb, every cfbN_q and cfbNb), so every loop run
so far has driven those switches from phases (cint5_q followed clr, cint0b followed cm1, cfb0_q followed
int_s). This is not fixed yet: the logic's outputs must reach d_cosim in ports of at most 31 bits, or the
loop must use the kit-cell logic.

An 8-period loop deck with the kit-cell logic instead (``loop.loop_deck(..., sequencer="cells")`` at
ss_cold, schematic, run by hand) turned chop over at half tick 28 of every period with chopb its
complement and clrb the complement of clr, and integrator1 integrated with its summing nodes settling
back to vcm_fe; its output common mode started near 0.27 V after the clear and rose to 0.43 V within
eight periods.

ngspice lower-cases the string parameters of a d_cosim model, so a library path with capitals is not
found, and a misspelt path only warns ("mismatched XSPICE/co-simulator input counts") and runs with
the logic missing. The loop bench copies the library into its run folder and names it ``./sequencer.so``.

While that hang was hunted, the registers' synchronous reset was made asynchronous, so that no
output is unknown from power-up; that did not cure the hang. Several steps of the hunt first seemed
to work only because their model files had capitals in their names and were never loaded (below).
The benches release the reset a quarter tick away from both clock edges.

ngspice's Verilator shim reads each output port through a 32-bit mask (``1 << i``), so bits 32 to 48
of the 49-bit output vector repeated bits 0 to 16. Every loop run from the change to Verilator until
this was found ran with the trim codes' upper bits and all their complements following switch phases:
cint6 followed rst, and the C_FB2 code switches followed int_s, int_sb, int_r and int_rb, so E was
50 fF during int instead of 20 fF. A 10-period design run with every output saved showed it. The loop's
figures of that time (the sign-off run of 9818f30) are void. A wrapper, generated from rtl/pins.py at
build time, now splits the vector into ports of 32 bits at most, and the loop bench reads the port
order that the shim found from its header. tests/test_cosim.py runs the cosimulated logic alone and
checks every output, the codes and their complements included.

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
|VDS| of 3 V), so the gate row holds it at 0.5 V. The unstacked fb_switch held up to 3.654 V
across a gate oxide (VGD at ff_cold); the stacked one is described below.

Stacked switches and precharge
------------------------------

Each switch of fb_switch is now a pair of sg13_hv devices in series. The inner (stator-side) gates sit
on fixed rails from bias: the pull-up's on vpr (0.18 vhv), the pull-down's on vnr (0.55 vhv) and the
isolation switch's on vgn. A sg13_lv nMOS joins the pull-down's middle node to vpre, a follower output
near vcm_fe, during the new phase pre (half ticks 1 to 2), so each stator is charged from vpre through
the pull-down's inner device before iso connects it to the summing node. The figures below are from
``LOOP_CYCLES=0 signoff sim signoff/dilate_loop.toml loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0``
(the feedback-path run, schematic).

+----------------------------------------------+------------+------------+------------+------------+
| Figure                                       | tt         | ss_hot     | ss_cold    | ff_cold    |
+==============================================+============+============+============+============+
| a_fb (g)                                     | 3.668      | 3.027      | 4.360      | 4.370      |
+----------------------------------------------+------------+------------+------------+------------+
| largest HV abs(VGS) or abs(VGD) (V)          | 2.944      | 2.637      | 3.082      | 3.253      |
+----------------------------------------------+------------+------------+------------+------------+
| largest HV abs(VDS) (V)                      | 2.944      | 2.658      | 3.139      | 3.253      |
+----------------------------------------------+------------+------------+------------+------------+
| largest voltage on a precharge nMOS (V)      | 1.324      | 1.182      | 1.361      | 1.469      |
+----------------------------------------------+------------+------------+------------+------------+
| stator within 2% of vhv after upb falls (ns) | 2.38       | 3.45       | 2.34       | 1.63       |
+----------------------------------------------+------------+------------+------------+------------+
| pull-up shifter on, off (ns)                 | 4.05, 5.88 | 6.26, 8.58 | 4.18, 5.71 | 2.63, 3.98 |
+----------------------------------------------+------------+------------+------------+------------+
| pull-down shifter on, off (ns)               | 2.64, 0.90 | 4.13, 1.47 | 2.71, 1.47 | 1.70, 0.59 |
+----------------------------------------------+------------+------------+------------+------------+
| iso shifter on, off (ns)                     | 4.45, 0.92 | 6.94, 1.46 | 4.33, 1.31 | 2.84, 0.61 |
+----------------------------------------------+------------+------------+------------+------------+
| pull-up gate off to pull-down gate on (ns)   | 12.3       | 11.1       | 12.6       | 13.3       |
+----------------------------------------------+------------+------------+------------+------------+
| pull-down gate off to precharge gate on (ns) | 1.98       | 1.63       | 1.60       | 2.07       |
+----------------------------------------------+------------+------------+------------+------------+
| stator less vcm_fe as pre ends (mV)          | +7.5       | -4.0       | -16.6      | +15.3      |
+----------------------------------------------+------------+------------+------------+------------+
| kick of vgn, vgp (mV)                        | 96, 51     | 77, 39     | 93, 48     | 118, 67    |
+----------------------------------------------+------------+------------+------------+------------+
| kick of vpr, vnr, vpre (mV)                  | 60, 15, 76 | 44, 11, 61 | 56, 14, 59 | 80, 21, 93 |
+----------------------------------------------+------------+------------+------------+------------+

The pull-up shifter's turn-on waits in its interlock for iso and the pull-down to open. A kick is the
rail's peak-to-peak excursion after the first period; vpre's is the stators' precharge, by design.

The leaker of the pull-up shifter, gate on vgp and source on vhv, reached 3.45 V of abs(VGS) at ss_cold in
the loop run of commit 9818f30. vgp is charged by an 8 uA branch and took microseconds to follow
vhv's 200 ns ramp, so early in the run its gate was near 0 V; the output stage's pMOS saw the same. Both
leakers now have their gates on vnr, and vgp, vnr and vpr have part of their decoupling to vhv in the
ratio of their dividers, so each follows vhv at once. The stack rails were first resistive dividers with
all of their decoupling to vss: in a three-period loop run at tt (schematic, a design run) the pull-down
stack stayed off for microseconds, a stator held 3.3 V into iso and dumped it onto its summing node.
With the split decoupling, three-period loop design runs (``LOOP_CYCLES=3``, schematic) kept every HV
device within 2.91 V at tt, 3.07 V at ss_cold and 3.22 V at ff_cold from time zero. The feedback-path run
takes 0.54 to 0.71 CPU minutes.

The first timing tried closed the pulsed side's pull-down at half tick 0, as the pull-up request ended.
The pull-down shifter turned on in 2.7 ns and the pull-up shifter off in 5.4 ns at ss_cold, so both
conducted and the stator fell to 3.3 V. As the pull-down's enable fell, it also pushed the pull-up
shifter's still discharged set stack to -0.77 V, 3.6 V below the other enable's gate. A 150 fF capacitor
on that stack node slowed the pull-up's turn-off to 8.2 ns. An interlock that held the pull-down
shifter's set path until upb was high left 4.4 ns of dump at ss_hot, and the stator was still at 0.57 V
when the precharge began (253 mV above vcm_fe). Its level-down node, an nMOS pass device from upb with
its gate on vgn, also crept up to 3.41 V at ff_cold, because nothing held it while upb was high. The
pull-up request now ends at half tick 31 instead, and the stator floats at vhv until both pull-downs
close at half tick 0, which keeps the force for the whole pulse; the gap is a half tick of the logic.

The precharge gate first rose with the logic at half tick 1, while the pull-down gate fell 1.5 ns later,
so vpre was briefly shorted to vss and dipped 106 mV, leaving the stators 91 mV below vcm_fe (ss_cold).
An rppd and the gate's capacitance now delay the turn-on, and a diode-connected nMOS empties the gate
when pre falls. The pull-down's inner device, with its gate at 0.55 vhv, saturates while the stator is
high; at 80 um it had not emptied the stator by the end of the dump at ss_cold, so it is 120 um.

The follower cannot resupply the stators' 6.4 pC within the half tick, so vpre dips 59 to 93 mV and its
rest level is set above vcm_fe by the replica divider. The replica and the follower first had fingers of
2 um and 10 um and differed by 48 mV; they now share 2 um fingers and their current density.

In the power-up bench (``signoff sim signoff/dilate_loop.toml powerup`` at the four corners, schematic)
each stator stays below 44 mV, the pull-up gates within 0.157 V of vhv and the iso gate below 0.11 V, in
both supply orders. The stators' peak was 12 mV with the unstacked switches; the cause of the rise was
not looked into.

The feedback-path deck's operating point failed at ff_cold once the precharge gate's diode was added;
node sets for the rails and the precharge gates fixed it.

The feedback-path deck first held its summing nodes with a bench stand-in: two ideal 7 pF capacitors to
excb in place of C_REF, and a voltage-controlled copy of vcm_fe through 1 kohm on each node, with the
front-end ota's bias current drawn by a 20 kohm resistor. The deck now holds them through the frontend
cell itself (ota_fe with its switched-capacitor CMFB, the reset switches to vcm_fe, C_REF, C_INT at the
loop bench's code 44, the CDS switches and the clear), biased from the bias cell's ib_fe. Its phases are
sources through 1.5 kohm on the sequencer's half ticks. Each of the integrators' summing nodes has its
clear switch and a 20 pF cap_cmim in place of the virtual ground, ten times the sampling capacitor, and
moved by under 9 mV over a design run at tt. The operating point is taken with the clear asserted, and
the clear is released at the first period's start, as after the logic's reset. The deck has 198 MOS
devices, 81 of them in the front end.

With the front end in place, gmin stepping failed at tt, ss_hot and ff_cold, and at ff_cold source
stepping failed too, which left a transient operating point. The pull-up stacks' middle nodes (xfbp.pu,
xfbn.pu) float between pulses on less than abstol of leakage at -40 C. In an ss_cold run that converged
with rshunt set, source stepping left them at 0.09 V, and the first pulse's gate edge pushed them to
-0.18 V, 3.78 V of abs(VDS) on the outer pull-up. An initial condition of 1.5 V on both, within the 1.1
to 1.8 V at which a pulse leaves them, lets gmin stepping converge at all four corners without rshunt. At
reltol 1e-4 the run then took 1.85 CPU minutes at tt and 1.97 at ff_cold (44,400 Newton iterations at
tt), so the deck now runs at reltol 3e-4 (32,700 iterations). Against reltol 1e-4 at tt and ff_cold this
moved a_fb by at most 0.0001 g, the HV stress by at most 1.5 mV, the precharge nMOS's largest voltage by
6 mV, every shifter delay by at most 7 ps and every kick by at most 0.6 mV.

The front end's output common mode falls by 78 mV at tt and 91 mV at ff_cold about 13 ns after the clear
releases, the start described for the integrators' ota under Front end and integrators, and the CMFB then
recovers about a fifth of the error each period. At the reset sample of the first measured period it is
still 15 to 30 mV below vcm_out (fe_cm_error_mv), and 4 to 12 mV in the last period. The deck keeps six
periods, because rst resets the summing nodes to vcm_fe in every period whatever the output common mode.
The figures in the table below agree with the stand-in's except the summing nodes' range and the
precharge error, and no other figure of the run moves by more than 3% (vnr's kick, 0.43 mV at most) or
0.05 ns. Settling the common mode within 5 mV would take six to nine more periods, which the 2-minute
budget does not allow. The stators' precharge level is unchanged (0.359 V at tt), but vcm_fe now sits at
0.352 to 0.355 V as the precharge ends, against 0.344 V, so the precharge error fell from 15.1 to 7.2 mV
at tt.

The table gives the stand-in (commit 1bab9f6) and then the front end (commit b89a64b), from
``LOOP_CYCLES=0 signoff sim signoff/dilate_loop.toml loop --corner ... --at accel_g=1 --samples 0``
(schematic). The stand-in's lowest summing node was read from the saved waveforms, because that run
did not print it. CPU minutes were measured with other simulations sharing the machine.

+----------------------------------+---------------+---------------+---------------+---------------+
| Figure                           | tt            | ss_hot        | ss_cold       | ff_cold       |
+==================================+===============+===============+===============+===============+
| a_fb (g)                         | 3.668, 3.668  | 3.027, 3.027  | 4.360, 4.360  | 4.370, 4.370  |
+----------------------------------+---------------+---------------+---------------+---------------+
| largest HV abs(VGS) or abs(VGD)  | 2.944, 2.943  | 2.637, 2.636  | 3.082, 3.081  | 3.253, 3.253  |
| (V)                              |               |               |               |               |
+----------------------------------+---------------+---------------+---------------+---------------+
| largest HV abs(VDS) (V)          | 2.944, 2.943  | 2.658, 2.657  | 3.139, 3.139  | 3.253, 3.253  |
+----------------------------------+---------------+---------------+---------------+---------------+
| lowest summing node (V)          | 0.104, 0.174  | 0.079, 0.130  | 0.211, 0.237  | 0.157, 0.231  |
+----------------------------------+---------------+---------------+---------------+---------------+
| highest summing node (V)         | 0.737, 0.651  | 0.727, 0.615  | 0.622, 0.534  | 0.732, 0.692  |
+----------------------------------+---------------+---------------+---------------+---------------+
| stator less vcm_fe as pre ends   | +15.1, +7.2   | +3.0, -4.9    | -9.7, -15.7   | +23.7, +14.6  |
| (mV)                             |               |               |               |               |
+----------------------------------+---------------+---------------+---------------+---------------+
| front-end output common mode     |        -20.6  |        -14.6  |        -22.3  |        -29.8  |
| less vcm_out, measured periods   |               |               |               |               |
| (mV)                             |               |               |               |               |
+----------------------------------+---------------+---------------+---------------+---------------+
| CPU (min)                        | 0.81, 1.35    | 0.98, 1.39    | 1.02, 1.35    | 1.03, 1.41    |
+----------------------------------+---------------+---------------+---------------+---------------+

Both summing nodes reach their lowest at the sense edge (half tick 7) and their highest at its return
(half tick 15).

ngspice's Verilator shim tests each output bit with ``1 << i`` on an int, so bit 32 and above of a port
read as bit 0 and up. With the logic's 49 outputs on one port, cint and cfb and their complements
followed other phases in every cosimulated loop run (cfb3b followed up_p, in a logic-only deck with the
Verilator model of commit 70c9bfd). The outputs above the first 32 now leave by a second port, out_top,
and the loop bench takes the shim's port order from the headers that vlnggen writes.

The logic's self-checking bench (doc/sequencer.rst) found that rst rose a half tick late in the first
period after a reset released in the half tick before a rising edge, because the register that sets
rst's falling-edge half reset to 0 while its level at half tick 31 is 1. The front end's first reset
then lasted two half ticks. That register now resets to 1 (``signoff sim`` of the sequencer bench,
commit 0d7932e: no failure in 800 periods).

The trim reads the front end through the bit pin with fb_en low, but the cells still sample the front
end into integrator2 through C_IN2 in that mode. Integrator2's balance then drives integrator1 to about
-37 times the front-end output, -1.9 V at 0.5 g, so it clips and the density reads 1 (the loop model,
doc/model.rst, Open loop). With C_IN2 held off the model's density was 0.6415 against 0.6417 predicted.
The logic also does not yet make C_FB1 follow the held bit itself with fb_en low, as the trim needs.
Neither is mended yet; the trim procedure waits on both.

Logic flow
----------

In the first sign-off run with the logic's flow bench (commit 74cf1c7) the flow had not finished
after the bench's 10 minutes, although a design run had taken 100 s. The script started the flow's
make under ``nice -n 19``, a setting for design runs beside a busy machine, and beside the sign-off
run's ngspice processes each step of the flow got about 1% of a core (Yosys' first step took 30 s of
wall time for 0.4 s of CPU). The flow and the model's driver no longer lower their own priority.

Pulse-area bench
----------------

The pulse-area bench (doc/pulse_area.rst) first drove the feedback path from the logic by d_cosim, as
the loop bench does, with the supplies at DC. At ff_cold its operating point failed ("timestep too
small" at vgp), because d_cosim holds every output low at the operating point, so each level shifter
saw both inputs low and had no state. Started from zero with the supplies ramped, it ran, but vcm_fe
rose with a time constant of about 1 us after the ramp (0.20 V when the loop's reset releases at
1 us and 0.32 V at 3 us, tt), so the other stator's float level at half tick 16 moved the first pulses'
areas by up to 0.02%. The cosimulated logic also placed single edges late. In design runs of the bench
at tt one pulse of six came out 0.024% low, and 0.036% low with a 1 ps clock edge in place of 0.2 ns,
where iso and that pulse's pull-up moved 0.09 ns late against every other period; with xtrtol 7 another
pulse came out 0.018% low. Such an error is as large as the spread the bench must resolve, and the loop
bench's logic has it too. The logic now runs alone in Icarus and its edges,
checked to lie on the half ticks, drive the path as sources with the cosimulation's delay, ramp and
resistance, from an operating point. The spread fell from 0.025% to 0.004% at tt and each run takes
about half the CPU time.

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
that bridge let the ff_cold and tt runs pass the points where they had stopped; that bridge now has
0.3 and 0.7 of vdd as its levels, and the shim keeps the last decision between them. With the trim codes
mended (above), the tt run at +1 g stopped again at half tick 28 of period 46 (23.95 us), with and
without the hysteresis, in design runs of the loop deck that the sign-off command wrote. The
comparator's internal nodes carried 1 fF of wire load each; with 5 fF, closer to the wiring of a
10 um input pair and its latch, the same deck ran past that point, so the comparator now has 5 fF there.
After the stacked switches were merged, the tt run at -1.5 g stopped the same way at 53.95 us, 1.8 ns
after a rising edge of cmp. With 10 fF on the StrongARM's tail and 2 fF on each of the SR latch's
series nodes, which had no wire load at all, that deck ran past the point (design runs of the deck that
the sign-off command wrote, edited by hand).

The same run showed |VGS| of 3.45 V at ss_cold on the pull-up shifter's long leaker, whose gate sits on
vgp while its source is at vhv, so the shifter's own design runs had missed one device. The unstacked
pull-down of fb_switch reached 3.646 V of |VDS|.

Started from reset, integrator1 took longer than the 300-period run to reach the level that E needs
at -1.5 g, and main_tt missed with a density of 0.230 against 0.307 while the mass swung out to
16.7 nm. Each loop run now starts integrator1 at its static value with a charge pulse into its summing
nodes in the first period after the clear. In the 300-period run at tt and -1.5 g (``signoff sim`` of
the loop bench, schematic, before the stacked switches) the density came to 0.315 against 0.307, the
swing margin to 0.332 V and the excursion to 0.77 nm.

The first sign-off run with the stacked switches, the chopper and the new front end together (commit
243533f, in a clean clone) stopped its ss_cold run at +1 g with "timestep too small" at 62.54 us,
half tick 1.3 of period 123, where the dump ends and the precharge switches close; every earlier stop
had come at a comparator decision. The cause is not found yet.

Four other runs of that sign-off run (tt at -1.5 g and the three mismatch samples) stopped at 16.95,
88.45, 144.46 and 29.45 us, each 1.78 to 1.88 ns after the clock edge of half tick 28, as every
earlier stop at a decision had. That instant is where the latch's output crosses the decision bridge's
level while the latch is still regenerating. The tt run's deck with 10 kohm and 100 fF between the
latch and the bridge ran past its stop (design run of the sign-off deck, edited by hand); the logic
reads the decision only at the period's start, so the bench now has that RC at the logic's input.
In the next sign-off run (commit 216140e) the tt run at +1 g still stopped 1.8 ns after a half tick 28,
at 34.45 us, with ngspice naming the node decision, so the RC moved the stop and did not remove it.
The stops began when trtol went from 7 to 20 (sign-off run of 9818f30), and the reference run at
reltol 1e-3 and trtol 7 ran its 300 periods through; trtol 7 at reltol 2e-3 has not yet been run over
300 periods, and it costs about 1.5 times the iterations (doc/simulation_budget.rst).

In the same run the power bench, now with the static start and the logic's new outputs, stopped with
"timestep too small" on the kit-cell flop's node held_bit at 1.27 us, half tick 16 of the first
period. The same deck at reltol 2e-3, the loop bench's setting, ran past that point, and so did it
without the start's charge pulse (design runs of the sign-off deck, edited by hand), so the power
bench now runs at reltol 2e-3.

trtol 7 at reltol 2e-3 was then run over 300 periods (the loop deck that the sign-off command wrote,
edited by hand, schematic). The ss_cold run stopped with "timestep too small" at 121.52 us, 2.2 ns after the clock
edge that starts period 241, and took 3270 Newton iterations a period, so trtol 7 removed neither the
stop nor fitted the budget. The tt run at +1 g at the bench's settings was rerun to its stop at 34.4549
us with the comparator's nodes saved. At the stop the latch was regenerating in steps of about 160 ps
and its output held its previous decision, so the decision bridge saw no crossing. Four reruns of that
deck, each edited by hand, told the stop's kind apart:

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Result to 36 us
   * - itl4 50
     - the same stop with the same iteration count, so no time point ran out of Newton iterations
   * - trap
     - a stop at 19.955 us, 1.9 ns after a half tick 28, with no node named
   * - maxord 1
     - past the stop, but over 20 CPU minutes for 36 us
   * - reltol 1e-3
     - past the stop, at 1.24 times the iterations

A stop that no Newton limit moves and that both integration methods meet is the step control's, so
the loop bench now runs at reltol 1e-3 with trtol 20 and rshunt 1e12.
In the next sign-off run (commit 4524123, schematic) seven of the eight loop runs finished, main_tt among them,
and the ff_cold run stopped at 118.46 us, 1.9 ns after a half tick 28, with no node named. reltol 1e-3
moved the stops and did not remove them, and it took the runs over their CPU budget. The cause is still
not found.
The tt deck that stopped at 34.4549 us (reltol 2e-3, the deck that the sign-off command wrote, edited
by hand) was then run with two other matrix settings. With ``pivrel=0.1`` it stopped at the same instant
with nearly the same iteration count (307754 against 308376), and with KLU in place of Sparse it
stopped at 31.9549 us, at the same phase of an earlier period, with "cause unrecorded". So the stop
is not the pivoting of one solver. In every stop the last accepted step was about 160 ps long and the
next attempt failed at every size down to 1.25e-20 s, while itl4 changed no count, so the step is
cut for a reason other than the Newton limit; the source of that cut is not found.

The power bench stopped again under gear at reltol 2e-3, at 2.236 us, naming the static code node
cint4; itl4 100 gave the same stop. A 1 ns largest step and trap each ran past it, and trap ran all
12 periods. Over periods 1 to 3 the two gave the same core power within 0.15% and the same feedback
power within 0.1% (design runs of the sign-off deck, edited by hand, schematic), so the kit-cell logic runs under
trap. Its bench averages periods 3 to 7 of 8 to keep within its CPU budget; at tt it gave 2.103 mW in
19.1 CPU minutes with the machine shared (``signoff sim`` of the power bench, schematic).
With the regulated front-end ota merged, the power bench under trap stopped again in the sign-off
run of commit 4524123 (schematic), at 2.985 us with ngspice naming the static code node cfb1b. That instant is 1.1 ns
after a rising clock edge, where only the logic's tick counter and its flops switch, and both stops
named a node that does not move. That deck, edited by hand, stopped again under trap at reltol 1e-3
(2.048 us) and under trap with a 1 ns largest step (2.485 us), and ran its 8 periods under gear with a
1 ns largest step: 2.366 mW at tt (schematic) (2.058 core, 0.309 feedback rail) in about 22 CPU minutes, over the
bench's budget of 20. The power bench now runs gear with a 1 ns largest step; the cause of the stops is
not found.

In the sign-off run of commit 74cf1c7, with the front end in the feedback-path deck and the logic's
first rst mended, all eight 300-period loop runs finished, ff_cold among them (density error 0.0044).
Nothing was changed that bears on the decision stops, whose cause is still not found, so this shows
only that the runs can pass them. In the same run the power bench stopped under gear with a 1 ns
largest step at 4.985 us, near the end of its last period, with ngspice naming the static code node
cfb2, as the earlier stops under trap had named other static code nodes.
That deck, edited by hand, ran through with reltol 1e-3 (2.3666 mW, 68,866 iterations), with a 0.5 ns
largest step (2.3660 mW, 64,680 iterations) and under trap with a 1 ns largest step (2.3733 mW, 51,446
iterations), and stopped again at the same instant with gmin at 1e-10 (design runs of the sign-off deck
of 74cf1c7, schematic, four at once). The two gear runs agree with the 2.366 mW of the earlier deck
within 0.03%, so the power bench now runs gear with a 0.5 ns largest step. The bench at that setting
gave 2.366 mW in 28.7 CPU minutes alone on the machine (``signoff sim`` of commit 191e545), over the
plan's 20.

The project's goals on loop and power-up figures were never judged: signoff's goals read only the
figures of [[spec]] rows, and it runs no bench that no row uses, so the power-up bench did not run at
all. They are now [[spec]] rows of the project's own configuration.

The power-up bench first measured with ``meas``, which printed its window times and each side's drop as
figures too; vector masks and ``vecmax`` now give exactly the six figures. Its first fault check, a
pull-up request with the pull-down still on, changed nothing because the interlock blocked it.
