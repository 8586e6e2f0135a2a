"""Plain ngspice decks run by a command testbench, each in a folder of its own, and the figures
that their logs print.

A command testbench starts in the project's root with the corner's model header and the cell
netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST. Every deck here is assembled from those, the kit
cells it places that no netlist defines, and the deck's own text with its includes inlined.
"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sar.linearity import LEVELS, CodeFileError, max_error_lsb, read_codes

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# one thread a run, as signoff's own runs
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# what each nine-level run prints besides its codes
NINE_LEVEL_FIGURES = ["trtol", "eoc_warmup_1", "eoc_warmup_2", "min_a_v", "min_x_v"]


class BenchError(RuntimeError):
    pass


def inline(path, seen=()):
    """Deck text with its .include lines replaced by the files, paths taken from each file."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path}: included twice")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines.append(inline(path.parent / fields[1].strip("\"'"), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def kit_cells(text, defined):
    """The kit's standard cells that the deck places and no included netlist defines."""
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) - defined)
    if not wanted:
        return ""
    blocks = {}
    name = None
    for line in KIT_CELLS.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] or fields[:1] == [".SUBCKT"]:
            name = fields[1]
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
        if fields[:1] in ([".ends"], [".ENDS"]):
            name = None
    missing = [cell for cell in wanted if cell not in blocks]
    if missing:
        raise BenchError(f"{KIT_CELLS} has no {', '.join(missing)}")
    return "\n".join("\n".join(blocks[cell]) for cell in wanted)


def subcircuits(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def write_deck(source, folder):
    """A run folder of its own with the corner's header, the cells and the deck's body."""
    folder.mkdir(parents=True, exist_ok=True)
    text = inline(source)
    body = text.splitlines()
    title, rest = body[0], body[1:]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    defined = subcircuits(text) | subcircuits(inline(netlist))
    header = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
              kit_cells(text, defined)]
    (folder / "run.sp").write_text("\n".join(header + rest) + "\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return folder / "run.sp"


def run_spice(source, folder):
    deck = write_deck(source, folder)
    log = folder / "run.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")
    return folder


def run_decks(decks, out, parallel):
    """Every deck in a folder of its own, at most `parallel` at once and started in the given
    order; fails if any run failed, once all have ended."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        runs = {name: pool.submit(run_spice, deck, out / name) for name, deck in decks.items()}
    failures = [f"{name}: {run.exception()}" for name, run in runs.items() if run.exception()]
    if failures:
        raise BenchError("; ".join(failures))
    return {name: run.result() for name, run in runs.items()}


def read_figures(folder, names):
    """The named figures of a run's log, other figures passed over. A named figure that is not a
    number, or that appears twice with two values, fails."""
    log = folder / "run.log"
    values = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise BenchError(f"{log}:{number}: {name} is not a number: {line.strip()!r}")
        value = float(text)
        if values.get(name, value) != value:
            raise BenchError(f"{log}:{number}: {name} given twice, {values[name]} and {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{log}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def nine_level_figures(folders):
    """Measures of the nine-level runs that share the nine levels between them, in run order.

    Returns the figures and the codes by level. Every level must come from exactly one run. The
    code error is taken over all nine levels, and A and X at their lowest over all runs. Each
    run's warm-up EOC levels are kept under the run's number, from 1.
    """
    figures = {}
    codes = {}
    for number, folder in enumerate(folders, start=1):
        measured = read_figures(folder, NINE_LEVEL_FIGURES)
        try:
            levels, part = read_codes(folder / "codes.txt", complete=False)
        except CodeFileError as error:
            raise BenchError(str(error)) from None
        again = sorted(set(levels) & set(codes))
        if again:
            raise BenchError(f"{folder}: level {', '.join(map(str, again))} also in an earlier run")
        codes.update(zip(levels, part))
        if figures.setdefault("trtol", measured["trtol"]) != measured["trtol"]:
            raise BenchError(f"{folder}: trtol {measured['trtol']} against {figures['trtol']}")
        for name in ("min_a_v", "min_x_v"):
            figures[name] = min(figures.get(name, measured[name]), measured[name])
        for name in ("eoc_warmup_1", "eoc_warmup_2"):
            figures[f"run{number}_{name}"] = measured[name]
    missing = [level for level in LEVELS if level not in codes]
    if missing:
        raise BenchError(f"no code for level {', '.join(map(str, missing))} in any run")
    figures["max_error_lsb"] = max_error_lsb(list(LEVELS), [codes[level] for level in LEVELS])
    return figures, {level: codes[level] for level in LEVELS}
