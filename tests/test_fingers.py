import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "fingers.sp"
HEADER = ["device", "nominal_um", "ng", "finger_um", "ft_ghz", "fmax_ghz", "rin_ohm", "cgg_ff"]


def swept(name):
    match = re.search(rf"^\s*foreach {name} (.+)$", DECK.read_text(), re.M)
    assert match, f"no {name} loop in {DECK.name}"
    return match[1].split()


def unit_widths_um():
    return {device: float(width) for device, width in re.findall(r"\bw_(\w+)=([\d.]+)u\b", DECK.read_text())}


def test_deck_runs_at_tt(tmp_path):
    assert ".lib cornerMOSlv.lib mos_tt" in DECK.read_text()
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert kit.is_dir(), f"no ihp-sg13g2 models at {kit}"

    result = subprocess.run(["make", "-s", "fingers", f"FINGERS_DIR={tmp_path / 'fingers'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line.split() for line in result.stdout.splitlines() if line.strip()]
    assert lines[0] == HEADER
    rows = lines[1:]
    devices = swept("device")
    widths = swept("width")
    assert [row[0] for row in rows] == [device for device in devices for _ in widths]

    units = unit_widths_um()
    for device in devices:
        table = [row for row in rows if row[0] == device]
        assert [row[1] for row in table] == widths
        for row in table:
            nominal, fingers, finger = int(row[1]), int(row[2]), float(row[3])
            width = units[device]
            assert fingers in {max(1, math.floor(width / nominal)), max(1, math.ceil(width / nominal))}, row
            assert abs(fingers * finger - width) <= 0.005 * fingers + 1e-9, row
            assert all(float(value) > 0 for value in row[4:]), row
