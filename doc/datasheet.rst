dilate-loop datasheet
=====================

dilate-loop is a closed-loop switched-capacitor sigma-delta readout for a capacitive MEMS
accelerometer, a hard macro on IHP SG13G2. The sensor's proof mass forms the first two integrators of
the loop, a chopped second-order switched-capacitor filter adds two more, and a 1-bit quantizer drives
electrostatic force on the sensor's own electrodes in the second half of every 500 ns period. The
output is the bitstream on the pin ``bit``, whose ones density measures acceleration. The core runs
on sg13_lv at 1.2 V and the force feedback on sg13_hv at 3.3 V.

This is a first issue. The figures come from schematic simulations with estimated wire loads, from
the loop model, or from the logic's routed layout, as each row says; no analog block is drawn yet.
"Sign-off run" means the run of commit 74cf1c7 in a clean clone (``.ci/run``). The noise of the
clocked circuit is an estimate from .noise.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - core supply, 1.08 to 1.32 V
   * - vhv
     - supply
     - force-feedback rail, 3.0 to 3.6 V
   * - ibias
     - input
     - bias current, 10 uA into the pin
   * - rotor, stator_p, stator_n
     - analog
     - sensor electrodes; the bench loads each with 2 pF of pad, ESD and bond wire
   * - clk
     - input
     - 32 MHz clock (64 MHz for 4 MHz sampling); both edges are used
   * - rst_n
     - input
     - asynchronous reset, low active; clears the bit register and holds the force off until the
       first decision
   * - fb_en
     - input
     - 1 closes the loop; 0 stops the force pulses for the trim
   * - cint[6:0]
     - input
     - C_INT trim code, static
   * - cfb[3:0]
     - input
     - C_FB trim code, static
   * - bit
     - output
     - held decision, one bit a period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - vhv (V)
     - 3.0
     - 3.3
     - 3.6
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Sampling rate (MHz)
     - 
     - 2
     - 4 (stretch)

Transfer function
-----------------

At a static input a the ones density is d = (1 + a/a_fb)/2, where a_fb is the mean feedback
acceleration of the force pulse at the chip's vhv. The closed-loop scale factor is therefore 1/(2 a_fb)
in ones density per g, and it follows vhv squared. The table gives a_fb from the feedback-path run of
the sign-off run (schematic, the nominal sensor).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices, vdd, temperature, vhv
     - a_fb (g)
     - Scale factor (1/g)
     - Full scale (g)
   * - tt
     - tt, 1.2 V, 27 C, 3.3 V
     - 3.668
     - 0.1363
     - ±3.67
   * - ss_hot
     - ss, 1.08 V, 85 C, 3.0 V
     - 3.027
     - 0.1652
     - ±3.03
   * - ss_cold
     - ss, 1.08 V, -40 C, 3.6 V
     - 4.360
     - 0.1147
     - ±4.36
   * - ff_cold
     - ff, 1.32 V, -40 C, 3.6 V
     - 4.370
     - 0.1144
     - ±4.37

Over these corners the scale factor moves by -16% to +21% from typical, so a system that needs the
scale factor to better than that holds vhv or measures it. The ±2 g range lies inside the full scale
at every corner.

Electrical characteristics
--------------------------

Schematic figures from the sign-off run unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Loop density error at +1 g, 300 periods
     - 0.0037
     - 0.0002
     - 0.0003
     - 0.0044
     - 0.03
   * - Integrator swing margin (V)
     - 0.312
     - 0.340
     - 0.347
     - 0.275
     - 0.2
   * - Front-end settling error at 100 ns (%)
     - 0.0188
     - 0.0212
     - 0.0539
     - 0.0202
     - 0.1
   * - Front-end settling at 4 MHz sampling (%)
     - 0.497
     - 2.01
     - 0.695
     - 0.027
     - 0.1, stretch, not met
   * - Phase margin, front end in the CDS load (deg)
     - 86.6
     - 92.6
     - 96.5
     - 83.2
     - 55
   * - Phase margin, front end in the integration load (deg)
     - 80.8
     - 85.8
     - 88.7
     - 76.2
     - 55
   * - Phase margin, integrators (deg)
     - 69.1
     - 69.7
     - 68.9
     - 67.6
     - 55
   * - Largest HV gate voltage in the loop (V)
     - 2.93
     - 2.62
     - 3.07
     - 3.23
     - 3.3
   * - Electronic noise, estimate from .noise (ug/rtHz)
     - 
     - 2.728
     - 
     - 
     - 3
   * - Power, both rails (mW)
     - 2.366
     - 
     - 
     - 
     - 3

The power figure comes from the power bench with a 0.5 ns largest step, the bench's setting since the
sign-off run (``signoff sim`` of commit 191e545, schematic: 2.058 mW core, 0.308 mW from vhv). With ff devices at 1.08 V and
85 C the electronic noise estimate is 3.412 ug/rtHz, over the specification's 3 (doc/crossed_corners.rst).

Noise
-----

The electronic noise above refers each stage's .noise spectrum to acceleration as the sampling folds it
(doc/design_notes.rst, Noise estimate). The loop model (doc/model.rst), with the plan's hand values for
the blocks and a Brownian term of 4.6 ug/rtHz, gives 4.52 ug/rtHz in band at 0 g and at +1.5 g before
trim (``make model``). The model's figures after trim, with block parameters from the benches at each
corner, and the noise spectrum are not made yet.

Trim
----

.. list-table::
   :header-rows: 1

   * - Code
     - Bits
     - Range
     - Set by
   * - cint
     - 7
     - C_INT 2.3 to 7.2 pF
     - readout gain with fb_en low, at 0, 0.5 and 1 g, nearest 83.3 mV/g per volt of vdd
   * - cfb
     - 4
     - E bank 5 to 80 fF in 5 fF steps
     - the first code at which a 1 g step and a -2 to +2 g ramp show no overload or f_s/4 limit cycle,
       plus one

Each part is trimmed once at 1.2 V, 3.3 V and 27 C (doc/trim.rst). On the loop model with the plan's
hand values the trim brought the 5 by 5 spread of ±15% in dC/dx and resonance within 0.41% of the
target readout gain, with no part unstable at 3.0, 3.3 or 3.6 V. The trim reads the front end with
fb_en low, and in that mode the circuit as it stands still samples the front end into integrator2 and
does not make C_FB1 follow the bit; the trim is not usable on the chip until both are changed
(doc/design_notes.rst).

Timing
------

The logic divides clk into 32 half ticks of 15.625 ns a period (doc/sequencer.rst). The bit decided in
period n is loaded at the start of period n + 1 and drives that period's force pulse, 16 half ticks
(250 ns), on the electrode that it selects. After rst_n rises the first period starts at the next
rising edge of clk, and no force pulse is applied until the first decision. In the logic's routed
layout (doc/flow.rst) the worst slack is 0.407 ns at the slow and 0.141 ns at the fast Liberty corner
with a 5% derate.

A stopped clock during a force pulse holds one electrode at vhv, and the softest sensor of the spread
pulls in at 2.35 V DC (the plan's sensor table), so the chip needs a clock monitor. The time from a
stopped clock to pull-in has not yet been run on the model.
