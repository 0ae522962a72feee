#!/usr/bin/env python3
"""Cycle-level study of the loop used to choose the coefficients A to E.

The proof mass advances by its exact transition matrix over each half
period, the front end samples x once per period, integrator1 takes A*u and
D times the change of bit, integrator2 takes B*y1 + C*u - E*bit, and the
comparator decides at the end of the period for the force of the next one.
This is a design aid, not the loop model of the specification.
"""

import argparse

import numpy

MASS = 2.64e-7
SPRING = 53.9 * 0.8  # softened by the electrostatic spring
DAMPING = 6.3e-3
PERIOD = 500e-9
GRAVITY = 9.80665
REST_CAPACITANCE = 7e-12
GAP = 2e-6
VDD = 1.2


def transition(step):
    """Exact state transition of (x, v) over `step` with a constant force per unit mass."""
    system = numpy.zeros((3, 3))
    system[0, 1] = 1.0
    system[1, 0] = -SPRING / MASS
    system[1, 1] = -DAMPING / MASS
    system[1, 2] = 1.0
    scaled = system * step / 2 ** 20
    result = numpy.eye(3)
    term = numpy.eye(3)
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(20):
        result = result @ result
    return result[:2, :2], result[:2, 2]


def run(accel_g, a, b, c, d, e, c_int=4e-12, vhv=3.3, cycles=300):
    """Held bits and integrator outputs of one run from x = 0 and cleared integrators."""
    gain = 2 * REST_CAPACITANCE / GAP * VDD / c_int
    peak = REST_CAPACITANCE * vhv ** 2 / (2 * GAP) / MASS
    matrix, drive = transition(PERIOD / 2)
    state = numpy.zeros(2)
    first = second = 0.0
    held = previous = decision = 0
    bits, outputs = [], []
    for cycle in range(cycles):
        previous, held = held, decision
        state = matrix @ state + drive * accel_g * GRAVITY
        sample = gain * state[0]
        first += a * sample - d * (held - previous)
        second += c * sample + b * first - e * held
        decision = (1 if second > 0 else -1) if cycle else 0
        state = matrix @ state + drive * (accel_g * GRAVITY - held * peak)
        bits.append(held)
        outputs.append((first, second, state[0]))
    return numpy.array(bits), numpy.array(outputs)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--accel", type=float, nargs="+", default=[1.0, -1.5])
    parser.add_argument("--vhv", type=float, nargs="+", default=[3.0, 3.3, 3.6])
    arguments = parser.parse_args()
    a, b, c = 0.3, 0.1, 4.0
    d = 0.3e-12 * VDD / 6.7e-12
    e = 20e-15 * VDD / 0.5e-12
    for vhv in arguments.vhv:
        feedback = REST_CAPACITANCE * vhv ** 2 / (4 * GAP) / MASS / GRAVITY
        for accel in arguments.accel:
            bits, outputs = run(accel, a, b, c, d, e, vhv=vhv)
            density = (bits[-200:] > 0).mean()
            reference = (1 + accel / feedback) / 2
            print(f"vhv {vhv:.1f} V, {accel:+.1f} g: density {density:.3f} against {reference:.3f}, "
                  f"|y1| {abs(outputs[10:, 0]).max():.3f} V, |y2| {abs(outputs[10:, 1]).max():.3f} V, "
                  f"|x| {abs(outputs[100:, 2]).max() * 1e9:.2f} nm")


if __name__ == "__main__":
    main()
