import math
import os
import pathlib
import re
import subprocess

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def test_rppd_makes_thermal_noise(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (CASES / "rppd_noise.sp").read_text().replace("/opt/pdk", pdk)
    (tmp_path / "case.sp").write_text(text)
    osdi = sorted((pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    print("running one rppd unit through .noise")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:]
    ohms = float(re.search(r"ohms = (\S+)", done.stdout)[1])
    density = float(re.search(r"onoise_spectrum = (\S+)", done.stdout)[1])
    assert 900 < ohms < 1100
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * ohms), rel=0.01)
