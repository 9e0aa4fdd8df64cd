"""Runs the cocotb bench of munodt_logic in Icarus and prints its failures and tests: python tb/run_logic.py FOLDER"""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "model")]

from cocotb_tools.runner import get_runner  # noqa: E402

TOP = "munodt_logic"


def outcomes(results):
    """(name, passed) of every test case in a cocotb results file."""
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("no RTL in rtl/", file=sys.stderr)
        return 1

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", timescale=("1ps", "1fs"),
                 always=True, build_args=["-g2012"])
    results = runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                          results_xml=str(folder / "results.xml"), extra_env={"LOGIC_FIGURES": str(folder)},
                          seed=1)
    cases = outcomes(results)
    if not cases:
        print("the bench ran no case", file=sys.stderr)
        return 1

    if (folder / "figures.txt").is_file():
        print((folder / "figures.txt").read_text(), end="")
    for name, passed in cases:
        if not passed:
            print(f"failed case: {name}")
    print(f"failures = {sum(not passed for _, passed in cases)}")
    print(f"tests = {len(cases)}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
