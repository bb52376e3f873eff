"""Behavioural model against hand-worked cases"""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/model_sweep.sv", "model/cdc_model.sv", "rtl/cdc_ctrl.sv"]
CU, COFF = 0.42e-12, 2.94e-12


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / name) for name in SOURCES], check=True)
    return path


def convert(image, folder, inputs, *arguments):
    """Return the model's codes for a list of inputs."""
    listing = folder / "inputs.txt"
    listing.write_text("".join(f"{value!r}\n" for value in inputs))
    done = subprocess.run(["vvp", "-n", str(image), f"+inputs={listing}", *arguments],
                          capture_output=True, text=True, check=True)
    codes = [int(line.split()[3]) for line in done.stdout.splitlines() if line.startswith("code ")]
    assert f"{len(inputs)} conversions" in done.stdout and len(codes) == len(inputs)
    return codes


def ideal_code(cx, unit=CU, baseline=COFF):
    return (cx - baseline) / unit * 1024


def test_defaults_convert_like_the_ideal_loop(image, tmp_path):
    inputs = [4.5e-12, 6.0e-12, 7.5e-12, 2.5e-12, 12e-12]
    codes = convert(image, tmp_path, inputs)
    for cx, code in zip(inputs[:3], codes):
        assert code == pytest.approx(ideal_code(cx), abs=1.5)
    assert codes[3:] == [0, 16383]


def test_units_and_baseline_come_from_plusargs(image, tmp_path):
    units = [f"+unit{index}=4.4e-13" for index in range(16)]
    code, = convert(image, tmp_path, [6e-12], *units, "+baseline=3.0e-12")
    assert code == pytest.approx(ideal_code(6e-12, 0.44e-12, 3.0e-12), abs=1.5)


def test_offset_adds_the_sense_node_charge(image, tmp_path):
    # The sense node holds the sensor, the bank and 2.1 pF of parasitics
    node = 6e-12 + 16 * CU + COFF + 2.1e-12
    plain, = convert(image, tmp_path, [6e-12])
    shifted, = convert(image, tmp_path, [6e-12], "+ota1_offset=1e-3")
    assert shifted - plain == pytest.approx(node * 1e-3 / 1.8 / CU * 1024, abs=2)


def test_switch_charge_reads_as_input(image, tmp_path):
    plain, = convert(image, tmp_path, [6e-12])
    shifted, = convert(image, tmp_path, [6e-12], "+sns_charge=-18e-15")
    assert shifted - plain == pytest.approx(-10e-15 / CU * 1024, abs=2)


def test_white_noise_reaches_the_code_through_the_estimate(image, tmp_path):
    # 2 mV rms at the virtual ground each packet is 19.7 fF at the input. The estimate weighs the
    # 76 fine packets by 76 down to 1 over 2926, which leaves 0.132 of it.
    node = 6e-12 + 16 * CU + COFF + 2.1e-12
    bandwidth = 200e3 * 8.01e-12 / (8.01e-12 + node)
    white = 2e-3 ** 2 / (math.pi / 2 * bandwidth)
    codes = convert(image, tmp_path, [6e-12] * 300, "+noise=1", f"+ota1_white={white!r}")
    mean = sum(codes) / len(codes)
    measured = math.sqrt(sum((code - mean) ** 2 for code in codes) / (len(codes) - 1)) * CU / 1024
    expected = node * 2e-3 / 1.8 * math.sqrt(sum(m * m for m in range(1, 77))) / 2926
    assert measured == pytest.approx(expected, rel=0.15)


def test_noise_repeats_with_its_seed(image, tmp_path):
    arguments = ["+noise=1", "+ota1_white=1e-11", "+noise_seed=7"]
    first = convert(image, tmp_path, [6e-12] * 20, *arguments)
    assert convert(image, tmp_path, [6e-12] * 20, *arguments) == first
    assert len(set(first)) > 1
