"""Least C_FB capacitance for a stable loop over resonance and rail, against the steps of the bank."""

import numpy

from . import bench, procedure
from .procedure import TrimError

RESONANCES = (0.85, 1.0, 1.15)

# capacitance of the e bank switched in (fF); the model takes it as the fixed part at code 0
GRID_FF = numpy.arange(2.0, 20.01, 0.5)

# cells/integrator2.sp: (code + 1) x 5 fF
BANK_FIXED_FF = 5.0
BANK_LSB_FF = 5.0


def bank_ff(code):
    procedure.check_code("C_FB", code, procedure.CFB_CODES)
    return BANK_FIXED_FF + code * BANK_LSB_FF


def least_stable(passes):
    """Lowest grid capacitance from which every higher one passes, or None."""
    if passes[-1] is False:
        return None
    index = len(passes)
    while index > 0 and passes[index - 1]:
        index -= 1
    return float(GRID_FF[index]) if index < len(passes) else None


def held_code(least):
    """Held code of a part whose least stable capacitance is `least`, by the trim's rule."""
    for code in range(procedure.CFB_CODES - 1):
        if bank_ff(code) >= least:
            return code + 1
    raise TrimError(f"no code of the bank reaches {least} fF with a code to spare")


def main(out):
    parts = [dict(bench.sensor(1.0, resonance), resonance=resonance) for resonance in RESONANCES]
    tester = bench.Tester(parts, out / "cint")
    codes = [code for code, _, _ in tester.measure_cint()]

    labels, runs = {}, {name: [] for name in bench.STIMULI}
    for index, (part, code) in enumerate(zip(parts, codes)):
        for rail, (vhv, a_fb) in enumerate(bench.RAILS):
            for step, capacitance in enumerate(GRID_FF):
                for offset, (name, (stimulus, _)) in enumerate(bench.STIMULI.items()):
                    labels.setdefault(name, []).append((index, vhv, step))
                    runs[name].append(dict(bench.settings(part), **stimulus, vdd=1.2, vhv=vhv, a_fb_g=a_fb,
                                           cint_code=code, cfb_code=0, c_e_fixed_f=float(capacitance) * 1e-15,
                                           seed=bench.seed(index, 2000 + 100 * rail + 2 * step + offset)))

    passed = {}
    for name, (_, cycles) in bench.STIMULI.items():
        for start in range(0, len(runs[name]), 200):
            chunk = runs[name][start:start + 200]
            results = bench.simulate(chunk, cycles, out / f"{name}_{start // 200}")
            for key, result in zip(labels[name][start:start + 200], results):
                passed[key] = passed.get(key, True) and procedure.judge(result["bits"]).passed

    for index, (resonance, code) in enumerate(zip(RESONANCES, codes)):
        label = f"{resonance:.2f}".replace(".", "p")
        least = {}
        for vhv, _ in bench.RAILS:
            least[vhv] = least_stable([passed[(index, vhv, step)] for step in range(len(GRID_FF))])
            rail = f"{vhv:.1f}".replace(".", "v")
            print(f"least_cfb_ff_r{label}_{rail} = {least[vhv] if least[vhv] is not None else 'none'}")
        print(f"cint_code_r{label} = {code}")
        if None in least.values():
            continue
        print(f"rise_3v3_to_3v6_r{label} = {least[3.6] / least[3.3]:.3g}")
        print(f"rise_3v0_to_3v6_r{label} = {least[3.6] / least[3.0]:.3g}")
        held = held_code(least[3.3])
        print(f"held_code_r{label} = {held}")
        print(f"held_covers_3v6_r{label} = {int(bank_ff(held) >= least[3.6])}")
    for code in range(procedure.CFB_CODES - 1):
        print(f"# bank step {code} to {code + 1}: {bank_ff(code):.0f} to {bank_ff(code + 1):.0f} fF, "
              f"ratio {bank_ff(code + 1) / bank_ff(code):.3f}")
