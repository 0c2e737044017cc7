"""The power bench's runs of the tone."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import power  # noqa: E402


def source_at(run, time_ns):
    points = run.vin_points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time_ns <= t1:
            return v0 + (v1 - v0) * (time_ns - t0) / (t1 - t0)
    raise ValueError("outside the source's points")


def test_the_runs_measure_consecutive_conversions_of_the_tone():
    vdd = 1.2
    runs = [power.sequence_run(r, vdd) for r in range(power.RUNS)]
    assert power.RUNS * power.PER_RUN == power.CONVERSIONS
    phases = []
    for run in runs:
        assert run.frames == power.PER_RUN + 1
        for k in range(1, power.PER_RUN + 1):
            value = source_at(run, converter.frame_start_ns(k))
            phases.append(math.asin((value - vdd / 2) / (power.AMPLITUDE * vdd)))
    step = 2 * math.pi * power.SINE_HZ * 500e-9
    assert phases == pytest.approx([n * step for n in range(power.CONVERSIONS)], abs=2e-3)


def test_each_measured_conversion_is_written_once():
    run = power.sequence_run(0, 1.2)
    echoes = [line for line in run.extra_meas if line.startswith("echo")]
    assert len(echoes) == 2 * power.PER_RUN
    assert echoes[0].endswith("> measures.txt") and not echoes[0].endswith(">> measures.txt")
    assert all(line.endswith(">> measures.txt") for line in echoes[1:])
    spans = [line for line in run.extra_meas if "e_supply" in line and "integ" in line]
    assert [line.split("from=")[1] for line in spans] == [
        f"{converter.frame_start_ns(k):.3f}n to={converter.frame_start_ns(k + 1):.3f}n"
        for k in range(1, power.PER_RUN + 1)]
