import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import power  # noqa: E402

PERIOD = 500e-9


def record(path, core_amps, feedback_amps, periods=power.CYCLES + 1):
    """rst high for the first 50 ns of every period; the supplies' branch currents as ngspice gives them."""
    rows = []
    for index in range(periods * 100):
        time = index * PERIOD / 100
        rst = 1.2 if (index % 100) < 10 else 0.0
        rows.append(f"{time:.6e} {rst} {-core_amps} {-feedback_amps}")
    path.write_text("\n".join(rows) + "\n")


def test_rail_power_known_answer_in_its_columns(tmp_path):
    path = tmp_path / "power.txt"
    record(path, 1e-3, 2e-5)
    core, feedback = power.rail_power(path, 1.2, 3.3)
    assert core == pytest.approx(1.2e-3, rel=1e-3)
    assert feedback == pytest.approx(66e-6, rel=1e-3)
    # swapped columns would show as swapped figures
    record(path, 2e-5, 1e-3)
    core, feedback = power.rail_power(path, 1.2, 3.3)
    assert core == pytest.approx(24e-6, rel=1e-3) and feedback == pytest.approx(3.3e-3, rel=1e-3)


def test_rail_power_needs_every_period(tmp_path):
    path = tmp_path / "power.txt"
    record(path, 1e-3, 2e-5, periods=power.CYCLES - 2)
    with pytest.raises(measure.MeasureError):
        power.rail_power(path, 1.2, 3.3)


def test_rail_power_rejects_garbled_records(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("0 1.2 -1e-3\n1e-9 0 x 2\n")
    with pytest.raises(measure.MeasureError):
        power.rail_power(path, 1.2, 3.3)
