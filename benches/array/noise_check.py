"""The noise bench's figures against a hand calculation at one point: channel 0 at tt,
mid-span, on the extracted array that `signoff sim` leaves behind.

The stage-1 part is compared with kT/C1, with C1 summed from the extraction: the MIM on
h1s[0] at the kit's capacitance per area and per perimeter, and every wiring capacitor
on the node. The stage-2 parts are compared with the sizer's prediction for the chosen
sizing, which must cover each of them within the sizer's noise margin.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches.array import noise
from benches.array.harness import BenchError, Setting
from benches.design import coupling
from benches.design.coupling import CouplingError
from benches.design.slate import CompareError, slate_json
from benches.spice import ROOT, SpiceError, kit_ngspice, simulator

CHECK = ROOT / "data" / "noise_check.toml"
COMMAND = "python -m benches.array.noise_check"

CORNER = "tt"
TEMPERATURE_C = 27.0
VDD = 3.3
LEVEL_V = noise.LEVELS_V[1]
NET = f"h1s[{noise.CHANNEL}]"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The stage-1 part must lie this close to kT/C1
STAGE1_TOLERANCE = 0.10


class CheckError(Exception):
    pass


# C1 from the extraction

LENGTH = re.compile(r"^([0-9.eE+-]+)(u?)$")


def micrometres(word: str, place: str) -> float:
    found = LENGTH.match(word)
    try:
        number = float(found.group(1)) if found else math.nan
    except ValueError:
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        raise CheckError(f"{place}: {word!r} is not a length")
    return number if found.group(2) else number * 1e6


@dataclass(frozen=True)
class Hold:
    """The capacitance on a hold node in the extraction, F: its MIM's area and perimeter
    parts, and the wiring capacitors that touch it."""

    area: float
    perimeter: float
    wiring: float

    @property
    def total(self) -> float:
        return self.area + self.perimeter + self.wiring


def mim_figures(root: Path | None = None) -> tuple[float, float]:
    """The kit's typical MIM capacitance per area, F/um2, and per perimeter, F/um."""
    try:
        models = root or kit_ngspice() / "models"
        corners = (models / "cornerCAP.lib").read_text()
        cards = (models / "capacitors_mod.lib").read_text()
    except (OSError, SpiceError) as error:
        raise CheckError(f"cannot read the kit's MIM models: {error}") from error
    try:
        area = coupling.mim_area_capacitance(corners, "cap_typ", "cornerCAP.lib")
    except CouplingError as error:
        raise CheckError(str(error)) from error
    found = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*(\S+?)[\s)]", cards, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise CheckError("capacitors_mod.lib gives cmim_core no CJSW")
    try:
        perimeter = float(found.group(1))
    except ValueError:
        raise CheckError(f"capacitors_mod.lib: CJSW = {found.group(1)} is not a number") from None
    if not (math.isfinite(perimeter) and perimeter >= 0):
        raise CheckError(f"capacitors_mod.lib: CJSW = {found.group(1)} is not a capacitance")
    return area, perimeter


def hold_capacitance(text: str, net: str, source: str, figures: tuple[float, float]) -> Hold:
    """The capacitance on `net`: every cap_cmim with a plate on it, and every wiring
    capacitor that touches it. A node without a MIM raises."""
    per_area, per_perimeter = figures
    area = perimeter = wiring = 0.0
    mims = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        place = f"{source}:{number}"
        card = words[0].lower()
        if card.startswith("x") and "cap_cmim" in words and net in words[1:3]:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "l" not in sizes or "w" not in sizes:
                raise CheckError(f"{place}: a cap_cmim without l and w")
            length, width = micrometres(sizes["l"], place), micrometres(sizes["w"], place)
            area += per_area * length * width
            perimeter += per_perimeter * 2 * (length + width)
            mims += 1
        elif card.startswith("c") and net in words[1:3]:
            if len(words) != 4:
                raise CheckError(f"{place}: a capacitor needs two nets and a value, not {line.strip()!r}")
            try:
                wiring += coupling.farads(words[3], place)
            except CouplingError as error:
                raise CheckError(str(error)) from error
    if not mims:
        raise CheckError(f"{source} has no cap_cmim on {net}")
    return Hold(area, perimeter, wiring)


