# ----------------------------------------------------------------
# test_photodiode.py    photodiode bench model open-circuit fit
# ----------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "spice" / "photodiode.spice"

VOC_27C = 0.350
VOC_TOLERANCE = 0.005
SLOPE = -2.0e-3
SLOPE_TOLERANCE = 0.2e-3

DECK = """\
photodiode open circuit at {temperature} C
.include {model}
xpd 0 a photodiode iph=1n
.temp {temperature}
.control
set num_threads=1
op
let voc = v(a)
echo "voc = $&voc"
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- helpers
def parse_voc(text):
    found = re.findall(rf"^voc = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one 'voc = number' line, found {len(found)}")
    return float(found[0])


def open_circuit_voltage(folder, temperature):
    deck = folder / f"voc_{temperature}.sp"
    deck.write_text(DECK.format(temperature=temperature, model=MODEL))
    run = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return parse_voc(run.stdout)


# ---------------------------------------------------------------- fit
@pytest.fixture(scope="module")
def voc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("photodiode")
    return {t: open_circuit_voltage(folder, t) for t in (27, 70)}


def test_voc_at_27c(voc):
    assert voc[27] == pytest.approx(VOC_27C, abs=VOC_TOLERANCE)


def test_voc_slope(voc):
    slope = (voc[70] - voc[27]) / (70 - 27)
    assert slope == pytest.approx(SLOPE, abs=SLOPE_TOLERANCE)


# ---------------------------------------------------------------- parser
@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector a\n",
    "voc = \n",
    "voc = 0.35.0\n",
    "voc = 3.5e-1\nvoc = 3.5e-1\n",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        parse_voc(text)


def test_parse_reads_value():
    assert parse_voc("Note: ...\nvoc = 3.49991e-01\n") == pytest.approx(0.349991)
