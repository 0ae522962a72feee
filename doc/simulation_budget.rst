Loop simulation budget
======================

The whole-loop run is the longest bench: 300 periods of the closed loop on transistors, with the
sensor in Verilog-A and the logic cosimulated. Its cost is set by the PSP device count, by the Newton
iterations that every period takes, and by the edges that force the step back to a few picoseconds.
All figures below are from the schematic.

Deck
----

The logic drives every switch phase with its complement, holds the bit register and gates the held
bit, so the phase driver, the code inverters and the comparator's register are gone. The logic runs
as a Verilator model through d_cosim, behind a wrapper that splits its 53 outputs into ports of 32 bits
at most, the widest that ngspice's shim reads. The bench clock is an analog pulse through 500 ohm into an
adc_bridge; an event-driven clock was tried and dropped (doc/design_notes.rst, Simulation time). The
comparator's decision enters through its own bridge, whose levels of 0.3 and 0.7 of vdd hold the last
decision in between. Each logic output reaches its cell through a dac_bridge with 300 ps edges and
1.5 kohm, as a kit buffer would. The solver runs gear with
reltol 1e-3, trtol 20 for the whole circuit (``set xtrtol=20``), ``rshunt`` of 1e12 ohm and a 10 ns
largest step. reltol was 2e-3 until the runs that told the decision stops apart (doc/design_notes.rst,
Simulation time); at 1e-3 the deck took 1.24 times the iterations over its first 36 us.

.. list-table:: Against the plan's budget
   :header-rows: 1

   * - Item
     - First cut
     - Budget
     - Now
   * - PSP devices in dilate_loop
     - 573
     - 360 at most
     - 355 with the stacks, the precharge, the chopper and the regulated front-end ota (loop bench, ``mos_devices``)
   * - phase driver devices
     - 128
     - none
     - none
   * - level shifter devices
     - 5 x 30
     - 2 x 16 and 3 x 12 at most
     - 2 x 16 (level_shifter_bbm) and 3 x 12 (level_shifter)
   * - code inverters and tie switches
     - 22 inverters, a tie pair for every bank bit
     - no inverters, ties only where a plate would float
     - no inverters; 14 ties in the C_INT bank and 8 in the C_FB2 bank, whose plates would float
   * - logic switching instants a period
     - 74 analog edges
     - 30 at most
     - 14 half ticks carry every logic edge
   * - Newton iterations a period
     - 4900
     - 2300 at most
     - 2779 to 2912 over the eight runs of the sign-off run of 74cf1c7, at reltol 1e-3
       (``iterations_per_period``)
   * - CPU minutes, 300 periods, ss_cold
     - 214
     - 60, never over 70
     - 67.2 at reltol 1e-3 and 2914 iterations a period with at most four other single-thread
       simulations on the 8 cores (``signoff sim`` of the loop bench at ss_cold and +1 g, commit
       1bab9f6, 69.5 minutes of wall time); 72.7 with ten runs sharing the 8 cores (sign-off run of
       4524123, ``cpu_loop_min``); 35.8 at reltol 2e-3 before the chopper and the new front end

Solver settings
---------------

Four settings were run over the same 43 periods at tt and -1.5 g (1 us of reset and 41 periods), with
seven simulations sharing the 8 cores. These were design runs on the schematic: the loop deck that
``signoff sim build/loop.toml loop --corner tt`` wrote, with the event-driven clock of that time,
edited by hand for each setting. The deck now in the bench has an analog clock, which costs more
iterations a period than these rows show. Iterations, points and CPU are a period's mean over the whole
run. The first three gave the same 41 decisions; reltol 2e-3 with trtol 20 moved one pair of
decisions by a period, with the same count of ones.

.. list-table::
   :header-rows: 1

   * - reltol, trtol, rshunt
     - iterations
     - accepted points
     - rejected points
     - CPU s
   * - 1e-3, 7, none
     - 2833
     - 580
     - 190
     - 14.2
   * - 2e-3, 7, none
     - 2108
     - 419
     - 138
     - 11.0
   * - 1e-3, 20, 1e12
     - 1868
     - 348
     - 105
     - 9.3
   * - 2e-3, 20, 1e12
     - 1402
     - 260
     - 67
     - 7.1

Whole runs
----------

In the sign-off run of commit 9818f30 four of the eight runs stopped with "timestep too small" at half
tick 28, and all of that run's loop figures are void, because the shim then passed wrong trim codes
(doc/design_notes.rst, Logic and cosimulation). In the sign-off run of commit 243533f, with the codes
mended, the stacked switches, the chopper and the new front end, the runs at tt, ss_hot and ff_cold
finished in 37.2 to 38.0 CPU minutes with six runs sharing the 8 cores; four stopped 1.78 to 1.88 ns
after the clock edge of half tick 28, and ss_cold stopped at half tick 1.3 of period 123. The RC at the
logic's decision input and the power bench's reltol that came of it are in doc/design_notes.rst. The
loop bench's minutes were 68 then.
In the sign-off run of commit 216140e, with that RC and ten runs sharing the 8 cores, ss_hot finished
its 300 periods in 37.5 CPU minutes at 2192 iterations a period, and the runs at tt, ss_cold, ff_cold and
-1.5 g stopped at a comparator decision.
In the sign-off run of commit 4524123, at reltol 1e-3 with the regulated front-end ota (355 devices)
and ten runs sharing the 8 cores, seven of the eight runs finished in 66.2 to 72.7 CPU minutes at 2778
to 2914 iterations and 730 to 762 accepted points a period; ss_cold took 72.7 minutes and about 76
minutes of wall time. The ff_cold run stopped at a comparator decision at 118.46 us. The budget of 60
CPU minutes and 2300 iterations is missed, and the loop bench's minutes are 110, 1.5 times the ss_cold
run. The whole sign-off run (``.ci/run``) took 106 minutes, because the sign-off command starts the
settle and ota_ac runs before the loop's; listing the loop bench first in the configuration did not
change that order.
In the sign-off run of commit 74cf1c7 all eight runs finished, in 66.0 to 72.6 CPU minutes at 2779 to
2912 iterations a period (ss_cold 71.1, ff_cold 71.7), and the whole ``.ci/run`` took 110 minutes with
the logic's flow and its self-checking bench added.
The ss_cold run at +1 g was then run with at most four other single-thread simulations on the 8 cores
(``signoff sim`` of the loop bench, commit 1bab9f6): 67.2 CPU minutes, 2914 iterations and 762 accepted
points a period, and 69.5 minutes of wall time. That is over the budget of 60 and under its ceiling of
70.

Reference run
-------------

The settings were compared with a reference run, 300 periods at tt and -1.5 g from the static start,
with the loop deck that ``signoff sim build/loop.toml loop --corner tt --at accel_g=-1.5`` wrote for
the tree that became commit 3e4bb82, before its comparator wire loads rose to 5 fF (schematic, before
the stacked switches), run once as written and once edited by hand
to reltol 1e-3 and trtol 7 with everything else the same. Both ran to the end.

.. list-table::
   :header-rows: 1

   * - Settings
     - density, last 200 periods
     - Newton iterations
     - accepted points
     - rejected points
   * - reltol 2e-3, trtol 20, rshunt 1e12 (the bench)
     - 0.315
     - 631881
     - 190561
     - 15189
   * - reltol 1e-3, trtol 7, rshunt 1e12 (reference)
     - 0.315
     - 1088369
     - 284271
     - 59181

The densities agree exactly, inside the 0.005 that the settings must hold, although 20 of the 300 bits
differ one by one, the first in period 22. The reference took 1.7 times the iterations.
