Loop model
==========

The loop model (``model/loop_model.sv``) is a cycle-based SystemVerilog description of the sensor and
the analog loop with real types. Each call of its task ``period`` advances one part by one 500 ns
period and returns the comparator's decision. The bit register stays outside the model, as it does in
the logic, so the same module serves the model's own runner (``model/model_top.sv``) and a testbench
around the logic. The model builds under Verilator and compiles under Icarus (``iverilog -g2012``),
and both give the same bitstream for the same settings. A run holds up to 256 parts side by side, each
with its own settings and seeds.

Mass
----

The proof mass has the state (x, v), with x > 0 towards ``stator_p``. Within each phase of the period
the force per unit mass u is constant, and the state advances by the exact transition of the damped
spring over that phase:

.. math::

   \begin{bmatrix} x \\ v \end{bmatrix}_{k+1} = \Phi_k \begin{bmatrix} x \\ v \end{bmatrix}_k + \Gamma_k u_k,
   \qquad
   \begin{bmatrix} \Phi_k & \Gamma_k \\ 0 & 1 \end{bmatrix}
   = \exp\left(\begin{bmatrix} 0 & 1 & 0 \\ -k_k/m & -b/m & 1 \\ 0 & 0 & 0 \end{bmatrix} T_k\right)

The matrices are computed once per part by scaling and squaring. The stiffness k_k of a phase is the
spring less the electrostatic softening of that phase, linear about x = 0. A gap with voltage V across
it softens by C0 V²/d0², and the pulsed gap by 2F/d0 for its force F.

.. list-table::
   :header-rows: 1

   * - Phase
     - Half ticks
     - Voltage across each gap
     - Softening at nominal (N/m)
   * - dump
     - 0 to 2
     - 0
     - 0
   * - reset
     - 2 to 7
     - vcm_fe
     - 0.43
   * - sense
     - 7 to 14
     - VDD − vcm_fe
     - 2.53
   * - sampled
     - 14 to 15
     - VDD − vcm_fe
     - 2.53
   * - release
     - 15 to 16
     - vcm_fe
     - 0.43
   * - feedback
     - 16 to 32
     - vhv on the pulsed gap, 0 on the other
     - 19.06
   * - coast
     - 16 to 32
     - 0 (no pulse)
     - 0

Over a period with pulses the spring is softened by 10.2 N/m on average, 19% of 53.9 N/m. The force
per mass in every phase is the input a·g0 plus the Brownian term. During feedback the held bit b (+1
for a held 1) adds −b·a_pk, where a_pk = 2·a_fb·g0, because the pulse holds the mean feedback a_fb for
half the period. A held 1 thus pulls the mass towards ``stator_n``, as in doc/signs.rst. The end stops
at ±1 um are inelastic: a state beyond a stop is put on the stop with zero velocity and counted.

The front end takes x at the end of the sense phase, the sensed sample (half tick 14).

Filter
------

The front end, fe = fe_p − fe_n, carries its finite gain A_fe with the load C_L on each summing node
(C0, C_REF and the pad and wire capacitance):

.. math::

   fe = -\frac{(2 (C_0/d_0) x + \Delta C_{off} + \Delta C_n)\, V_{DD}\, s_{fe}}{C_{INT} + (C_{INT} + C_L)/A_{fe}},
   \qquad C_{INT} = s_C (2.3\,\mathrm{pF} + \mathrm{cint} \times 38.6\,\mathrm{fF})

At code 44 this is 0.300 mV per fF of bridge imbalance, or 100.8 mV/g, with a gain error of 0.25% at
66 dB. With u = −fe and b(n) the held bit of period n, the integrators are

.. math::

   o_1(n) = \lambda_1 o_1(n-1) + g_1 \left(A u(n) - D \beta(n) + c(n)\, \alpha_1 V_{os1}\right)

   o_2(n) = \lambda_2 o_2(n-1) + g_2 \left(B o_1(n) + C u(n) - E\, b(n) + \alpha_2 V_{os2}\right)

