"""The Verilog-A model (model/wallhum_notch.va) at the prototype's values: its node equations must give
the prototype's notch and ripple (architecture sections 1 and 2). Needs `make model` (openvaf)."""
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "wallhum_notch.osdi")

DECK = """model at the prototype's values
.control
pre_osdi {osdi}
.endc
.model wn wallhum_notch gm={gm}
Vref ref 0 0.6
Vs src ref dc 0 ac 1
Rs src in 10k
N1 in out ref wn
Cl out 0 5p
.control
ac dec 2000 1 200
wrdata {out} vm(out)
.endc
.end
"""


def response(tmp_path, gm):
    assert os.path.exists(OSDI), "build/model/wallhum_notch.osdi is missing: run make model"
    out = tmp_path / "h.txt"
    deck = tmp_path / "m.sp"
    deck.write_text(DECK.format(osdi=OSDI, gm=gm, out=out))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, env=env,
                         cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    d = np.loadtxt(out)
    return d[:, 0], d[:, 1]


@pytest.mark.parametrize("gm, notch", [(50e-9, 50.0), (60e-9, 60.0)])
def test_prototype_notch_and_ripple(tmp_path, gm, notch):
    f, h = response(tmp_path, gm)
    k = int(np.argmin(h))
    assert abs(f[k] / notch - 1) < 0.002              # grid step 0.12%
    band = f <= 0.8 * f[k]
    hdb = 20 * np.log10(h[band] / h[0])
    assert abs((hdb.max() - hdb.min()) - 1.25) < 0.02  # the prototype's 1.25 dB ripple
