import shutil
import subprocess
from pathlib import Path

import pytest

from oshcyc import algorithm

ROOT = Path(__file__).resolve().parents[1]
CODES = [0, 8, 150, 383, 500, 511, 523, 1023]


def vector(code):
    found = algorithm.decisions((code + 0.75) / 512 - 1)
    return (algorithm.encode_raw(found) << 10) | algorithm.correct(found)


def run(tmp_path, words):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    (tmp_path / "vectors.hex").write_text("".join(f"{w:08x}\n" for w in words))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/adc_control_tb.sv"),
                    str(ROOT / "rtl/adc_control.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+count={len(words)}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60, check=True)
    return result.stdout


def test_codes_through_the_logic(tmp_path):
    words = [vector(c) for c in CODES]
    assert [w & 0x3FF for w in words] == CODES
    log = run(tmp_path, words)
    assert "adc_control_tb failures = 0" in log, log


def test_bench_catches_a_wrong_code(tmp_path):
    words = [vector(c) for c in CODES]
    words[3] ^= 1
    log = run(tmp_path, words)
    assert "FAIL conversion 3" in log
    assert "adc_control_tb failures = 1" in log


def test_algorithm_corrects_threshold_errors():
    for code in CODES:
        x = (code + 0.75) / 512 - 1
        assert algorithm.convert(x, threshold_hi=0.34, threshold_lo=-0.17) == code
        assert algorithm.convert(x, threshold_hi=0.17, threshold_lo=-0.34) == code


def test_algorithm_ends_and_raw():
    assert algorithm.convert(1.0) == 1023 and algorithm.convert(-1.0) == 0
    assert algorithm.encode_raw([1, 0, -1]) == 0b100100
    with pytest.raises(ValueError):
        algorithm.correct([2])