where β(n) = b(n) − b(n−1) with the loop closed and β(n) = b(n) with fb_en low, c(n) = ±1 is
integrator1's chopper, and α is the sum of an integrator's input capacitors over its integrating
capacitor. Each integrator's finite gain A0 gives

.. math::

   \lambda = \frac{1 + 1/A_0}{1 + (1 + \alpha)/A_0}, \qquad g = \frac{1}{1 + (1 + \alpha)/A_0}

so at 66 dB integrator1 leaks 1.7e-4 of its output a period and integrator2 2.1e-3. Both outputs clip
at ±(VDD − 2 × headroom), 1.0 V differential by default, and each clip is counted. The coefficients
follow from the capacitors of cells/frontend.sp, cells/integrator1.sp and cells/integrator2.sp:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Capacitors
     - Nominal
   * - A
     - C_IN1 / C_INT1
     - 2 pF / 6.7 pF = 0.299
   * - B
     - C_FR / C_INT2
     - 50 fF / 0.5 pF = 0.1
   * - C
     - C_IN2 / C_INT2
     - 2 pF / 0.5 pF = 4
   * - D
     - C_FB1 VDD / C_INT1
     - 0.054 V
   * - E
     - (5 fF + cfb × 5 fF) VDD / C_INT2
     - 0.048 V at cfb 3

The comparator decides 1 when o2 plus its offset exceeds a threshold of −h/2 after a 1 and +h/2 after a
0, for hysteresis h. The runner loads the decision into the held bit of the next period, and applies no
pulse in the first period, as the logic does. With fb_en low no pulse is applied and C_FB1 follows the
bit itself.

Noise
-----

Each part has two splitmix64 streams, seeded from its seed, which give white Gaussian samples by the
Box-Muller method. The Brownian force, n_B in ug/rtHz referred to acceleration, is a sample held over
each phase, with a standard deviation of n_B·g0/√(2 T_k) for a phase of length T_k. The electronic
noise n_E is one sample a period, added to the bridge imbalance as n_E/√(2T) times 2 (C0/d0) m g0/k.
That is the static 48 nm/g of the unsoftened spring, through which the noise bench refers its
estimate. In the closed loop the softened spring sets the referral instead, so the electronic term
appears at 0.8 of n_E in the bitstream (table below).

Static start
------------

A part starts with the mass at x0 and v0 (0 by default). With ``static_start`` set, integrator1 starts
at its static value for the input, where integrator2's mean input is zero:

.. math::

   o_1 = \frac{E\, a / a_{fb}}{B + C (1 - \lambda_1)/(g_1 A)}

The first decision usually changes the bit from the register's cleared 0, and D then moves integrator1
by up to 2D, as it does in the circuit.

Settings
--------

