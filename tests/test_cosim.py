"""The start-up logic through d_cosim against a comparator with a known trip at every code.

The comparator here is a behavioural stand-in, so the search, the bus order
of the bridges and the override are checked without the kit.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from odiris import calibration

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.45e-3
VDD = 1.2

DECK = """cosim search against a known comparator
.param vdd={vdd}
Vrst_n rst_n_source 0 PWL(0 0 {reset}n 0 {reset_end}n {vdd})
Voverride override_source 0 PWL(0 0 {override_at}n 0 {override_end}n {override_level})
{values}
* the comparator: high while the shorted input lies above the trip of the code on the pins
Bcode code 0 V = {code_sum}
Bcross comparison 0 V = ({offset} + (v(code) - 15.5) * {lsb} - (v(cal_source) > {half} ? {lsb} / 2 : 0)) < 0 ? {vdd} : 0
Rcross comparison crossing 1k
Ccross crossing 0 50f
{cosim}
.model offset_search d_cosim simulation="ivlng" sim_args=["{logic}"] delay=0.2n
.control
save v(trim4_source) v(trim3_source) v(trim2_source) v(trim1_source) v(trim0_source) v(cal_source) v(done)
tran 1n {stop}n 0 2n
wrdata search.dat v(trim4_source) v(trim3_source) v(trim2_source) v(trim1_source) v(trim0_source) v(cal_source) v(done)
.endc
.end
"""


def reference(decide):
    """Successive approximation from the MSB: keep each bit for which decide(code) holds."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if decide(trial):
            code = trial
    return code


def trip(offset, code, cal):
    """Trip of an ideal trim that rises one LSB a code; cal lowers it by half an LSB."""
    return offset + (code - 15.5) * LSB - (LSB / 2 if cal else 0.0)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    target = folder / "offset_search_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "benches" / "offset_search_cosim.sv"),
                    str(ROOT / "rtl" / "offset_search.sv")], check=True)
    return target


def run(folder, logic, offset, override=None, override_at=None):
    # capitals in the folder, which ngspice would lowercase in an absolute path
    folder = folder / "Search"
    folder.mkdir()
    shutil.copyfile(logic, folder / logic.name)
    values = []
    for bit in range(5):
        level = VDD if override is not None and override >> bit & 1 else 0.0
        values.append(f"Vvalue{bit} value{bit}_source 0 {level}")
    stop = calibration.RESET_NS + calibration.SEARCH_CLOCKS * calibration.CLOCK_NS + calibration.MARGIN_NS
    at = override_at if override_at is not None else stop
    deck = DECK.format(
        vdd=VDD, half=VDD / 2, reset=calibration.RESET_NS, reset_end=calibration.RESET_NS + 0.1,
        override_at=at, override_end=at + 0.1, override_level=VDD if override is not None else 0.0,
        values="\n".join(values), offset=offset, lsb=LSB, stop=stop, logic=logic.name,
        code_sum=" + ".join(f"(v(trim{bit}_source) > {VDD / 2} ? {1 << bit} : 0)" for bit in range(5)),
        cosim=(ROOT / "benches" / "cosim.sp").read_text())
    (folder / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"(?mi)^\s*error", log), log[-2000:]
    data = np.loadtxt(folder / "search.dat")
    trims = [data[:, 2 * index + 1] for index in range(5)]
    return data[:, 0], trims, data[:, 11], data[:, 13]


@pytest.mark.parametrize("offset", [0.05 * LSB, -0.3 * LSB, 2.1 * LSB, -3.7 * LSB, 0.2 * LSB, -6.4 * LSB, 20 * LSB, -20 * LSB])
def test_rtl_finds_the_reference_code(tmp_path, logic, offset):
    time, trims, cal, done = run(tmp_path, logic, offset)
    code, trials = calibration.search_outcome(time, trims, cal, done, VDD)
    assert code == reference(lambda trial: trip(offset, trial, True) < 0)
    assert trials[0] == 16
    if abs(offset) < 10 * LSB:
        assert abs(trip(offset, code, False)) <= LSB / 2


def test_search_ends_on_time(tmp_path, logic):
    time, trims, cal, done = run(tmp_path, logic, 0.05 * LSB)
    fall = time[np.nonzero((cal[:-1] > VDD / 2) & (cal[1:] <= VDD / 2))[0][0]]
    # the last vote ends on clock SEARCH_CLOCKS after the first edge past the reset
    expected = calibration.RESET_NS + 10 + (calibration.SEARCH_CLOCKS - 1) * calibration.CLOCK_NS
    assert fall * 1e9 == pytest.approx(expected + 0.25, abs=0.2)


def test_override_puts_its_value_on_the_pins_at_any_time(tmp_path, logic):
    # loaded during the wait, while cal is still high
    time, trims, cal, done = run(tmp_path, logic, 0.05 * LSB, override=0b10011, override_at=500.0)
    high = [trim > VDD / 2 for trim in trims]
    codes = sum(high[index].astype(int) << (4 - index) for index in range(5))
    later = time > 501e-9
    assert set(codes[later]) == {0b10011}
    assert cal[np.searchsorted(time, 600e-9)] > VDD / 2
