"""A bench whose regulator is switched off gives no figure (design review R4)."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def project_with_enable_low(tmp_path, bench):
    for name in ("netlist", "benches", "measure", "signoff"):
        shutil.copytree(os.path.join(ROOT, name), tmp_path / name)
    # the drawn core, its schematic and the compiled model (which the configuration loads), which
    # `make test` builds first
    for built in ("build/gds/kanso_rail_core.gds", "build/lvs/kanso_rail_core.spice", "build/model/kanso_rail.osdi"):
        source = os.path.join(ROOT, built)
        assert os.path.isfile(source), f"{built} is needed for this test: run make layout lvs-netlist model"
        os.makedirs(tmp_path / os.path.dirname(built), exist_ok=True)
        shutil.copy(source, tmp_path / built)
    deck = tmp_path / "benches" / f"{bench}.sp"
    text = deck.read_text()
    assert "ven EN_DRIVE 0 {vdd}\n" in text
    deck.write_text(text.replace("ven EN_DRIVE 0 {vdd}\n", "ven EN_DRIVE 0 0\n"))


@pytest.mark.parametrize("bench, figure", [("psrr", "psrr_db"), ("loop", "pm_deg")])
def test_enable_low_prints_no_figure(tmp_path, bench, figure):
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed for this test and is not on PATH"
    project_with_enable_low(tmp_path, bench)
    result = subprocess.run(["signoff", "sim", "signoff/kanso_rail.toml", bench, "--corner", "tt",
                             "--at", "vdd=1.8", "--samples", "0"],
                            cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ))
    output = result.stdout + result.stderr
    assert "outside 1.164 to 1.236 V" in output or "no line 'psrr_db = number'" in output
    assert f"{figure}=" not in output
