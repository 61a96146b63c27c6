#!/usr/bin/env python3
"""Netlist a cell schematic with xschem and check it against its source."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schematic  # noqa: E402

TIMEOUT = 300
TROUBLE = re.compile(r"error|warning|missing|not found|cannot|can't|unable|"
                     r"fail", re.IGNORECASE)


class NetlistError(Exception):
    pass


# netlist reading

# name -> (ports, {element: (nodes, model, params)}), with element, model
# and parameter names in lower case as ngspice reads them
def parse_netlist(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside {current}: {line}")
            current = tokens[1]
            if current in subcircuits:
                raise NetlistError(f"{current} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token]
            subcircuits[current] = (ports, {})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword == ".end":
            if current is not None:
                raise NetlistError(f".end inside {current}")
        elif keyword.startswith("."):
            raise NetlistError(f"unexpected line: {line}")
        else:
            if current is None:
                raise NetlistError(f"element outside a .subckt: {line}")
            name, nodes, model, params = split_element(tokens)
            elements = subcircuits[current][1]
            if name in elements:
                raise NetlistError(f"{name} appears twice in {current}")
            elements[name] = (nodes, model, params)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return subcircuits


def split_element(tokens):
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value.lower()
    if len(positional) < 3:
        raise NetlistError(f"element without nodes: {' '.join(tokens)}")
    return (positional[0].lower(), tuple(positional[1:-1]),
            positional[-1].lower(), params)


def source_elements(cell):
    elements = {}
    for element in cell.elements:
        params = {key: value.lower() for key, value in element.params.items()}
        elements[element.name.lower()] = (tuple(element.nodes),
                                          element.model.lower(), params)
    return elements


def compare(cell, ports, elements):
    problems = []
    if ports != cell.ports:
        problems.append(f"{cell.name}: ports {' '.join(ports)}, source has "
                        f"{' '.join(cell.ports)}")
    expected = source_elements(cell)
    for name in sorted(set(expected) - set(elements)):
        problems.append(f"{cell.name}: {name} is missing from the netlist")
    for name in sorted(set(elements) - set(expected)):
        problems.append(f"{cell.name}: {name} is not in the source")
    for name in sorted(set(expected) & set(elements)):
        nodes, model, params = elements[name]
        want_nodes, want_model, want_params = expected[name]
        if nodes != want_nodes:
            problems.append(f"{cell.name}: {name} nodes {' '.join(nodes)}, "
                            f"source has {' '.join(want_nodes)}")
        if model != want_model:
            problems.append(f"{cell.name}: {name} model {model}, source has "
                            f"{want_model}")
        if params != want_params:
            problems.append(f"{cell.name}: {name} parameters {params}, "
                            f"source has {want_params}")
    return problems


def check_netlist(source, text):
    if "IS MISSING" in text:
        missing = [line.strip() for line in text.splitlines()
                   if "IS MISSING" in line]
        raise NetlistError("xschem left out: " + "; ".join(missing))
    subcircuits = parse_netlist(text)
    top = schematic.parse_source(source)
    problems = []
    pending = [top]
    checked = set()
    while pending:
        cell = pending.pop()
        if cell.name in checked:
            continue
        checked.add(cell.name)
        if cell.name not in subcircuits:
            problems.append(f"no .subckt {cell.name}")
            continue
        ports, elements = subcircuits[cell.name]
        problems += compare(cell, ports, elements)
        pending += schematic.load_children(cell).values()
    for name in sorted(set(subcircuits) - checked):
        problems.append(f".subckt {name} does not come from a cell source")
    if problems:
        raise NetlistError("netlist differs from the source:\n  "
                           + "\n  ".join(problems))
    return top


def top_subcircuit(text, name):
    block = []
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if not inside and len(tokens) > 1 and tokens[0].lower() == ".subckt" \
                and tokens[1] == name:
            inside = True
        if inside:
            block.append(line)
            if tokens and tokens[0].lower() == ".ends":
                return block
    raise NetlistError(f"no complete .subckt {name}")


# xschem run

def xschem_environment(library):
    environment = dict(os.environ)
    home = environment.get("HOME")

    # xschem exits at once without a HOME holding .xschem
    if not home:
        home = os.path.join(tempfile.gettempdir(), "xschem-home")
        environment["HOME"] = home
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    paths = [os.path.abspath(folder) for folder in library]
    if environment.get("XSCHEM_USER_LIBRARY_PATH"):
        paths.append(environment["XSCHEM_USER_LIBRARY_PATH"])
    environment["XSCHEM_USER_LIBRARY_PATH"] = ":".join(paths)
    return environment


def default_xschemrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")


def run_xschem(sch, output, library, xschemrc, xschem="xschem"):
    if not shutil.which(xschem):
        raise NetlistError(f"{xschem} not found")
    if not os.path.isfile(xschemrc):
        raise NetlistError(f"no xschemrc at {xschemrc}")
    if not os.path.isfile(sch):
        raise NetlistError(f"no schematic {sch}")
    folder = os.path.dirname(os.path.abspath(output))
    command = [xschem, "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "--rcfile", xschemrc,
               "-o", folder, "-N", os.path.basename(output),
               os.path.abspath(sch)]
    try:
        result = subprocess.run(command, env=xschem_environment(library),
                                stdin=subprocess.DEVNULL,
                                capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took more than {TIMEOUT} s on {sch}")
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode} on "
                           f"{sch}\n{log}")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise NetlistError(f"xschem reported on {sch}:\n" + "\n".join(trouble))
    if not os.path.isfile(output):
        raise NetlistError(f"xschem wrote no netlist for {sch}\n{log}")
    with open(output, encoding="utf-8") as handle:
        return handle.read()


def netlist(sch, folder, source=None, library=(), xschemrc=None):
    name = os.path.splitext(os.path.basename(sch))[0]
    source = source or os.path.splitext(sch)[0] + ".cir"
    library = list(library) or [os.path.dirname(os.path.abspath(sch))]
    os.makedirs(folder, exist_ok=True)
    final = os.path.join(folder, name + ".spice")
    final_top = os.path.join(folder, name + ".top.spice")
    temporary = os.path.join(folder, f".{name}.spice.tmp")
    for path in (final, final_top, temporary):
        if os.path.exists(path):
            os.remove(path)
    try:
        text = run_xschem(sch, temporary, library,
                          xschemrc or default_xschemrc())
        check_netlist(source, text)
        block = top_subcircuit(text, name)
    except Exception:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise
    header = (f"* {name} alone, cut from {name}.spice: include it beside "
              "the netlists of the cells it instantiates\n")
    schematic.write_file(final_top, header + "\n".join(block) + "\n")
    os.replace(temporary, final)
    return final, final_top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", help="cell schematic NAME.sch")
    parser.add_argument("-o", "--output", default="build/netlists",
                        help="netlist folder (default: build/netlists)")
    parser.add_argument("--source", help="cell source (default: NAME.cir "
                        "beside the schematic)")
    parser.add_argument("--library", action="append", default=[],
                        help="symbol folder (default: the schematic's own)")
    parser.add_argument("--xschemrc", help="default: the kit's xschemrc")
    arguments = parser.parse_args()
    try:
        netlist(arguments.schematic, arguments.output, arguments.source,
                arguments.library, arguments.xschemrc)
    except (NetlistError, schematic.SourceError, OSError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
