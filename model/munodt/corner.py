"""The corner that a command bench runs at, as the sign-off command hands it over."""

import dataclasses
import os
from pathlib import Path


class BenchError(Exception):
    """A bench that can't produce its figures: bad input, a failed simulation or a failed measure."""


ROOT = Path(__file__).resolve().parents[2]


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    vddq: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ

        def need(key):
            if not environ.get(key):
                raise BenchError(f"{key} is not set: run the bench through the sign-off command")
            return environ[key]

        def number(key):
            text = need(key)
            try:
                return float(text)
            except ValueError:
                raise BenchError(f"{key} = {text!r} is not a number") from None

        def existing(key):
            path = Path(need(key))
            if not path.is_file():
                raise BenchError(f"{key} names {path}, which does not exist")
            return path

        return cls(need("SIGNOFF_CORNER"), need("SIGNOFF_PROCESS"), number("SIGNOFF_VDD"), number("SIGNOFF_TEMP"),
                   number("SIGNOFF_RES_SCALE"), number("SIGNOFF_CAP_SCALE"), number("SIGNOFF_VDDQ"),
                   existing("SIGNOFF_HEADER"), existing("SIGNOFF_NETLIST"), run_folder(environ))


def run_folder(environ=None):
    """The folder that the sign-off command gave this run; every file of the run goes there."""
    environ = os.environ if environ is None else environ
    if not environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set: run the bench through the sign-off command")
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bench_parts(bench, known, parts):
    """The parts of a bench to run, in the bench's order; none named means all."""
    if unknown := [part for part in parts if part not in known]:
        raise BenchError(f"the {bench} bench has no part {unknown[0]!r}; there are: {', '.join(known)}")
    return [part for part in known if part in parts or not parts]
