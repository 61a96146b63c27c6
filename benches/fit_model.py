"""Block runs of biora at one corner, the Verilog-A model fitted from them, and the model against the transistors."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import fit
from rfmeasure import noise, twotone
from rfmeasure.band import band_min, value_at
from rfmeasure.files import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "biora.spice"
TWOTONE_DECK = ROOT / "benches" / "twotone.sp"
OSDI = ROOT / "build" / "model" / "biora.osdi"

CENTRE = 6.85e9
BAND = (3.1e9, 10.6e9)
SECTIONS = {"input": 4, "stage2": 4, "buffer": 3}

# each block's input and output node, and where its own runs drive it
PROBES = {
    "input": ("source1", "xdut.x1"),
    "stage2": ("xdut.x1s", "xdut.x2"),
    "buffer": ("xdut.x2s", "port2"),
}
SPLITS = {"stage2": ("Xstage2", "X1", "X1S"), "buffer": ("Xbuffer", "X2", "X2S")}

# peak input of the compression runs, from small signal to past each block's
# own compression; the input block's is the incident wave, half the emf
AMPLITUDES = {
    "input": (0.02, 0.05, 0.1, 0.2),
    "stage2": (0.02, 0.1, 0.2, 0.35),
    "buffer": (0.02, 0.1, 0.2, 0.35),
}
SETTLE = 1e-9
PERIODS = 10
STEP = 4e-12

# the model's single-tone sweep for its 1 dB point, available power of the source
P1DB_POWERS = np.arange(-40.0, 1.0, 1.0)


class ModelError(Exception):
    pass


def split_top(block):
    """The top level with the block's input cut from its driver by the series source vdrive."""
    text = TOP.read_text()
    if block == "input":
        return text
    instance, node, split = SPLITS[block]
    pattern = re.compile(rf"^{instance} {node} ", re.M | re.I)
    if len(pattern.findall(text)) != 1 or text.count(".ends biora") != 1:
        raise ModelError(f"{TOP}: no single '{instance} {node}' line to split")
    text = pattern.sub(f"{instance} {split} ", text)
    return text.replace(".ends biora", f"Vdrive {split} {node} dc 0 ac 1 sin(0 0 {CENTRE:g})\n.ends biora")


def transistor_deck(header, netlist, top, input_ac, body):
    return f"""biora block run of the model bench
.include {header}
.include {netlist}
.include {top}

xdut port1 port2 en pad_vdd pad_vss pad_vddi pad_vssi biora

* bond wire and pad on every supply and ground pin
xwire_vdd pad_vdd vdd package l={{l_supply_wire}} r={{r_supply_wire}}
xwire_vddi pad_vddi vdd package l={{l_supply_wire}} r={{r_supply_wire}}
xwire_vss pad_vss 0 package l={{l_ground_wire}} r={{r_ground_wire}}
xwire_vssi pad_vssi 0 package l={{l_ground_wire}} r={{r_ground_wire}}

vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k
v1 source1 0 dc 0 ac {input_ac} sin(0 0 {CENTRE:g})
r1 source1 port1 50 noisy=0
cpad1 port1 0 50f
r2 port2 0 50 noisy=0
cpad2 port2 0 50f

.control
set num_threads=1
op
{body}
.endc
.end
"""


def block_body(block):
    """AC response, noise and compression runs of one block."""
    probe_in, probe_out = PROBES[block]
    source = "v1" if block == "input" else "v.xdut.vdrive"
    lines = []

    # noise first, since the spectra are read from the plot noise1
    if block == "input":
        lines += [f"noise v({probe_out}) v1 lin 151 3.1G 10.6G", "setplot previous",
                  "wrdata noise_onoise.txt onoise_spectrum"]
    elif block == "stage2":
        lines += [f"noise v(port2) {source} lin 151 3.1G 10.6G", "setplot previous",
                  "wrdata noise_output.txt onoise_spectrum"]
    lines += ["ac lin 391 0.5G 20G", f"wrdata response.txt v({probe_in}) v({probe_out})"]
    if block == "input":
        lines += ["ac lin 151 3.1G 10.6G", f"wrdata noise_gain.txt v({probe_out})",
                  "ac lin 391 0.5G 20G", "wrdata whole.txt v(source1) v(port2)"]

    stop = SETTLE + PERIODS / CENTRE
    lines += [f"alter {source} ac=0", f"save v({probe_in}) v({probe_out})"]
    for index, amplitude in enumerate(AMPLITUDES[block]):
        peak = 2 * amplitude if block == "input" else amplitude
        lines += [f"alter @{source}[sin] = [ 0 {peak:g} {CENTRE:g} ]",
                  f"tran {STEP:g} {stop:g} {SETTLE:g} {STEP:g}",
                  f"linearize v({probe_in}) v({probe_out})",
                  f"wrdata compression_{index}.txt v({probe_in}) v({probe_out})"]
    return "\n".join(lines)


