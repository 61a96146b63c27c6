"""Saturation voltages of the stacked devices, with m1n found in the extracted core."""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("headroom.sp")
FIGURES = ("vdsat_m1n_v", "vdsat_m2a_v", "vdsat_m2b_v", "vdsat_tail_v", "vdsat_max_v")


class HeadroomError(Exception):
    pass


def m1n_finger(netlist):
    """Name of one m1n finger in the extracted core: drain X1, gate xinput_gn, source SRCN."""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
        elif keyword == ".ends":
            inside = False
        elif inside and len(fields) >= 6 and fields[5] == "sg13_lv_nmos":
            drain, gate, source = fields[1:4]
            if gate.lower() == "xinput_gn" and {drain, source} == {"X1", "SRCN"}:
                return fields[0].lower()
    raise HeadroomError("no m1n finger (X1, xinput_gn, SRCN) in the extracted core")


def run(folder, header, netlist):
    finger = m1n_finger(Path(netlist).read_text())
    deck = DECK.read_text().replace("M1N_FINGER", finger)
    lines = deck.splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    (folder / "headroom.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "headroom.log").write_text(log)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice exited with {result.returncode}, see {folder / 'headroom.log'}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise HeadroomError(f"ngspice printed no {', '.join(missing)}, see {folder / 'headroom.log'}")
    return {name: float(found[name]) for name in FIGURES}


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        if not all(os.environ.get(name) for name in names):
            raise HeadroomError("needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
        figures = run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (HeadroomError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
