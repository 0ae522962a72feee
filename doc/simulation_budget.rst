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
reltol 2e-3, trtol 20 for the whole circuit (``set xtrtol=20``), ``rshunt`` of 1e12 ohm and a 10 ns
largest step.

.. list-table:: Against the plan's budget
   :header-rows: 1

   * - Item
     - First cut
     - Budget
     - Now
   * - PSP devices in dilate_loop
     - 573
     - 360 at most
     - 327 (loop bench, ``mos_devices``)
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
     - 2098 to 2171 (sign-off run of 9818f30, ``iterations_per_period``)
   * - CPU minutes, 300 periods, ss_cold
     - 214
     - 60, never over 70
     - 45.1 with eight runs sharing the 8 cores (sign-off run of 9818f30, ``cpu_loop_min``); not yet
       measured alone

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

The sign-off run of commit 9818f30 in a clean clone ran the eight loop runs together on 8 cores, with
the deck above. Four finished 300 periods: ss_cold and ss_hot at +1 g, tt at -1.5 g and mismatch sample
2 at tt, each in 43.6 to 45.1 CPU minutes with 2098 to 2171 iterations and about 630 accepted points a
period. The loop bench's minutes are 68, 1.5 times the ss_cold run; that run shared the machine, so
the figure alone on the machine will be lower. The whole sign-off run took 56.5 minutes.

The other four runs (tt and ff_cold at +1 g, mismatch samples 1 and 3) stopped with "timestep too
small" at 75, 15, 75 and 54 us, each at half tick 28, where cmp rises and the comparator's output,
which enters the logic through an adc_bridge, switches in under 0.4 ns. With the same deck and
hysteresis in the bridge (0.3 and 0.7 of vdd), the ff_cold run ran to 18 us and the tt run at +1 g
to 78 us, each past the instant where it had stopped (design runs of the sign-off decks, edited by
hand). At ff_cold, reltol 1e-3 with trtol 20, and reltol 2e-3 with trtol 7, also ran through 18 us,
at 2713 and 2969 iterations a period.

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
