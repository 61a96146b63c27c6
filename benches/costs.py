"""Band figures of the whole amplifier as its surroundings are added one at a time."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from rfmeasure import sparam
from rfmeasure.files import MeasureError

CORE_CELLS = ("core", "input_stage", "bias")


def signoff_deck(output, corner, schematic):
    folder = output / corner / ("schematic" if schematic else "extracted")
    command = ["signoff", "sim", "signoff/biora.toml", "sparam", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    deck = folder / "spec" / "sparam" / corner
    if not (deck / "run.sp").exists() or not (deck / "sparam_port2.txt").exists():
        sys.exit(f"costs: signoff sim gave no sparam run at {corner}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder, deck


def in_core(cells, edit):
    """apply edit to each device line of the core's own subcircuits"""
    lines, inside = [], False
    for line in cells.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] in CORE_CELLS
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and line.startswith("X") and " sg13_lv_" in line:
            line = edit(line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def well_capacitance(extracted):
    match = re.search(r"^Cwell\S* SRCP VSS (\S+)", extracted, re.M)
    if not match:
        sys.exit("costs: no well junction on SRCP in the extracted core")
    return match.group(1)


def variant(cells, deck, step, well):
    if step < 1:
        cells = cells.replace("rfmode=1", "rfmode=0")
    if step >= 2:
        cells = in_core(cells, lambda line: line + " pre_layout=0")
    if step < 3:
        deck = re.sub(r"(package) l=\{l_\w+_wire\} r=\{r_\w+_wire\}", r"\1 l=1e-15 r=1e-6", deck)
    if step >= 4:
        cells = re.sub(r"^(\.subckt core .*)$", rf"\1\nCwell SRCP VSS {well}", cells, count=1, flags=re.M)
    if step < 5:
        cells = re.sub(r"(cparasitic C=)\S+", r"\g<1>1e-21", cells)
    return cells, deck


def run(folder, spiceinit):
    shutil.copy(spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"costs: ngspice failed in {folder}\n{done.stdout[-2000:]}")
    try:
        return sparam.figures(sparam.read_network(str(folder)))
    except MeasureError as error:
        sys.exit(f"costs: {folder}: {error}")


STEPS = ["plain card, ideal pins", "RF card", "core devices at pre_layout=0", "package",
         "well junction on SRCP", "wire loads", "extracted core"]


# each step edits a copy of signoff's deck of the schematic core, and the
# last is signoff's own deck of the extracted core
def main(argv):
    if len(argv) < 3:
        sys.exit("usage: costs.py OUTPUT CORNER [CORNER ...]")
    output = Path(argv[1])
    print("corner     step                              floor    ripple   S11      S22")
    for corner in argv[2:]:
        top, schematic = signoff_deck(output, corner, True)
        _, extracted = signoff_deck(output, corner, False)
        spiceinit = top / "spice" / ".spiceinit"
        well = well_capacitance((extracted / "cells.spice").read_text())
        cells = (schematic / "cells.spice").read_text()
        deck = (schematic / "run.sp").read_text()
        for step, name in enumerate(STEPS):
            if step < len(STEPS) - 1:
                folder = output / corner / f"step{step}"
                folder.mkdir(parents=True, exist_ok=True)
                new_cells, new_deck = variant(cells, deck, step, well)
                (folder / "cells.spice").write_text(new_cells)
                (folder / "run.sp").write_text(new_deck)
                figures = run(folder, spiceinit)
            else:
                figures = sparam.figures(sparam.read_network(str(extracted)))
            print(f"{corner:10s} {name:32s} {figures['s21_min_db']:7.2f}  {figures['s21_ripple_db']:7.2f}"
                  f"  {figures['s11_max_db']:7.2f}  {figures['s22_max_db']:7.2f}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
