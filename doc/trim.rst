Production trim
===============

Each part gets two codes at test: C_INT (7 bits) normalizes the readout gain against the spread of
dC/dx, and C_FB (4 bits, the strength E of the electronic feedback into integrator2) makes the loop
stable against the spread of resonance. This division follows *A ΣΔ micro accelerometer with 6 µg/√Hz
resolution and 130 dB dynamic range* (Sönmez, Külâh and Akın, section 2), where dC/dx is corrected by
the readout gain and resonance by a tunable electronic feedback that is raised until the loop is
stable. The trim reads only the bit pin, as a tester does. It runs once at 1.2 V, 3.3 V and 27 C, and
both codes are then held at every supply and temperature.

The procedure is the Python package trim/. On the loop model (doc/model.rst) it stands in for the tester,
and each part of the model for one sensor and its chip.

Codes
-----

========= ====== ======================================================= ===========================================
Code      Bits   Capacitor                                               Set by
========= ====== ======================================================= ===========================================
cint      7      C_INT = 2.3 pF + code × 38.6 fF, 2.3 to 7.2 pF          the readout gain, open loop, 0, 0.5 and 1 g
cfb       4      E bank = 5 fF + code × 5 fF, 5 to 80 fF                 the first code that passes, plus one
========= ====== ======================================================= ===========================================

C_INT code
----------

With fb_en low no force pulse is applied, C_FB1 follows the held bit b itself, and the filter is a
second-order electronic modulator of the front-end output fe. Over a record, integrator1 balances
A u = D (2d − 1) with u = −fe, A = C_IN1/C_INT1 and D = C_FB1 VDD/C_INT1, so C_INT1 drops out:

.. math::

   fe = -(2d - 1)\,\frac{C_{FB1}\, V_{DD}}{C_{IN1}}

The full scale is 0.18 V at 1.2 V, and the most sensitive part of the spread gives 0.16 V at 1 g at
the measuring code. The chopper cancels integrator1's offset over pairs of periods. Integrator1's
leakage adds α1 E/(A0 B D) to the scale, 0.04% at 66 dB with C_FB at code 0, which the trim leaves
uncorrected.

The part is held at 0, 0.5 and 1 g with fb_en low, C_INT at code 44 and C_FB at code 0, and the bits
of each input are read for 22 000 periods (11 ms). The first 2000 are left out while the mass settles.
The readout gain is the slope of −fe over the three inputs by least squares, so the 0 g record
removes the offsets. A part whose fe does not fall with +a, or whose inputs miss the line by more
than 1% of the span, is refused. The same three-point trim is used in the reference paper (Sönmez, Külâh and Akın,
section 5) for the scale factor. The gain goes as 1/C_INT, so the gain at code 44 predicts the gain at
every code, and the code whose predicted gain lies nearest 83.3 mV/g per volt of VDD (100 mV/g at
1.2 V) is set. A part that would need C_INT more than half a step outside the bank is refused.

C_FB code
---------

C_FB starts at code 0 with C_INT at its trimmed code and the loop closed. Each code gets a trial of
two stimuli: a step from 0 to +1 g at 1 ms, held for 5 ms, and a ramp from −2 g to +2 g over 20 ms
after 1 ms at −2 g, held for 2 ms at the end. Each stimulus starts from the loop's static state. A
stimulus fails on an overload (more than 64 equal bits) or an f_s/4 limit cycle (at least 64 periods
of 1100), the detectors of benches/bitstream.py. The trial stops at its first overload, and the ramp
runs only after the step has passed. The first code whose trial passes, plus one, is held. A part that
passes at no code, or first at code 15, which leaves no code for the margin, is refused.

Conditions on the circuit
-------------------------

The C_INT step needs C_IN2 held off while fb_en is low. The cells still sample the front end into
integrator2 through C_IN2 in that mode, integrator1 then clips and the density says nothing about fe
(doc/model.rst, Open loop). Every open-loop run of the trim therefore sets the model's ``c_path_open``
to 0, which is the intended behaviour of the circuit and is not built in the cells yet. The step also
needs C_FB1 to follow the held bit itself with fb_en low, which the model does and the logic does not
do yet.

Command
-------

``python3 -m trim`` runs from the top of the repository. Figures are printed as ``name = value``.
On any error it prints ``trim:`` and the reason, exits with 1, and writes no codes.

======================================================= ==========================================================
Command                                                 Does
======================================================= ==========================================================
``cint --record 0=F --record 0.5=F --record 1=F``       the C_INT code from three bit records (model format:
``[--code 44] [--vdd 1.2]``                             lines of 0 and 1, then ``end N``)
``part --out DIR [--dcdx X] [--resonance X]``           trims one part of the model and writes its codes to
``[--set NAME=VALUE] [--codes FILE]``                   DIR/codes.txt or FILE
``spread --out DIR [--codes-in FILE]``                  trims the 5 by 5 spread, writes DIR/codes.txt and checks
                                                        the held codes at the three rails (``make trim``)
``steps --out DIR``                                     least C_FB capacitance for stability over resonance and
                                                        rail (below)
======================================================= ==========================================================

A record that is missing, cut short (no closing count, or fewer bits than it states), garbled or
shorter than 22 000 periods is refused, as are codes outside their banks, a part beyond the C_INT
bank, and a part that no C_FB code makes stable.

Check over the spread
---------------------