Every setting is a real. A setting takes its default, then a plusarg ``+name=value`` for every part,
then the lines of the parameter file, ``part name value`` (``*`` for every part, ``#`` for a comment).
An unknown name or a part out of range stops the run.

.. list-table::
   :header-rows: 1

   * - Name
     - Default
     - Meaning
   * - accel_g, ramp_to_g, ramp_start, ramp_stop
     - 0, 0, −1, −1
     - input in g, ramped linearly from cycle ramp_start to ramp_stop (a step if equal, none if −1)
   * - sine_g, sine_hz
     - 0, 0
     - tone added to the input
   * - mass_kg, gap_m, c0_f, spring_n_m, damping_ns_m, stop_m
     - 2.64e-7, 2e-6, 7e-12, 53.9, 6.3e-3, 1e-6
     - sensor
   * - period_s, vdd, vcm_fe, vhv
     - 500e-9, 1.2, 0.35, 3.3
     - timing and supplies
   * - a_fb_g
     - 0
     - mean feedback in g; 0 takes C0 vhv²/(4 d0 m g0), 3.68 g at 3.3 V
   * - c_ref_f, c_node_f, fe_gain_db, fe_gain_scale, bridge_offset_f
     - 7e-12, 2.04e-12, 66, 1, 0
     - front end
   * - cap_scale, c_int_fixed_f, c_int_lsb_f
     - 1, 2.3e-12, 38.6e-15
     - C_INT bank and the corner's scale of every MIM capacitor
   * - c_in1_f, c_int1_f, c_fb1_f, int1_gain_db, int1_offset_v
     - 2e-12, 6.7e-12, 0.3e-12, 66, 0
     - integrator1
   * - c_in2_f, c_int2_f, c_fr_f, c_e_fixed_f, c_e_lsb_f, int2_gain_db, int2_offset_v
     - 2e-12, 0.5e-12, 50e-15, 5e-15, 5e-15, 66, 0
     - integrator2
   * - headroom_v
     - 0.1
     - clip distance of each output from its rail
   * - cmp_offset_v, cmp_hysteresis_v
     - 0, 0
     - comparator
   * - brownian_ug, electronic_ug
     - 4.6, 2.3
     - noise densities; 2.3 is the plan's electronic total at ss_hot
   * - seed
     - 0
     - 0 takes the part's index plus 1
   * - cint_code, cfb_code, fb_en
     - 44, 3, 1
     - trim codes and loop enable, passed to ``period`` as its inputs
   * - c_path_open
     - 1
     - C_IN2 samples the front end with fb_en low, as the cells stand
   * - x0_m, v0_m_s, o1_start_v, o2_start_v, static_start
     - 0, 0, 0, 0, 1
     - start

Running
-------

``model/run.py`` builds the model once under Verilator into build/model (again when a source is
newer), writes the parameter file and runs the parts in one process. From Python:

.. code-block:: python

   import run                      # model/run.py
   results = run.run([{"accel_g": 1.0, "cint_code": 40, "cfb_code": 4, "seed": 11},
                      {"accel_g": -1.5, "spring_n_m": 45.8}], cycles=800_000, folder="out")
   bits = results[0]["bits"]       # numpy uint8, the held bit of each period
   peaks = results[0]["summary"]   # a_fb_g, peak_o1_v, peak_o2_v, peak_x_nm, clips1, clips2, ...

``run.run(..., trace_every=K, watch_from=N)`` adds a trace of every K-th period and takes the peaks from
period N on. The binary can also be run by hand:
``build/model/Vmodel_top +parts=2 +cycles=1000 +parameters=file +out=folder +accel_g=1``.

.. list-table::
   :header-rows: 1

   * - File in the run folder
     - Contents
   * - parameters.txt
     - the settings that differ from the defaults, one ``part name value`` a line
   * - partNNN.bits
     - the held bits, 64 a line, first period first, then ``end`` and the number of periods
   * - partNNN.trace
     - with trace_every: cycle, held bit, fe_v, o1_v, o2_v and x_nm at the end of the period
   * - summary.txt
     - one line a part: a_fb_g, the peaks of o1, o2, x and fe from watch_from on, the clip and
       end-stop counts, and the final state
   * - model.log
     - the binary's output

A testbench in Icarus instantiates ``loop_model``, calls ``load(parts, file)`` once, and then
``period(part, held, fire, fb_en, cint, cfb, decision)`` once a period with the logic's held bit,
whether a pulse is fired, and its codes.

Bitstream checks
----------------

``benches/bitstream.py`` measures the bits. The decimator is a sinc⁴ filter over 1000 periods to
2 kHz, whose droop at 250 Hz is 0.898 dB (0.902). The in-band noise takes the decimated record, removes
its mean and slope, applies a Hann window and averages the periodogram, divided by the decimator's
response, over the bins from the band's low edge or the second bin, whichever is higher, to 250 Hz. A
0.8 M-period record gives 2.5 Hz bins, so its band starts at 5 Hz. The density is scaled by the full
scale a_fb, the input that a stream of all ones balances. The band holds about 100 bins of one
record, so a single record's figure scatters by several percent from seed to seed (the 25 seeds
below).

