Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was
worked as a concrete failing case and fixed in the plan. The last column names the test or run that
covers the finding and says whether it exists yet. Cases S1 to S3 come from a second reading of the
plan and the specification, with no simulation. X1 is the check at the crossed corners that the ranges allow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset stored on an input CDS capacitor reaches the output amplified by 1/β², so the electronic
       noise at ss_hot came to 3.5 to 4.8 ug/rtHz.
     - serious
     - CDS at the front-end output through the integrators' sampling capacitors.
     - noise bench, both sample configurations (electronic_noise). Exists.
   * - R2
     - A loop run that starts from the open-loop +1 g deflection is still settling when the density
       window opens.
     - serious
     - Every loop run starts with the mass at x = 0 and zero velocity.
     - loop bench (whole_loop, main_tt), which starts every run with the mass at x = 0 and
       integrator1 at its static value (S2). Exists. The model's window check is not built yet.
   * - R3
     - Electronic feedback D with DC moves the mass off centre and the static density away from
       (1 + a/a_fb)/2.
     - serious
     - C_FB1 follows the held bit, so only a change of bit moves charge and D has no DC.
     - loop bench (whole_loop, main_tt). Exists: all eight runs finished in the sign-off run of
       74cf1c7 (schematic), within 0.0045 of the static density. The model's
       static-balance check is not built yet.
   * - R4
     - A bit that changes inside the force pulse moves the pulse edge by the comparator's decision
       time, and both HV pairs switch together.
     - serious
     - Bit register loaded at dump, held for the whole period, non-overlap after it. The register and
       the gating of the held bit are now in the logic.
     - pulse_area bench at every corner (pulse_area_diff, pulse_area_spread, pulse_overlap, pulse_gap;
       doc/pulse_area.rst); loop bench's feedback-path run (a_fb from both bit values);
       tests/test_sequencer.py (the held bit steers exactly one pulse of 16 half ticks a period); the
       logic's self-checking bench (sequencer_bench: the bit register, the gating and every non-overlap
       in 800 periods, 0 failures in ``signoff sim`` of 0d7932e, RTL). Exist.
   * - R5
     - sns overlapped fb, and C_REF returned with the stators isolated.
     - serious
     - sns falls after the sensed sample while iso is on; fb starts one tick after iso.
     - settle bench (lowest summing-node voltage) and the loop bench's feedback-path run, which holds
       the summing nodes through the front end's own reset path and prints their lowest voltage. Exist.
   * - R6
     - An nMOS pull-up stops a threshold below vhv, 1.79 g of mean force at ss_hot.
     - serious
     - sg13_hv pMOS pull-up, n-well at vhv.
     - loop bench's feedback-path run (a_fb at each corner). Exists.
   * - R7
     - A 5-bit C_INT misses the resonance spread.
     - serious
     - 7-bit C_INT, 2.3 to 7.2 pF drawn.
     - trim_gain and trim_gain_mismatch: not yet sign-off benches. The trim procedure on the loop model
       at the plan's hand values used C_INT codes 8 to 110 over the 5 by 5 spread and left a worst gain
       error of 0.41% (``python3 -m trim spread`` of 3b041d8, model, doc/trim.rst). Partly exists.
   * - R8
     - A 300-cycle loop run and the whole sign-off run overrun their time.
     - serious
     - 32 MHz bench clock, sub-tick edges from phase_driver, timed 30-cycle run. Superseded by R20.
     - See R20.
   * - R9
     - Cross-coupled level shifters power up in arbitrary states with vhv before vdd.
     - serious
     - Shifters power up with pull-ups off, pull-downs on and iso off; the sequencer's reset clears the
       bit register and holds fb off until the first decision.
     - powerup bench in both supply orders at every corner, held by the project's rows; loop bench
       from reset; the logic's reset test in Icarus (sequencer_reset, no unknown output in ten reset
       cases, ``signoff sim`` of 0d7932e, RTL) and the self-checking bench's check that no pull-up comes
       before the first decision. The stopped-clock model run is not built yet.
   * - R10
     - 4 MHz settling needs about twice the front-end current; the smallest C_INT settles slowest.
     - minor
     - The stretch row gates nothing; the settle bench prints the smallest code's error.
     - settle bench (fe_settling_4mhz, error_min_code_pct). Exists.
   * - R11
     - HV gates see 3.6 V at vhv = 3.6 V.
     - serious
     - No HV gate swings the full vhv; HV gate rails from bias; rated channel lengths.
     - loop bench (hv_vgs_max_v and hv_vds_max_v, held by the project's rows loop_hv_vgs and
       loop_hv_vds). Exists. Before the stacked switches both were missed at ss_cold (3.45 V and
       3.646 V); with them, 2.62 to 3.23 V in the eight runs of the sign-off run of 74cf1c7
       (schematic), see R15.
   * - R12
     - Integrator summing nodes at VDD/2 starve a PMOS input pair at ss_cold.
     - serious
     - Summing nodes at vcm_fe.
     - ota_ac (integrator_pm, tail saturation margin of 150 mV at ss_cold on the cells' own loops,
       sign-off run of 4524123, schematic). Exists. whole_loop_swing at ss_cold: 0.347 V in the same
       run. Exists.
   * - R13
     - A 0.5 ns sense edge pulls the summing nodes to -0.7 V.
     - minor
     - Matched excitation ramps of 3 to 5 ns.
     - settle bench (sum_p_low_CASE_mv and sum_n_low_CASE_mv, each case over a whole period). Exists.
   * - R14
     - C_REF is fixed while the sensor's rest capacitance spreads by 15%.
     - minor
     - Settle cases at 0.85 and 1.15 of C_REF; CMFB recovers within the phase.
     - settle bench (error_rest085_pct, error_rest115_pct). Exist.
   * - R15
     - Off HV switches hold the full vhv across their gate oxide at the 3.6 V corners, and a shifter's
       stack node is pushed below ground.
     - serious
     - Stacked fb_switch pairs on decoupled fixed rails; shifter stack nodes held.
     - Every switch of fb_switch is a stacked pair with its stator-side gate on vpr, vnr or vgn, and
       the shifters' leakers sit on vnr. The feedback-path run and the loop run print the largest
       |VGS|, |VGD| and |VDS| of every HV device with its name, held by the project's rows loop_hv_vgs
       and loop_hv_vds (no row on VGD yet). In the 300-period run at ss_cold and +1 g (``signoff sim``
       of the loop bench, schematic, with the stacks) all three stayed at or below 3.07 V; the largest
       feedback-path figure over the four corners was 3.253 V (ff_cold, the 12-device shifter's
       latch). Exists.
   * - R16
     - Integrator1's 1/f noise enters the loop unreduced.
     - serious
     - integrator1 chopped at f_s/2; the estimate counts in-band density outside the CDS.
     - integrator1's ota (ota_chopped) swaps its gates, folding and source currents at half tick 28 of
       every period. The noise bench counts each stage from 1 Hz to 250 Hz and says it is an estimate:
       at ss_hot 2.749 ug/rtHz in all, integrator1 0.427 chopped against 9.62 unchopped (``signoff
       sim`` of the noise bench, schematic). tests/test_noise_fold.py holds the known-answer tests
       with 1/f input. Exists.
   * - R17
     - 42 dB of OTA gain makes the readout gain move with corner.
     - serious
     - At least 66 dB in every instance at its own output common mode.
     - ota_ac prints each instance's DC gain at the output common mode that the cell's own CMFB
       reaches in the chain (R19). The integrators' ota has regulated nMOS cascodes: 67.8 to 75.7 dB
       over the four corners. The front end's ota (ota_fe) now has them too, and a sink replica that
       puts its output near vcm_out: 74.2, 70.2, 75.7 and 77.9 dB at tt, ss_hot, ss_cold and ff_cold at
       outputs of 0.41 to 0.51 V (sign-off run of 4524123, schematic). The first cut's folded cascode
       gave 41.1 to 46.5 dB on the cells' own loops (``signoff sim`` of ca75bba, schematic). Exists.
   * - R18
     - The front end misses 0.1% settling at every corner.
     - serious
     - Faster closed loop, stators' recharge kept off the ota, faster CMFB, longer release interval.
     - settle bench (fe_settling, sense_alone_error_pct, no_sense_drift_pct, out_cm_low_no_sense_mv).
       Exists. The two-reference reset keeps the recharge off the OTA and rst releases at half tick 3;
       the front end's CMFB capacitors are three times larger. With the regulated ota_fe and its tail
       at 0.5 mA (crossover in the integration load 16.3 MHz at ss_hot) the error is 0.0188, 0.0212,
       0.0539 and 0.0202% at tt, ss_hot, ss_cold and ff_cold (``signoff sim`` of commit 4437a74,
       schematic), against 0.049, 0.327, 0.085 and 0.0016% in the sign-off run of 216140e.
   * - R19
     - ota_ac measured copies of the loops, not the cells.
     - serious
     - Break the loops of the cells themselves.
     - ota_ac (benches/ota_ac.py) copies the frontend, integrator1 and integrator2 cells from signoff's
       netlist with a probe at the ota's pins and at its CMFB node, runs the logic's phases
       (rtl/sequencer.sv in Icarus) for four periods and holds the gates of half ticks 2, 5, 10, 20 and
       30. Middlebrook's double injection gives the differential and common-mode loops, and each
       instance's DC gain is taken at the output common mode that its CMFB reached in the run. tests/test_ota_ac.py holds the known-answer tests.
       Figures in README.md (sign-off run of 4524123, schematic). Exists.
   * - R20
     - A whole-loop run costs four times what CI can give.
     - serious
     - Phase driver into the logic, smaller shifters, code complements from the logic, solver
       settings chosen against a reference run.
     - loop bench prints mos_devices, iterations_per_period, accepted_per_period and cpu_loop_min;
       doc/simulation_budget.rst records them, and the 300-period reference run at reltol 1e-3 and
       trtol 7 gave the same density as the settings of that time, reltol 2e-3 and trtol 20 (0.315
       both, schematic). At reltol 1e-3 and trtol 20, the bench's setting since the decision stops,
       the runs took 66.0 to 72.6 CPU minutes and 2779 to 2912 iterations a period (sign-off run of
       74cf1c7, schematic), and the ss_cold run with the machine nearly idle 67.2 minutes (``signoff
       sim`` of 1bab9f6), over the budget of 60 minutes and 2300; listed in signoff/pending.
   * - R21
     - vcm_fe is kicked by about 50 mV every period.
     - minor
     - A buffer, or decoupling for under 5 mV.
     - settle bench (vcm_fe_excursion_mv). vcm_fe has 160 pF, split to vdd and vss in its string's
       ratio so that it does not drift after power-up, and moves 2.8, 1.5, 0.9 and 4.8 mV a period at
       tt, ss_hot, ss_cold and ff_cold (``signoff sim`` of commit 4437a74, schematic). Exists.
   * - R22
     - A pull-up can turn on while vhv ramps before vdd.
     - serious
     - Pull-up gates held off by a path that needs no vdd.
     - powerup bench, both supply orders at every corner: pull-up gates within 0.29 V of vhv, held by
       the project's rows at 0.5 V. Exists.
   * - R23
     - Half-tick gaps around the force pulse cut the feedback force.
     - serious
     - The pulse keeps 16 half ticks; its gaps are made on the HV side.
     - The pull-up shifter's interlock makes the gap before the pulse; the pulsed electrode's pull-down
       closes a half tick after the pulse ends, outside it. The pull-up request now ends at half tick
       31 and both pull-downs close at 0, so the logic makes that gap, and the stator holds vhv until
       the pull-down closes. The feedback-path run prints a_fb, every shifter's delay and the gap
       between pull-up and pull-down (11.1 to 13.3 ns over the corners). Exists.
   * - R24
     - The device budget was below what the revised block list needs.
     - serious
     - A cap of 360 PSP devices.
     - loop bench (mos_devices) and tests/test_cells.py, which holds the cap: 352 with the stacks, the
       precharge and the chopper, 355 with the regulated front-end ota. Exists.
   * - R25
     - The bench clock sets a floor of accepted points.
     - serious
     - Count iterations and CPU, not points; save on devices, instants and settings.
     - The loop bench prints its iterations and points a period: 2778 iterations and 730 accepted
       points at ss_hot in the sign-off run of 4524123 (schematic, 355 devices, reltol 1e-3), over the
       budget of 2300. An event-driven clock
       saved 23% of the iterations but stopped runs, so the clock stays analog. Exists.
   * - R26
     - The stators' recharge would kick vcm_fe.
     - serious
     - Stators precharged from a node of their own.
     - After the dump both pull-downs open and an sg13_lv switch from each pull-down stack's middle
       node to vpre (a follower in bias with 86 pF) precharges the stator during half tick 1, before
       iso. The feedback-path run prints the stator's distance from vcm_fe as the precharge ends
       (-16.6 to +15.3 mV over the four corners) and each rail's kick. Exists. The settle bench, with the same
       path, prints vcm_fe_excursion_mv.
   * - R27
     - A 200 ohm pull-up cannot bring a stator within 2% in 5 ns.
     - moderate
     - A 60 ohm pull-up stack, a shifter sized for its gate, decoupled rails.
     - The pull-up stack is two 360/0.5 um pMOS, about 56 ohm at ss_hot estimated from one device.
       The feedback-path run prints the stator's time to within 2% of vhv from its gate's fall (1.63
       to 3.45 ns over the four corners) and each stack rail's kick. Exists.
   * - S1
     - Trim repeated at each corner's own rail never tests a part's stored codes at another supply;
       force grows 1.44 times from 3.0 to 3.6 V.
     - serious
     - Trim once at nominal supplies and room temperature, hold both codes over every supply and
       temperature, widen the C_FB margin until all pass.
     - trim_stable: not yet a sign-off bench. On the loop model at the plan's hand values, every part of
       the 5 by 5 spread, trimmed once at 3.3 V, was stable with its held codes at 3.0, 3.3 and 3.6 V
       (``python3 -m trim spread`` of 3b041d8, model, doc/trim.rst); the model has no temperature yet.
       Partly exists.
   * - S2
     - Loop runs start integrator1 at zero, although it must hold E·(mean bit)/B at a static input,
       so a swing row can pass on a start-up transient.
     - serious
     - Start both integrators at their static values for the input, corner and codes.
     - loop and power benches: after the clear, a charge pulse into integrator1's summing nodes leaves
       its output at (C_E/C_FR)·vdd·a/a_fb for that corner's a_fb and the C_FB code; integrator2 starts
       at zero. The loop bench prints how far each integrator moves over its first ten periods. At tt
       and -1.5 g integrator1 moved 23 mV and integrator2 2 mV (``signoff sim`` of the loop bench, 300
       periods, schematic, before the stacked switches). Exists.
   * - S3
     - The 2 ns non-overlap between iso and the pull-up is made before separate level shifters, whose
       delays can differ by several ns at ss_cold, so vhv can reach a 1.2 V summing node.
     - serious
     - Pull-up enable interlocked at the HV side with the shifted iso and pull-down gates
       (level_shifter_bbm).
     - loop bench (sum_peak_v, held by the project's row loop_summing_peak at the sg13_lv rating of
       1.65 V): 0.55 to 0.71 V in the eight 300-period runs of the sign-off run of 74cf1c7
       (schematic). Exists.
   * - X1
     - The locked corners never cross slow devices with the lowest feedback rail, fast devices with
       low supply and heat, or devices against passives.
     - serious
     - Run each block's shortest bench once at seven crossings, outside CI.
     - ``make crossed`` (benches/crossed.py, doc/crossed_corners.rst), run on commit 1bab9f6 on the
       schematic: every bench ran at all seven crossings, and one row missed: electronic_noise, 3.412
       ug/rtHz with ff devices at 1.08 V and 85 C (an estimate from .noise), listed in signoff/pending.
       fe_settling, which the run of 73cceb2 missed with ss devices and bcs passives (0.183%), is
       0.0279% there with the regulated ota_fe. Exists.
