Loop signs
==========

Every sign of the loop is listed here once, from the acceleration input to the force that balances it.
Differential voltages are taken as the node of the p side minus the node of the n side, and every
amplifier output is named after the summing node that it feeds back to (``fe_p`` feeds ``sum_p``,
``o1p`` feeds ``s1p``, ``o2p`` feeds ``s2p``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Relation
     - Sign for +a
   * - Sensor
     - +a moves the proof mass towards ``stator_p`` (x > 0), so ``C_p`` rises and ``C_n`` falls
     - x > 0
   * - Front end
     - ``rotor`` and ``excb`` step by VDD in opposite directions at the sense edge, so ``sum_p`` receives
       (C_p - C_REF) VDD and ``fe_p - fe_n = -2 (dC/dx) x VDD / C_INT``
     - negative
   * - Integrator1 (A)
     - ``C_IN1`` from ``fe_p`` to ``s1p`` by CDS; ``o1p - o1n`` rises by ``-A (fe_p - fe_n)``
     - positive
   * - Integrator1 (D)
     - ``C_FB1`` on ``s1p`` follows the held bit, so a change of bit from 0 to 1 lowers ``o1p - o1n`` by 2D
     - opposes a change of bit
   * - Integrator2 (B)
     - ``C_FR`` crossed, ``o1n`` to ``s2p``; ``o2p - o2n`` rises by ``+B (o1p - o1n)``
     - positive
   * - Integrator2 (C)
     - ``C_IN2`` from ``fe_p`` to ``s2p`` by CDS; ``o2p - o2n`` rises by ``-C (fe_p - fe_n)``
     - positive
   * - Integrator2 (E)
     - ``C_FB2`` on ``s2p`` is driven to VDD during int when the held bit is 1; ``o2p - o2n`` falls by E
     - opposes the held bit
   * - Comparator and bit register
     - ``decision`` = 1 when ``o2p > o2n``; the logic loads it into the held bit at the start of the
       next period
     - 1
   * - Electrode
     - a held bit of 1 drives ``stator_n`` to vhv during fb, a held bit of 0 drives ``stator_p``
     - force towards ``stator_n``, x < 0

The electronic coefficients are A = C_IN1/C_INT1 = 0.3, B = C_FR/C_INT2 = 0.1, C = C_IN2/C_INT2 = 4,
D = C_FB1 VDD / C_INT1 = 0.054 V and E = C_FB2 VDD / C_INT2 = 0.048 V at cfb code 3. With these,
H_F(z) and H_B(z) keep the form of *A ΣΔ micro accelerometer with 6 µg/√Hz resolution and 130 dB
dynamic range* (Sönmez, Külâh and Akın, section 3, equation 1), except that D acts on the difference of
the last two bits, so the static ones density is d = (1 + a/a_fb)/2.