Overload is a run of more than 64 equal bits. It needs only the bit pin, as a tester does. Healthy
codes never came near it in the model, and the weakest code never came below it (table below). The
f_s/4 limit cycle is a stretch of at least 64 periods in which every bit differs from the one two
periods before, which only the 1100 pattern does. Healthy loops hold such stretches for up to 20
periods. The swing check takes the peak differential outputs from the summary and requires each side
to stay 0.2 V from its rail around vdd/2.

Results
-------

All figures below come from the model, run by ``make model`` (``model/run.py``) on commit 4fc4df5
with the default settings unless a row says otherwise. The noise rows carry the Brownian term and the
electronic term of 2.3 ug/rtHz.

.. list-table::
   :header-rows: 1

   * - Input (g)
     - Density, 19 000 periods without noise
     - (1 + a/a_fb)/2 at a_fb = 3.6805 g
     - Largest excursion over the run (nm)
   * - −2.0
     - 0.22847
     - 0.22830
     - 0.47
   * - −1.5
     - 0.29632
     - 0.29623
     - 0.56
   * - −1.0
     - 0.36421
     - 0.36415
     - 0.66
   * - 0
     - 0.50000
     - 0.50000
     - 0.92
   * - +1.0
     - 0.63579
     - 0.63585
     - 1.22
   * - +1.5
     - 0.70363
     - 0.70377
     - 1.37
   * - +2.0
     - 0.77153
     - 0.77170
     - 1.55

The scale factor from ±1 g is 0.13579 per g, against 1/(2 a_fb) = 0.13585.

.. list-table::
   :header-rows: 1

   * - Figure, 0.8 M periods, the first 1000 left out
     - Value
   * - in-band noise at 0 g, seed 1 (ug/rtHz)
     - 4.52
   * - in-band noise at +1.5 g, seed 1 (ug/rtHz)
     - 4.52
   * - in-band noise at 0 g over seeds 1 to 25, lowest, highest and rms (ug/rtHz)
     - 4.52, 5.91, 4.98
   * - Brownian term alone, rms of 10 seeds (ug/rtHz)
     - 4.68
   * - electronic term alone, rms of 10 seeds (ug/rtHz)
     - 1.84
   * - quantization alone, rms of 10 inputs from 0 to 0.09 g (ug/rtHz)
     - 0.008
   * - swing margin at 0 g and +1.5 g (V)
     - 0.55, 0.46
   * - CPU time of one part (s)
     - 0.49 to 0.59
   * - CPU time of 25 parts in one process (s)
     - 10.4 to 12.1

The CPU times are Verilator's own count, at nice 19 with the machine shared, over three runs of the
same model source. The specification's limit on the total is 6 ug/rtHz.

Over 54 healthy parts (vhv 3.0, 3.3 and 3.6 V, inputs −2, −1, 0, 0.5, 1.5 and 2 g, cfb codes 1, 3
and 8, 200 000 periods with noise), the longest run of equal bits was 8 periods and the longest 1100
stretch 20, and no integrator clipped. At cfb code 0 every one of six parts (the three rails at 0 and
2 g) clipped both integrators and held runs of at least 172 equal bits.

Open loop
---------

With fb_en low, the cells as they stand still sample the front end into integrator2 through C_IN2.
Integrator2's balance then needs B·o1 = E·b − C·u, and with b = A·u/D from integrator1's balance,
integrator1 must reach about −37 u, −1.9 V at 0.5 g. In the model the open loop at 0.5 g clipped integrator1 and gave a
density of 1.0000 (``open_loop`` in the same run). With C_IN2 held off (``c_path_open`` 0) the same
part gave 0.6415, where a·u/D predicts 0.6417, and integrator1 peaked at 0.19 V. The trim through the
bit pin therefore needs C_IN2 off while fb_en is low, or another balance for integrator2.