def ktc_uv(farads: float, temp_c: float = TEMPERATURE_C) -> float:
    if not (math.isfinite(farads) and farads > 0):
        raise CheckError(f"{farads!r} F is not a capacitance")
    return math.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / farads) * 1e6


def within(simulated: float, expected: float, tolerance: float) -> bool:
    """A simulated figure within a relative tolerance of the expected one, either way."""
    if not all(math.isfinite(x) for x in (simulated, expected, tolerance)) or expected <= 0 or tolerance < 0:
        raise CheckError(f"cannot compare {simulated!r} with {expected!r} at {tolerance!r}")
    return abs(simulated / expected - 1.0) <= tolerance


# The sizer's prediction

SIDES = ("stage2_signal_uv", "stage2_reference_uv")


def predicted_parts(evaluated: dict, corner: str = CORNER) -> dict[str, float]:
    """The sizer's single-ended stage-2 parts at `corner`, without its margin, uV."""
    found = [entry for entry in evaluated.get("corners", []) if isinstance(entry, dict) and entry.get("corner") == corner]
    if len(found) != 1:
        raise CheckError(f"`slate size --evaluate` gives {len(found)} entries for corner {corner}, not one")
    parts = found[0].get("noise_parts")
    if not isinstance(parts, dict):
        raise CheckError(f"`slate size --evaluate` gives no noise_parts at {corner}")
    predicted = {}
    for side in SIDES:
        value = parts.get(side)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CheckError(f"`slate size --evaluate` gives {side} = {value!r} at {corner}, not a noise")
        predicted[side] = float(value)
    return predicted


