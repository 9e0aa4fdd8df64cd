"""ngspice runs for the command benches: one thread a run, every error fatal."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .corner import ROOT, BenchError

# ngspice goes on after these, so the log is read for them. A singular matrix met during gmin stepping is not
# among them: ngspice recovers from it, and a run that does not recover ends in one of these.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname|"
                   r"unknown parameter|analysis .* failed|doanalyses: .*failed", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)

LEVELS = ["spice/slicer.spice", "spice/strobe.spice", "spice/demux.spice", "spice/driver.spice", "spice/pin_drivers.spice",
          "spice/munodt_rx.spice"]


def word_params(prefix, word, legs=7):
    """A 7-bit array word's bits as a deck's parameters PREFIX0..PREFIX6, bit 0 (the half-LSB leg) first."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < 2 ** legs:
        raise BenchError(f"word {word!r} is not an integer from 0 to {2 ** legs - 1}")
    return {f"{prefix}{bit}": (int(word) >> bit) & 1 for bit in range(legs)}


def subcircuits(text):
    """{name: lines} of every .subckt in a netlist, continuation lines joined; names in lower case."""
    found, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            name = words[1].lower()
            found[name] = [line]
        elif first == ".ends":
            if name is not None:
                found[name].append(".ends")
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def instance_cell(line):
    """The subcircuit that an X line instantiates: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise BenchError(f"an instance names no subcircuit: {line.strip()}")
    return words[-1].lower()


def cpu_seconds():
    """CPU time of this process and of the simulations that it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def include(path):
    return f'.include "{Path(path).resolve()}"'


def run(folder, name, text, minutes=30):
    """Run one deck in folder; return the log's text. Any ngspice error or failed measure raises BenchError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes; see {log}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    check(name, output, done.returncode, log)
    return output


def check(name, output, returncode, log="its log"):
    if found := FATAL.search(output):
        raise BenchError(f"{name}: ngspice: {found.string[found.start():].splitlines()[0].strip()}; see {log}")
    if returncode:
        raise BenchError(f"{name}: ngspice exited with code {returncode}; see {log}")
    if failed := [match[1] or match[2] for match in FAILED_MEASURE.finditer(output)]:
        raise BenchError(f"{name}: the measure {failed[0]} failed; see {log}")
    if "No. of Data Rows" not in output and "measure" not in output.lower():
        raise BenchError(f"{name}: ngspice ran no analysis; see {log}")


def measures(output):
    """{name: value} of the lines 'name = number' in a log; the last one wins."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(output)}


def need(values, *names):
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def read_table(path, columns):
    """A wrdata file as {column: array}. wrdata repeats the scale before every vector, so odd columns are dropped.

    A row whose time equals the one before it is dropped, keeping the later: with minbreak=1e-17 ngspice may write
    the last time point twice (a breakpoint within minbreak of the stop time), or two points closer than wrdata's
    eleven digits, and a time that does not rise strictly would stop every crossing search."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)}")
    data = data[np.r_[np.diff(data[:, 0]) != 0, True]]
    table = {"time": data[:, 0]}
    table.update({column: data[:, 2 * index + 1] for index, column in enumerate(columns)})
    return table


def check_range(table, vdd, name):
    """Every node of a transient within the rails, else the operating point or the run went astray."""
    for column, values in table.items():
        if column == "time":
            continue
        if np.min(values) < -0.25 * vdd or np.max(values) > 1.25 * vdd:
            raise BenchError(f"{name}: {column} leaves the rails ({np.min(values):.3g} to {np.max(values):.3g} V)")


def foreign_elements(text):
    """Every element of an IP netlist that is not a FinFET (N), resistor, capacitor or subcircuit instance, as
    'subcircuit: line'. Sources, switches, B-sources, controlled sources and XSPICE models all land here."""
    found, where = [], "top level"
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*$;":
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            where = words[1]
        elif first == ".ends":
            where = "top level"
        elif first[0] == "." and first not in (".param", ".global"):
            found.append(f"{where}: {line.strip()[:80]}")
        elif first[0] not in ".nrcx":
            found.append(f"{where}: {line.strip()[:80]}")
    return found


# ---------------------------------------------------------------- runs of a plain deck under benches/

BENCHES = ROOT / "benches"
PARAM_LINE = re.compile(r"^\.(cs)?param\s+([^;\n]*)", re.I | re.M)
INCLUDE_LINE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?[^\n]*$", re.I | re.M)
WRDATA_LINE = re.compile(r"^\s*wrdata\s+(\S+)", re.I | re.M)


def deck_path(deck):
    path = BENCHES / f"{deck}.sp"
    if not path.is_file():
        raise BenchError(f"the bench's deck benches/{deck}.sp is missing")
    return path


def deck_text(deck):
    """What ngspice reads of benches/DECK.sp: its text with the files of benches/ that it includes in their places,
    continuation lines joined. A deck includes only files of benches/: a run's stimulus comes from its top file."""

    def expand(path, inside):
        def inline(match):
            included = path.parent / match[1]
            if not included.is_file():
                raise BenchError(f"benches/{path.name} includes {match[1]}, which is not in benches/")
            if included in inside:
                raise BenchError(f"benches/{path.name} includes {match[1]} within itself")
            return expand(included, inside | {included})
        return INCLUDE_LINE.sub(inline, path.read_text().replace("\n+", " "))

    path = deck_path(deck)
    return expand(path, {path})


