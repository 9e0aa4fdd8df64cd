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

LEVELS = ["spice/slicer.spice", "spice/strobe.spice", "spice/demux.spice", "spice/munodt_rx.spice"]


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


def deck(title, corner, body, levels=()):
    """A whole deck: the corner's header and cells, the levels above them that the bench names, then its body."""
    lines = [f"* {title}", include(corner.header), include(corner.netlist)]
    lines += [include(ROOT / level) for level in levels]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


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

def run_bench(folder, name, bench, corner, output, levels=(), stimulus=(), params=None, minutes=30):
    """One run of the plain deck benches/BENCH under the name NAME, as a designer would run it by hand. The
    stimulus lines go into NAME_stimulus.spice; the top file NAME.sp includes the corner's header and cells, the
    levels above them, the deck (with its .param defaults), the stimulus file, then this run's .param values,
    which win over the deck's since they come later. The deck writes output under a fixed name, so the last
    run's is removed first: a run that writes none can't leave another's to be read. Returns the log's text."""
    folder = Path(folder)
    path = ROOT / "benches" / bench
    if not path.is_file():
        raise BenchError(f"the bench's deck benches/{bench} is missing")
    # ngspice takes a .param that nothing reads without a word, so a misspelt name would leave the default
    if unknown := sorted({key.lower() for key in params or ()} - deck_parameters(path.read_text())):
        raise BenchError(f"benches/{bench} has no .param {unknown[0]} for the run {name} to set")
    lines = [include(path)]
    if stimulus:
        stimulus_path = folder / f"{name}_stimulus.spice"
        stimulus_path.write_text("".join(f"{line}\n" for line in stimulus))
        lines.append(include(stimulus_path))
    if params:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    (folder / output).unlink(missing_ok=True)
    return run(folder, name, deck(name, corner, "\n".join(lines), levels), minutes)


def deck_parameters(text):
    """The names that a deck's .param lines define, in lower case, continuation lines joined."""
    names = set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", re.sub(r"\{[^}]*\}", "", words[1])))
    return names

# ---------------------------------------------------------------- plain decks in benches/

BENCHES = ROOT / "benches"
DECK_PARAM = re.compile(r"^\.(cs)?param\s+([^;\n]*)", re.I | re.M)


def bench_top(title, corner, name, params=None, levels=(), includes=()):
    """A run's top file, as a designer writes it by hand: the corner's header and cells, the levels above them,
    any further includes (the channel), the bench's plain deck benches/NAME.sp, then the values that this run
    gives the deck's parameters (the later .param wins). The deck reads its stimulus file, if it has one, from the
    folder that it runs in."""
    lines = [f"* {title}", include(corner.header), include(corner.netlist)]
    lines += [include(ROOT / level) for level in levels]
    lines += [include(path) for path in includes]
    deck_path = BENCHES / f"{name}.sp"
    if not deck_path.is_file():
        raise BenchError(f"the bench's deck benches/{name}.sp is missing")
    lines.append(include(deck_path))
    if params:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    return "\n".join(lines) + "\n.end\n"


def deck_params(name):
    """{name: text} of the .param and .csparam defaults of benches/NAME.sp (continuation lines joined, comments
    after ';' dropped), for a bench to check that its own constants agree with the deck's."""
    text = (BENCHES / f"{name}.sp").read_text().replace("\n+", " ")
    found = {}
    # a .csparam that hands a .param to the control section does not replace it
    for match in sorted(DECK_PARAM.finditer(text), key=lambda match: bool(match[1])):
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[2]):
            found.setdefault(key.lower(), value)
    return found


def need_deck_params(name, expected, rtol=1e-12):
    """Fail unless each .param default of benches/NAME.sp reads as the bench's own value (numbers compared to
    rtol, relative), so that a deck edited by hand and its reader can't part ways."""
    found = deck_params(name)
    for key, value in expected.items():
        if key.lower() not in found:
            raise BenchError(f"benches/{name}.sp sets no .param {key}")
        text = found[key.lower()]
        number = spice_number(text)
        if number is None:
            raise BenchError(f"benches/{name}.sp: .param {key}={text} is not a plain number")
        if not np.isclose(number, value, rtol=rtol, atol=0):
            raise BenchError(f"benches/{name}.sp: .param {key}={text}, but the bench reads it as {value:g}")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE number with its scale letter (2p, 1.5meg, 100) as a float; None if the text is not one."""
    found = NUMBER.match(text.strip())
    if not found:
        return None
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