def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    # ngspice exits 0 on a refused model card or an aborted analysis
    failed = r"^\s*error|simulation\(s\) aborted|interrupted due to error|timestep too small|unrecognized parameter"
    if result.returncode != 0 or re.search(failed, log, re.M | re.I):
        raise ModelError(f"ngspice failed in {folder}, see its run.log")
    return log


def fundamental(path, frequency=CENTRE):
    """Peak amplitudes of one whole-period component of the input and the output of a run."""
    time, (signal_in, signal_out) = read_wrdata(path, 2, complex_values=False, scale="time")
    step = (time[-1] - time[0]) / (time.size - 1)
    return (twotone.amplitude(signal_in[:-1], step, frequency),
            twotone.amplitude(signal_out[:-1], step, frequency))


def fit_blocks(folder):
    blocks = {}
    for block, sections in SECTIONS.items():
        frequency, response = fit.read_response(folder / block / "response.txt")
        # the input block is referred to the incident wave at rfin
        if block == "input":
            response = 2 * response
        try:
            fitted = fit.fit_block(frequency, response, sections)
        except fit.FitError as error:
            raise fit.FitError(f"{block}: {error}") from None

        amplitudes = [fundamental(folder / block / f"compression_{index}.txt")
                      for index in range(len(AMPLITUDES[block]))]
        driven = np.array([a for a, _ in amplitudes])
        if block == "input":
            driven = driven / 2
        output = np.array([b for _, b in amplitudes])

        # a block that compresses less than this over its whole sweep, far
        # past the amplifier's own 1 db point, is left without a limiter
        gain_db = 20 * np.log10(output / driven)
        if gain_db[0] - gain_db.min() >= fit.LEAST_COMPRESSION_DB:
            # the compression is fitted about the transient's own small-signal
            # gain, which can differ from the ac fit's by a few tenths of a db;
            # the limiter is then scaled to see the same drive behind the ac gain
            small_signal = output[0] / driven[0]
            ac_gain = abs(fitted.response(np.array([CENTRE]))[0])
            fitted.saturation = fit.fit_saturation(small_signal, driven, output) * ac_gain / small_signal
        blocks[block] = fitted

    # stage 2's own noise: the output noise of its run referred to x1 through
    # the fitted stage 2 and buffer, less the input block's noise at x1
    frequency, factor = noise.noise_factor(folder / "input")
    _, (input_noise,) = read_wrdata(folder / "input" / "noise_onoise.txt", 1, complex_values=False)
    output_frequency, (output_noise,) = read_wrdata(folder / "stage2" / "noise_output.txt", 1, complex_values=False)
    if not np.array_equal(frequency, output_frequency):
        raise ModelError("the noise runs of the input block and of stage 2 have different frequencies")
    later_gain = blocks["stage2"].response(frequency) * blocks["buffer"].response(frequency)
    stage2_density = np.maximum(output_noise ** 2 / np.abs(later_gain) ** 2 - input_noise ** 2, 0)
    densities = fit.fit_noise(frequency, 10 * np.log10(factor), frequency, stage2_density, blocks["input"])
    return blocks, densities


def model_deck(card, body, tones=None):
    """The fitted model between 50 ohm ports, from one source or from two tones in series."""
    if tones:
        (amplitude, first), (_, second) = tones
        sources = (f"v1 source1 tone dc 0 sin(0 {amplitude:g} {first:g})\n"
                   f"v2 tone 0 dc 0 sin(0 {amplitude:g} {second:g})")
    else:
        sources = f"v1 source1 0 dc 0 ac 1 sin(0 0 {CENTRE:g})"
    return f"""biora verilog-a model
{card}
n1 port1 port2 biora_model_card
{sources}
r1 source1 port1 50 noisy=0
r2 port2 0 50 noisy=0

.control
pre_osdi {OSDI}
set num_threads=1
{body}
.endc
.end
"""


def spice_number(text):
    scales = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[gkmunp])?", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match[1]) * scales.get(match[2], 1)


def emf(power_dbm):
    """Peak emf of a 50 ohm source of the given available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def model_twotone(folder, card, tones, powers, window):
    """Two-tone runs of the model at a lower and a higher available power per tone."""
    (low, high), (first, second) = powers, tones
    body = [f"tran {window}", "linearize v(source1) v(port2)", "wrdata twotone_low.txt v(source1) v(port2)",
            f"alter @v1[sin] = [ 0 {emf(high):g} {first:g} ]", f"alter @v2[sin] = [ 0 {emf(high):g} {second:g} ]",
            f"tran {window}", "linearize v(source1) v(port2)", "wrdata twotone_high.txt v(source1) v(port2)"]
    sources = ((emf(low), first), (emf(low), second))
    run_ngspice(folder, model_deck(card, "\n".join(body), sources))
    return twotone.figures(folder, tones)["iip3_dbm"]


def one_db_point(folder, card, frequency):
    """Available input power at which the model's gain has fallen by 1 dB, from a single-tone sweep."""
    stop = SETTLE + PERIODS / frequency
    body = ["save v(source1) v(port2)"]
    for index, power in enumerate(P1DB_POWERS):
        body += [f"alter @v1[sin] = [ 0 {emf(power):g} {frequency:g} ]",
                 f"tran {STEP:g} {stop:g} {SETTLE:g} {STEP:g}",
                 "linearize v(source1) v(port2)",
                 f"wrdata tone_{index}.txt v(source1) v(port2)"]
    run_ngspice(folder, model_deck(card, "\n".join(body)))

    gains = []
    for index in range(len(P1DB_POWERS)):
        source, output = fundamental(folder / f"tone_{index}.txt", frequency)
        gains.append(20 * np.log10(2 * output / source))
    compression = gains[0] - np.array(gains)
    past = np.nonzero(compression >= 1)[0]
    if past.size == 0:
        raise ModelError(f"the model's gain falls by only {compression[-1]:.2f} dB up to {P1DB_POWERS[-1]:g} dBm")
    index = past[0]
    if index == 0:
        raise ModelError("the model is compressed at the lowest power of the sweep")
    return float(np.interp(1, compression[index - 1:index + 1], P1DB_POWERS[index - 1:index + 1]))


