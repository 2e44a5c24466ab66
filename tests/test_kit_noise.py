"""The kit's poly resistor must make thermal noise, or the noise row reads low."""

import os
import re
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23

DECK = """lone rppd noise
.lib {models}/cornerRES.lib res_typ
.temp {temp}
XR1 a 0 0 rppd w=1u l=4u b=0
Itest 0 a dc 1u ac 1
.control
op
let r = v(a) / 1u
echo "resistance = $&r"
noise v(a) Itest dec 5 10meg 100meg
setplot noise1
let density = onoise_spectrum[length(onoise_spectrum) - 1]
echo "density = $&density"
.endc
.end
"""


def run_ngspice(folder, temp):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert pdk.is_dir(), f"kit models not found under {pdk}"
    (folder / ".spiceinit").write_text(f"osdi {pdk}/osdi/r3_cmc.osdi\n")
    deck = folder / "rppd_noise.sp"
    deck.write_text(DECK.format(models=pdk / "models", temp=temp))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    figures = dict(re.findall(r"^(resistance|density) = ([-+0-9.eE]+)", text, re.M))
    assert set(figures) == {"resistance", "density"}, text[-2000:]
    return float(figures["resistance"]), float(figures["density"])


@pytest.mark.parametrize("temp", [-20.0, 27.0, 100.0])
def test_lone_rppd_gives_4ktr(tmp_path, temp):
    resistance, density = run_ngspice(tmp_path, temp)
    assert 500 < resistance < 3000
    expected = (4 * BOLTZMANN * (temp + 273.15) * resistance) ** 0.5
    assert density == pytest.approx(expected, rel=0.05)
