# ==============================================================================
# model_bench.py -- block simulations and figures of the model bench
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from pga import MeasurementError
from pga.enables import CELLS, check_enable_levels, check_enables, decoder_supply
from pga.fingers import finger_counts
from pga.model import (CODES, COARSE, COARSE_CODES, acpr_dbc, figures, p1db,
                       read_characterisation, stage_at_code, wiring_capacitance)
from pga.ngspice_data import log_records, read_log, read_wrdata
from pga.post import compression_figures

ROOT        = Path(__file__).resolve().parents[1]
DECKS       = ROOT / "benches" / "model"
COMPRESSION = ROOT / "benches" / "compression.sp"
OPERATING   = ("vgn", "gate", "out", "vcas", "vpg", "vcm", "nb")
RAIL_MARGIN = 0.10

# a deck that runs in its folder: finish() waits for it
Job = namedtuple("Job", "source log process")

# ngspice lines that void a run
FATAL = re.compile(r"^(error|fatal)|\berror:|timestep too small|no such vector|aborted",
                   re.IGNORECASE)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def assemble(source, header, netlist, parameters=None):
    """A deck from a bench file: its title, the corner's header and cells, its body."""
    lines = Path(source).read_text().splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if parameters:
        head.append(".param " + " ".join(f"{name}_op={value:.9g}" for name, value in parameters.items()))
    return "\n".join(head + lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


def start(source, folder, header, netlist, parameters=None):
    """Start one deck in its folder; finish() waits for it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(assemble(source, header, netlist, parameters))
    log = folder / "run.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
    return Job(source, log, process)


def finish(job):
    """Wait for a started deck; any ngspice error is fatal."""
    returncode = job.process.wait()
    lines = read_log(job.log)
    fatal = [line for line in lines if FATAL.search(line)]
    if returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit status {returncode}"
        raise MeasurementError(f"{job.source.name} in {job.log.parent}: {detail}")
    return lines


def simulate(source, folder, header, netlist, parameters=None):
    """Run one deck in its folder and wait for it."""
    return finish(start(source, folder, header, netlist, parameters))


def operating_point(lines, path):
    records = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == "op" and words[1] in OPERATING:
            records[words[1]] = float(words[2])
    missing = [name for name in OPERATING if name not in records]
    if missing:
        raise MeasurementError(f"{path}: no operating point for {', '.join(missing)}")
    return records


def check_states(folder, supply):
    """Every enable of a state file must sit within 10 % of its rail."""
    for state, level in ((1, supply), (0, 0.0)):
        path = folder / f"enables_state{state}.txt"
        data = read_wrdata(path, columns=[f"en{cell}" for cell in range(CELLS)])
        for cell in range(CELLS):
            value = float(data[f"en{cell}"][0])
            if abs(value - level) > RAIL_MARGIN * supply:
                raise MeasurementError(f"{path}: en{cell} = {value:.4g} V, not within 10 % of {level:.4g} V")


def check_taps(path, state, supply, code=None):
    """Fail unless the taps are one-hot on state, and the enables match code when it is given."""
    names = [f"tap{tap}" for tap in COARSE]
    if code is not None:
        names += [f"en{cell}" for cell in range(CELLS)]
    data = read_wrdata(path, columns=names)
    for tap in COARSE:
        value = float(data[f"tap{tap}"][0])
        level = supply if tap == state else 0.0
        if abs(value - level) > RAIL_MARGIN * supply:
            raise MeasurementError(f"{path}: tap{tap} = {value:.4g} V, not within 10 % of {level:.4g} V")
    if code is not None:
        check_enable_levels([float(data[f"en{cell}"][0]) for cell in range(CELLS)], code, supply,
                            str(path))


def check_reference(folder, supply):
    check_enables(folder, supply, required_codes=CODES)
    for code in CODES:
        check_taps(folder / f"enables_code{code:02d}.txt", 0, supply)
    for state in COARSE[1:]:
        for code in COARSE_CODES:
            check_taps(folder / f"enables_state{state}_code{code:02d}.txt", state, supply, code)


def gain_at_centre(path):
    data = read_wrdata(path, scale="frequency", columns=("s21",))
    index = int(np.argmin(abs(data["frequency"] - 2e9)))
    if abs(data["frequency"][index] - 2e9) > 1.0:
        raise MeasurementError(f"{path.name}: no point at 2 GHz")
    return 20 * math.log10(abs(data["s21"][index]))


def reference_gains(folder):
    return {code: gain_at_centre(folder / f"reference_code{code:02d}.txt") for code in CODES}


def coarse_reference_gains(folder):
    return {(state, code): gain_at_centre(folder / f"reference_state{state}_code{code:02d}.txt")
            for state in COARSE[1:] for code in COARSE_CODES}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; the model runs under signoff")
    return {name: os.environ[name] for name in names}


def run(part):
    settings = environment()
    if part == "model":
        return model_figures(settings)

    # The transistor compression needs nothing of the rest, so it runs beside
    # the blocks: two ngspice runs of one thread each.
    compression = start(COMPRESSION, Path(settings["SIGNOFF_DIR"]) / "compression",
                        settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    try:
        return compression_gap(settings, compression)
    finally:
        if compression.process.poll() is None:
            compression.process.kill()
            compression.process.wait()


def characterise(settings, bias):
    """The model from the block decks at the operating point bias."""
    directory = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    supply = decoder_supply()

    blocks = directory / "blocks"
    for name in ("array", "input", "load"):
        simulate(DECKS / f"{name}.sp", blocks / name, header, netlist, bias)
    for name in ("array", "input", "load"):
        for path in (blocks / name).glob("*.txt"):
            path.replace(blocks / path.name)
    check_states(blocks, supply)
    for state in COARSE:
        check_taps(blocks / f"enables_input_tap{state}.txt", state, supply, CODES[-1])

    return read_characterisation(
        blocks, finger_counts(), wiring_capacitance(Path(netlist).read_text()))


def model_p1db(model):
    """The model's P1dB at code 17, or None where its curves do not reach it."""
    try:
        value, _ = p1db(stage_at_code(model))
        return value
    except MeasurementError as error:
        print(f"model: no P1dB: {error}", file=sys.stderr)
        return None


def model_figures(settings):
    directory = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    supply = decoder_supply()

    # The transistor reference gives the operating point of the blocks as
    # well as the gains that the model is held to.
    reference = directory / "reference"
    lines = simulate(DECKS / "reference.sp", reference, header, netlist)
    check_reference(reference, supply)
    bias = operating_point(lines, reference / "run.log")

    model = characterise(settings, bias)
    results = figures(model, reference_gains(reference), coarse_reference_gains(reference))
    value = model_p1db(model)
    if value is not None:
        results.append(("p1db_dbm", value))
    try:
        results.append(("acpr_dbc", acpr_dbc(stage_at_code(model))))
    except MeasurementError as error:
        print(f"model: no ACPR: {error}", file=sys.stderr)
    results += [(f"op_{name}_v", value) for name, value in bias.items()]
    return results


def compression_gap(settings, compression):
    """The transistors' compression figures, the model's P1dB and their gap."""
    directory = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    operating = directory / "operating"
    lines = simulate(DECKS / "operating.sp", operating, header, netlist)
    check_taps(operating / "enables_code17.txt", 0, decoder_supply(), CODES[-1])
    model = characterise(settings, operating_point(lines, operating / "run.log"))
    value = model_p1db(model)

    # The transistors' P1dB is the locked row's figure, so a transient that
    # does not reach it fails the bench. A model that does not reach it
    # leaves the gap unmeasured, which fails that row.
    finish(compression)
    results = compression_figures(compression.log.parent)
    if value is not None:
        transistor = dict(results)["p1db_dbm"]
        results += [("model_p1db_dbm", value), ("p1db_gap_db", value - transistor)]
    return results


PARTS = ("model", "compression")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    part = argv[0] if argv else "model"
    if len(argv) > 1 or part not in PARTS:
        print(f"usage: python3 -m pga.model_bench [{'|'.join(PARTS)}]", file=sys.stderr)
        return 2
    try:
        results = run(part)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not math.isfinite(value):
            print(f"model: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
