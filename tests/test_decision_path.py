"""Comparators, their mux and the phase generator at the corners where the mux race
and the reset race are worst (R4, R5). The input and the held residue sit on
opposite sides of the thresholds."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from oshcyc import decision_path

CASES = [
    # vin_d, residue held by pair B, D1 (on the input), D10 (on the residue)
    (0.35, -0.5, 1, -1),
    (-0.5, 0.35, -1, 1),
]


@pytest.mark.parametrize("corner", ["slow_cold", "fast_cold"])
def test_decisions_across_the_mux_change(corner, record_property):
    with ThreadPoolExecutor(len(CASES)) as pool:
        results = list(pool.map(lambda case: decision_path.run(corner, case[0], case[1]), CASES))
    for (vin_d, held_d, d1, d10), figures in zip(CASES, results):
        record_property(f"{corner}_{vin_d}_capture_to_reset_ns", figures["capture_to_reset_ns"])
        print(f"{corner} vin_d={vin_d} held={held_d}: {figures}")
        assert figures["d1"] == d1, figures
        assert figures["d10"] == d10, figures
        assert figures["capture_to_reset_ns"] >= 0.3, figures
