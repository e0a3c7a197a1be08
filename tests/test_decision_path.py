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


CORNERS = ["slow_cold", "fast_cold"]


@pytest.fixture(scope="module")
def results():
    runs = [(corner, case) for corner in CORNERS for case in CASES]
    with ThreadPoolExecutor(len(runs)) as pool:
        figures = list(pool.map(lambda run: decision_path.run(run[0], run[1][0], run[1][1]), runs))
    return {(corner, case[0]): found for (corner, case), found in zip(runs, figures)}


@pytest.mark.parametrize("corner", CORNERS)
def test_decisions_across_the_mux_change(corner, results, record_property):
    for vin_d, held_d, d1, d10 in CASES:
        figures = results[(corner, vin_d)]
        record_property(f"{corner}_{vin_d}_capture_to_reset_ns", figures["capture_to_reset_ns"])
        print(f"{corner} vin_d={vin_d} held={held_d}: {figures}")
        assert figures["d1"] == d1, figures
        assert figures["d10"] == d10, figures
        assert figures["capture_to_reset_ns"] >= 0.3, figures