def included_names(deck):
    """The names of the files of benches/ that benches/DECK.sp includes, itself or through another."""
    found, pending = set(), [deck_path(deck)]
    while pending:
        for name in INCLUDE_LINE.findall(pending.pop().read_text()):
            if name not in found and (BENCHES / name).is_file():
                found.add(name)
                pending.append(BENCHES / name)
    return found


def parameters(text, csparams=True):
    """{name: default text} of the .param lines of a deck's text, a later one winning as in ngspice, then (with
    csparams) of the .csparam lines for the names that no .param gives; names in lower case, comments after ';'
    dropped."""
    found = {False: {}, True: {}}
    for match in PARAM_LINE.finditer(text):
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[2]):
            found[bool(match[1])][key.lower()] = value
    return {**found[True], **found[False]} if csparams else found[False]


def deck_params(deck):
    """{name: text} of the .param and .csparam defaults of benches/DECK.sp and the decks that it includes."""
    return parameters(deck_text(deck))


def need_deck_params(deck, expected, rtol=1e-12):
    """Fail unless each .param default of benches/DECK.sp reads as the bench's own value (numbers compared to
    rtol, relative), so that a deck edited by hand and its reader can't part ways."""
    found = deck_params(deck)
    for key, value in expected.items():
        if key.lower() not in found:
            raise BenchError(f"benches/{deck}.sp sets no .param {key}")
        text = found[key.lower()]
        number = spice_number(text)
        if number is None:
            raise BenchError(f"benches/{deck}.sp: .param {key}={text} is not a plain number")
        if not np.isclose(number, value, rtol=rtol, atol=0):
            raise BenchError(f"benches/{deck}.sp: .param {key}={text}, but the bench reads it as {value:g}")


def top_file(corner, name, deck, levels=(), stimulus=None, params=None):
    """The text of a run's top file NAME.sp: the corner's header and cells (none if corner is None), the levels
    above them, the deck, the run's stimulus file (if it has one) and the run's .param line, which wins over the
    deck's defaults since it comes later."""
    if corner is None:
        # a bench of the project's own fixed models (the channel) follows no corner and has no cells
        lines = [f"* {name}: benches/{deck}.sp, no corner"]
    else:
        lines = [f"* {name}: benches/{deck}.sp at {corner.name}", include(corner.header), include(corner.netlist)]
    lines += [include(ROOT / level) for level in levels]
    lines.append(include(deck_path(deck)))
    if stimulus is not None:
        lines.append(include(stimulus))
    if params:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    return "\n".join(lines) + "\n.end\n"


def run_deck(corner, folder, name, deck, params=None, stimulus=None, levels=(), constants=None, rtol=1e-12,
             minutes=30):
    """One run of the plain deck benches/DECK.sp under the name NAME, as a designer runs it by hand.

    In folder go the run's stimulus file NAME_stimulus.spice (stimulus: its text or lines; none if None) and its
    top file NAME.sp (top_file), so that every run can be repeated by hand there with ngspice -b NAME.sp. Before
    the run, each constant (the bench's own values of deck parameters) must read as the deck's default (to rtol);
    a .param that neither the deck nor the stimulus defines is refused, since ngspice takes one that nothing reads
    without a word; and the files that the deck writes (its wrdata lines) are removed, so that a run that writes
    none can't leave another's to be read. Returns the log's text; any ngspice error or failed measure raises."""
    folder = Path(folder)
    text = deck_text(deck)
    if f"{name}.sp" in included_names(deck):
        # ngspice looks for an include in the folder that it runs in first
        raise BenchError(f"a run of benches/{deck}.sp can't be named {name}: its top file would stand for the deck "
                         f"{name}.sp that it includes")
    if constants:
        need_deck_params(deck, constants, rtol)
    stimulus_path = folder / f"{name}_stimulus.spice"
    stimulus_path.unlink(missing_ok=True)
    if stimulus is not None:
        if not isinstance(stimulus, str):
            stimulus = "".join(f"{line}\n" for line in stimulus)
        stimulus_path.write_text(stimulus)
        text += "\n" + stimulus.replace("\n+", " ")
    if unknown := sorted({key.lower() for key in params or ()} - set(parameters(text, csparams=False))):
        raise BenchError(f"benches/{deck}.sp has no .param {unknown[0]} for the run {name} to set")
    for output in WRDATA_LINE.findall(text):
        (folder / output).unlink(missing_ok=True)
    top = top_file(corner, name, deck, levels, stimulus_path if stimulus is not None else None, params)
    return run(folder, name, top, minutes)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE number with its scale letter (2p, 1.5meg, 100) as a float; None if the text is not one."""
    found = NUMBER.match(text.strip())
    if not found:
        return None
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
