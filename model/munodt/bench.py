"""Every command bench of the project: python -m munodt.bench NAME."""

import importlib
import sys

from .corner import BenchError

# bench name: the module whose measure() makes its figures
BENCHES = {
    "channel": "munodt.channel",
    "odt": "munodt.odt",
    "offset": "munodt.offset",
    "slicer": "munodt.slicer",
    "strobe": "munodt.strobe",
    "demux": "munodt.demux",
    "lane": "munodt.lane",
    "lane_wire2x": "munodt.lane_wire2x",
    "model": "munodt.model",
    "logic": "munodt.logic",
    "write_strobe": "munodt.write_strobe",
    "ser": "munodt.ser",
    "gate_timing": "munodt.gate_timing",
    "turnaround": "munodt.turnaround",
    "tx_gate": "munodt.tx_gate",
    "write_lane": "munodt.write_lane",
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python -m munodt.bench NAME [ARGUMENT...], NAME one of: {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    return report(argv[1], lambda: importlib.import_module(BENCHES[argv[1]]).measure(*argv[2:]))


def report(name, measure):
    """Run measure() and print its figures as 'name = value'; 0, or 1 with the reason when the bench failed."""
    try:
        figures = measure()
    except BenchError as error:
        print(f"bench {name} failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
