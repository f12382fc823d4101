"""Tests of the crossings table (doc/crossings.py) on made-up runs: a missing figure and an unlisted miss must fail."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "crossings.py")
CORNERS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ota"]

[[bench]]
name = "probe"
deck = "benches/probe.sp"

[[spec]]
name = "probe_gain"
figure = "probe.gain_db"
min = 10
unit = "dB"
about = "ota: a made-up row"
"""


def table(tmp_path, values):
    config = tmp_path / "probe.toml"
    config.write_text(CONFIG)
    (tmp_path / "run" / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"] + [f"probe_gain,{corner},{value},dB,schematic" for corner, value in values.items()]
    (tmp_path / "run" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return subprocess.run([sys.executable, SCRIPT, str(config), str(tmp_path / "run"), "probe"],
                          capture_output=True, text=True)


def test_all_met(tmp_path):
    done = table(tmp_path, dict.fromkeys(CORNERS, 12.5))
    assert done.returncode == 0
    assert "| ota | probe_gain | >= 10 dB | 12.5 | 12.5 | 12.5 | 12.5 | met |" in done.stdout


def test_missing_figure_fails(tmp_path):
    done = table(tmp_path, dict.fromkeys(CORNERS[:3], 12.5))
    assert done.returncode == 1
    assert "no figure" in done.stdout


def test_unlisted_miss_fails(tmp_path):
    done = table(tmp_path, dict(zip(CORNERS, (12.5, 9.0, 12.5, 12.5))))
    assert done.returncode == 1
    assert "9 (missed)" in done.stdout and "| missed |" in done.stdout


def test_bench_without_rows_fails(tmp_path):
    config = tmp_path / "probe.toml"
    config.write_text(CONFIG)
    done = subprocess.run([sys.executable, SCRIPT, str(config), str(tmp_path), "other"], capture_output=True, text=True)
    assert done.returncode == 1