The spread moves dC/dx and resonance each to 0.85, 0.925, 1, 1.075 and 1.15 of nominal. dC/dx is
scaled through C0 at a fixed gap, so the rest capacitance moves with it, and resonance through the
spring at a fixed mass and damping. Each part is trimmed at vdd 1.2 V and vhv 3.3 V (a_fb 3.68 g). With
its codes held, each part then runs both stimuli of the C_FB trial, the step held at 1 g to the
ramp's 23 ms, at vhv 3.0, 3.3 and 3.6 V (a_fb 3.04,
3.68 and 4.38 g, the plan's values for the nominal sensor, the same for every part). The check counts
the parts that overload or limit-cycle at any rail (``unstable_parts``, the figure
model.unstable_parts). It takes the readout gain from the model's own front-end output at 0 and 1 g
with fb_en low and no noise, and reports the worst error against 83.3 mV/g per volt
(``gain_error_pct``, the figure trim.gain_error_pct). The check's 250 runs go in one model process.

The figures below come from the model with the hand-value parameters of doc/model.rst, at one corner,
with the Brownian and electronic noise in every run except the gain's, by ``python3 -m trim spread``
(``make trim``) on commit 3b041d8. It took 9 s.

=================================================================== ========
Figure                                                              Value
=================================================================== ========
parts that overload or limit-cycle at 3.0, 3.3 or 3.6 V (limit 0)   0
readout-gain error after trim, worst (%, limit 2)                   0.41
readout-gain error at code 44 before trim, worst (%)                63.7
tester's gain against the model's fe at the held code, worst (%)    0.13
parts whose integrators clipped in the check                        0
C_INT codes                                                         8 to 110
C_FB codes held                                                     1 to 2
=================================================================== ========

The gain error is mostly the half step of C_INT, 0.48% at code 45. The held codes over the spread are
listed below (dC/dx down, resonance across) as C_INT / C_FB, with the gain error after trim in %.

======= ================= ================= ================= ================= =================
dC/dx   0.85              0.925             1.0               1.075             1.15
======= ================= ================= ================= ================= =================
0.85    65 / 1, +0.10     45 / 2, +0.41     30 / 2, +0.08     18 / 2, −0.19     8 / 2, −0.04
0.925   76 / 1, +0.24     55 / 2, −0.14     38 / 2, +0.09     25 / 2, −0.28     14 / 2, −0.00
1.0     87 / 1, +0.38     64 / 2, +0.22     46 / 2, +0.12     32 / 2, −0.33     20 / 2, +0.04
1.075   99 / 1, −0.11     74 / 2, −0.20     54 / 2, +0.15     39 / 2, −0.37     26 / 2, +0.09
1.15    110 / 1, +0.08    83 / 2, +0.15     62 / 2, +0.20     46 / 2, −0.39     32 / 2, +0.15
======= ================= ================= ================= ================= =================

C_FB steps over the rail
------------------------

Force grows with vhv², so the mechanical loop gain rises by 1.19 from the trim's 3.3 V to 3.6 V. The
held code covers that rise only if the bank's step from the first passing code to the held one is at
least as large as the rise of the least stable E. ``python3 -m trim steps`` finds the least stable
capacitance of the E bank for the nominal dC/dx at three resonances, each at its trimmed C_INT code,
by running the C_FB trial at every 0.5 fF from 2 to 20 fF and taking the lowest value from which every
higher one passes. Each value is one run with noise and one seed, so it is good to about one grid step.
The figures come from the model with hand-value parameters, by ``python3 -m trim steps`` on commit
3b041d8 (13 s).

=========== ======= ============== ============== ============== ============== ===========
Resonance   C_INT   3.0 V (fF)     3.3 V (fF)     3.6 V (fF)     3.3 to 3.6 V   held code
=========== ======= ============== ============== ============== ============== ===========
0.85        87      3.5            5.0            6.0            1.20           1 (10 fF)
1.0         46      5.5            7.0            8.5            1.21           2 (15 fF)
1.15        20      8.0            10.0           12.0           1.20           2 (15 fF)
=========== ======= ============== ============== ============== ============== ===========

The least stable E rises with the mechanical loop gain, by 1.20 to 1.21 from 3.3 to 3.6 V and by 1.5
to 1.7 over the whole rail. Every grid point above the least stable one passed up to 20 fF, which is
code 3 of the bank. The grid does not reach the upper codes, so an upper edge of the stable range was
not looked for. The bank of cells/integrator2.sp steps by a fixed 5 fF, so its
step ratio is 2, 1.5, 1.33, 1.25 and 1.2 over the first five steps and falls to 1.07 at the top.
With the hand values every part first passes at code 0 or 1, where the ratio is 2 or 1.5, so one code
covers the rise from 3.3 to 3.6 V, and the check above finds every part stable at 3.6 V. A part whose
first pass lands at code 5 or above would have a margin step under 1.2 and would not be covered. If
block parameters move the least stable E above about 25 fF, the bank needs geometric steps of at least
1.2, plus whatever temperature adds to the sensor, over its whole range, as the plan allows.

Limits of the run
-----------------

The model carries no temperature, so 27 C stands for its hand values, and its parameters are not yet
taken from block simulations at each corner. The trim_gain_mismatch row needs those from mismatched
circuits. Every part of the check gets the plan's a_fb for its rail, although a part's own force would
follow its dC/dx. The model runs every part of a process for the same number of periods, so a trial
that overloads is stopped in the reading only, and the periods after its first overload are not read.
On a tester the C_INT step takes 33 ms of bits and each C_FB code up to 29 ms.