def sizer_bounds(accuracy: Path, settings: Path) -> tuple[float, float]:
    """The band the stage-2 parts must lie in, as simulated over predicted: down to the
    comparison's tolerance for the stage-2 noise, and up to the sizer's noise margin."""
    try:
        figures = tomllib.loads(accuracy.read_text()).get("figure", [])
        margin = tomllib.loads(settings.read_text())["margin"]["noise"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the sizer's noise margin and tolerance: {error}") from error
    tolerances = [entry.get("tolerance") for entry in figures if entry.get("name") == "noise_stage2"]
    if len(tolerances) != 1:
        raise CheckError(f"{accuracy} gives {len(tolerances)} figures noise_stage2, not one")
    tolerance = tolerances[0]
    for name, value in (("tolerance", tolerance), ("margin", margin)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 1):
            raise CheckError(f"the noise {name} {value!r} is no factor of 1 or more")
    return 1.0 / tolerance, float(margin)


# The check

@dataclass(frozen=True)
class Comparison:
    name: str
    expected: float
    simulated: float
    low: float
    high: float

    @property
    def ratio(self) -> float:
        return self.simulated / self.expected

    @property
    def within(self) -> bool:
        if not all(math.isfinite(x) for x in (self.expected, self.simulated, self.low, self.high)) or self.expected <= 0:
            raise CheckError(f"{self.name}: cannot compare {self.simulated!r} with {self.expected!r}")
        return self.low <= self.ratio <= self.high


def comparisons(hold: Hold, parts: noise.Parts, predicted: dict[str, float], bounds: tuple[float, float]) -> list[Comparison]:
    """The stage-1 signal part at the hold node against kT/C1, and each stage-2 part
    against the sizer."""
    stage1 = parts.stage1_signal / parts.gains[0]
    low, high = bounds
    return [
        Comparison("stage1_signal", ktc_uv(hold.total), stage1, 1.0 - STAGE1_TOLERANCE, 1.0 + STAGE1_TOLERANCE),
        Comparison("stage2_signal", predicted["stage2_signal_uv"], parts.stage2_signal, low, high),
        Comparison("stage2_reference", predicted["stage2_reference_uv"], parts.stage2_reference, low, high),
    ]


def toml_text(hold: Hold, level_v: float, found: list[Comparison], simulator: str) -> str:
    lines = [
        f"# Generated by `{COMMAND}` (make noise-check). Do not edit.",
        f"# The noise bench at {CORNER}, channel {noise.CHANNEL}, vin at {level_v:g} V, on the array as",
        "# `signoff sim` extracted it. stage1_signal is the noise at h1s[0] against kT/C1, with",
        "# C1 the MIM and the wiring on the node. The stage-2 parts are set against the sizer's",
        "# prediction for data/sizing.toml without its margin, and must lie between the",
        "# comparison's tolerance below it and the sizer's noise margin above it.",
        "",
        f'command = "{COMMAND}"',
        f'simulator = "{simulator}"',
        f'corner = "{CORNER}"',
        f"channel = {noise.CHANNEL}",
        f"level_v = {level_v:g}",
        f"mim_area_ff = {hold.area * 1e15:.6g}",
        f"mim_perimeter_ff = {hold.perimeter * 1e15:.6g}",
        f"wiring_ff = {hold.wiring * 1e15:.6g}",
        f"c1_ff = {hold.total * 1e15:.6g}",
    ]
    for comparison in found:
        lines += [
            "",
            "[[point]]",
            f'name = "{comparison.name}"',
            f"expected_uv = {comparison.expected:.6g}",
            f"simulated_uv = {comparison.simulated:.6g}",
            f"ratio = {comparison.ratio:.6g}",
            f"low = {comparison.low:.6g}",
            f"high = {comparison.high:.6g}",
            f"within = {'true' if comparison.within else 'false'}",
        ]
    return "\n".join(lines) + "\n"


def run(folder: Path, evaluated: dict, bounds: tuple[float, float]) -> tuple[Hold, noise.Parts, list[Comparison]]:
    """The check on the header and extracted array that `signoff sim` left in `folder`."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise CheckError(f"{path} is missing; make noise-check runs signoff sim first")
    try:
        hold = hold_capacitance(netlist.read_text(), NET, str(netlist), mim_figures())
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error}") from error
    place = Setting(header.resolve(), netlist.resolve(), (ROOT / "build" / "noise_check").resolve(), CORNER, VDD)
    try:
        levels = noise.measure(place)
    except BenchError as error:
        raise CheckError(str(error)) from error
    parts = next(parts for parts in levels if parts.level_v == LEVEL_V)
    return hold, parts, comparisons(hold, parts, predicted_parts(evaluated), bounds)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="The noise bench against kT/C1 and the sizer at tt.")
    parser.add_argument("folder", type=Path, help="the tt folder of `signoff sim signoff/sampler.toml noise`")
    options = parser.parse_args(arguments)

    try:
        evaluated = slate_json("size", "--evaluate", "data/sizing.toml")
        bounds = sizer_bounds(ROOT / "data" / "accuracy.toml", ROOT / "data" / "sizer.toml")
        hold, parts, found = run(options.folder, evaluated, bounds)
        text = toml_text(hold, parts.level_v, found, simulator())
    except (CheckError, CompareError, SpiceError) as error:
        print(f"noise check: {error}", file=sys.stderr)
        return 1

    CHECK.write_text(text)
    for comparison in found:
        verdict = "within" if comparison.within else "OUTSIDE"
        print(
            f"{comparison.name:18} {comparison.simulated:8.2f} uV against {comparison.expected:8.2f} uV, "
            f"ratio {comparison.ratio:.4f}, {verdict} {comparison.low:.3f} to {comparison.high:.3f}"
        )
    print(f"C1 = {hold.total * 1e15:.2f} fF, written to {CHECK.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
