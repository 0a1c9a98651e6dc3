"""Runs ngspice decks on the kit's models and reads the figures they print.

Each deck runs in its own folder under build/benches/, beside a copy of the kit's
.spiceinit, at one corner of the limits file. A figure is a line `name = number` that
the deck prints with meas, print or echo. Anything that keeps a figure from being read
raises SpiceError, so that a run that went wrong can never read as a number.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from collections.abc import Iterable, Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "sampler.limits.toml"
RUNS = ROOT / "build" / "benches"

# The machine is shared, so at most three ngspice processes run at once.
WORKERS = 3
GMIN = "1e-15"

# A run is ended only when it hangs; a time-out fails like any other error.
TIME_OUT_S = 900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
TROUBLE = re.compile(r"error|failed|too small|aborted|no simulations run|singular matrix", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str | None = None

    @property
    def mos_section(self) -> str:
        return f"mos_{self.process}"

    @property
    def cap_section(self) -> str:
        return f"cap_{self.cap or 'typ'}"


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from error

    corners = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                temp=float(entry["temp"]),
                vdd=float(entry["vdd"]),
                cap=entry.get("cap"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry} lacks {error}") from error
        corners[corner.name] = corner
    if not corners:
        raise SpiceError(f"{path} gives no [[corner]]")
    return corners


@dataclass(frozen=True)
class Deck:
    """One ngspice run: the netlist, the analyses and the figures they must print."""

    name: str
    corner: Corner
    netlist: str
    control: str
    figures: tuple[str, ...]
    options: tuple[str, ...] = ()
    title: str = ""

    def text(self) -> str:
        lines = [
            f"* {self.title or self.name}",
            f".lib cornerMOShv.lib {self.corner.mos_section}",
            f".lib cornerCAP.lib {self.corner.cap_section}",
            f".temp {self.corner.temp:g}",
            f".option gmin={GMIN}",
            *(f".option {option}" for option in self.options),
            self.netlist.strip(),
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            self.control.strip(),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def kit_ngspice() -> Path:
    """The kit's ngspice folder, with the start-up file and the models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SpiceError(f"the kit's ngspice start-up file {path / '.spiceinit'} is missing")
    return path


def simulator(program: str = "ngspice") -> str:
    """The name and release ngspice gives itself, such as ngspice-45."""
    try:
        finished = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"cannot ask {program} for its release: {error}") from error
    found = re.search(r"\bngspice-\S+", finished.stdout)
    if not found:
        raise SpiceError(f"{program} -v names no release")
    return found.group(0)


def execute(text: str, folder: Path, program: str = "ngspice", time_out_s: float = TIME_OUT_S) -> subprocess.CompletedProcess:
    """Runs a deck in `folder`, emptied first, beside a copy of the kit's .spiceinit, with
    one thread. Its output stays there as ngspice.out and ngspice.err. A missing program
    or a time-out raises; judging the run is left to the caller."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        finished = subprocess.run(
            [program, "-b", "deck.cir"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=time_out_s,
        )
    except FileNotFoundError as error:
        raise SpiceError(f"{folder.name}: {program} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder.name}: ngspice did not end within {time_out_s:g} s") from error

    (folder / "ngspice.out").write_text(finished.stdout)
    (folder / "ngspice.err").write_text(finished.stderr)
    return finished


def run(deck: Deck, runs: Path = RUNS, program: str = "ngspice") -> dict[str, float]:
    folder = runs / deck.name
    finished = execute(deck.text(), folder, program)
    if finished.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {finished.returncode}, see {folder}")
    return read_output(folder, deck.figures)


def read_output(folder: Path, names: Iterable[str]) -> dict[str, float]:
    """The figures of a finished run, from the ngspice.out and ngspice.err in `folder`."""
    texts = []
    for stream in ("ngspice.out", "ngspice.err"):
        try:
            texts.append((folder / stream).read_text())
        except OSError as error:
            raise SpiceError(f"{folder}: no ngspice output ({error})") from error
    try:
        return read_figures(*texts, names)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from error


def read_figures(stdout: str, stderr: str, names: Iterable[str]) -> dict[str, float]:
    if not stdout.strip():
        raise SpiceError("ngspice printed nothing")
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line):
            raise SpiceError(f"ngspice reports '{line.strip()}'")

    wanted = set(names)
    figures: dict[str, float] = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise SpiceError(f"cannot read a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"'{line.strip()}' is not a finite number")
        if name not in wanted:
            continue
        if name in figures:
            raise SpiceError(f"{name} is printed twice")
        figures[name] = value

    missing = sorted(wanted - figures.keys())
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)} in the output")
    return figures


class Results(Mapping):
    """Figures of many runs by deck name. A run that failed raises its error when read."""

    def __init__(self, outcomes: dict[str, dict[str, float] | SpiceError]):
        self._outcomes = outcomes

    def __getitem__(self, name: str) -> dict[str, float]:
        outcome = self._outcomes[name]
        if isinstance(outcome, SpiceError):
            raise outcome
        return outcome

    def __iter__(self):
        return iter(self._outcomes)

    def __len__(self) -> int:
        return len(self._outcomes)

    def failures(self) -> dict[str, SpiceError]:
        return {name: o for name, o in self._outcomes.items() if isinstance(o, SpiceError)}


def run_all(decks: Iterable[Deck], runs: Path = RUNS, program: str = "ngspice", workers: int = WORKERS) -> Results:
    decks = list(decks)
    names = [deck.name for deck in decks]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SpiceError(f"two decks would share the run folder of {', '.join(doubled)}")

    def attempt(deck: Deck) -> dict[str, float] | SpiceError:
        try:
            return run(deck, runs, program)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = dict(zip(names, pool.map(attempt, decks)))
    return Results(outcomes)