def model_runs(folder, card):
    """S21 and noise, the two-tone intercept and the 1 dB point of the fitted model at 6.85 GHz."""
    run_ngspice(folder / "ac", model_deck(card, "\n".join([
        "noise v(port2) v1 lin 151 3.1G 10.6G", "setplot previous",
        "wrdata noise_onoise.txt onoise_spectrum",
        "ac lin 151 3.1G 10.6G", "wrdata noise_gain.txt v(port2)",
        "ac lin 391 0.5G 20G", "wrdata response.txt v(source1) v(port2)"])))

    # the transistor bench's tones, powers and window
    deck = TWOTONE_DECK.read_text()
    windows = re.findall(r"^tran (.*)$", deck, re.M)
    amplitudes = re.findall(r"sin\(0 (\S+) 6\.8g\)|\[ 0 (\S+) 6\.8g \]", deck)
    if len(set(windows)) != 1 or len(amplitudes) != 2:
        raise ModelError(f"{TWOTONE_DECK}: expected two equal tran lines and two tone amplitudes")
    powers = [fit.matched_input_dbm(spice_number(a or b) / 2) for a, b in amplitudes]
    iip3 = model_twotone(folder / "twotone", card, twotone.TONES, powers, windows[0])
    return iip3, one_db_point(folder / "tone", card, CENTRE)


def transistor_twotone(folder, header, netlist):
    deck = TWOTONE_DECK.read_text()
    title, rest = deck.split("\n", 1)
    if ".include spice/biora.spice" not in rest:
        raise ModelError(f"{TWOTONE_DECK}: no top-level include to replace")
    rest = rest.replace(".include spice/biora.spice", f".include {header}\n.include {netlist}\n.include {TOP}")
    run_ngspice(folder, f"{title}\n{rest}")
    return twotone.figures(folder)["iip3_dbm"]


def s21_db(path):
    frequency, (source, output) = read_wrdata(path, 2)
    return frequency, 20 * np.log10(np.abs(2 * output / source))


def run(folder, header, netlist, corner):
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")

    # block runs of the transistors, and the tt two-tone beside them
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for block in SECTIONS:
            top = folder / block / "top.spice"
            top.parent.mkdir(parents=True, exist_ok=True)
            top.write_text(split_top(block))
            deck = transistor_deck(header, netlist, top, 1 if block == "input" else 0, block_body(block))
            jobs[block] = pool.submit(run_ngspice, folder / block, deck)
        if corner == "tt":
            jobs["twotone"] = pool.submit(transistor_twotone, folder / "transistor_twotone", header, netlist)
        results = {name: job.result() for name, job in jobs.items()}

    blocks, densities = fit_blocks(folder)
    card = fit.model_card(blocks, *densities)
    (folder / "biora_model.txt").write_text(card + "\n")
    iip3, p1db = model_runs(folder / "model", card)

    frequency, transistor = s21_db(folder / "input" / "whole.txt")
    model_frequency, model = s21_db(folder / "model" / "ac" / "response.txt")
    model_factor = noise.noise_factor(folder / "model" / "ac")
    figures = {
        "transistor_s21_db": value_at(frequency, transistor, CENTRE),
        "model_s21_db": value_at(model_frequency, model, CENTRE),
        "s21_min_db": band_min(model_frequency, model, *BAND),
        "model_nf_max_db": noise.figures(*model_factor)["nf_max_db"],
        "iip3_dbm": iip3,
        "p1db_dbm": p1db,
    }
    figures["s21_error_db"] = abs(figures["model_s21_db"] - figures["transistor_s21_db"])
    if "twotone" in results:
        figures["iip3_transistors_dbm"] = results["twotone"]
        figures["iip3_error_db"] = abs(figures["iip3_dbm"] - results["twotone"])
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    try:
        if not all(os.environ.get(name) for name in names):
            raise ModelError(f"needs {', '.join(names)}")
        figures = run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"])
    except (ModelError, fit.FitError, MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
