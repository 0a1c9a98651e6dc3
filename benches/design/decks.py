"""Decks of the static cell benches that the equations are compared with.

A deck is a bench netlist and a measurement. The measurements take the node they
probe as an argument, so that the own checks run them unchanged on circuits of ideal
elements whose answer a hand calculation gives.
"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches.spice import ROOT, Corner, Deck, SpiceError, kit_ngspice
from benches.timing import CHANNELS, EDGE_NS, FRAME_NS, SELECT_NS, SELECT_START_NS, SETTLED_NS, SLOT_NS

SIZING = ROOT / "data" / "sizing.toml"
SH_CELL = ROOT / "build" / "spice" / "sh_cell.spice"

# Bench timing, ns
OPEN_NS = 100.0
STEP_NS = 20.0
PARK_NS = 150.0

SMALL_STEP_V = 0.01
MIDSPAN_V = 1.65
FOLLOWER_STEP = (1.25, 2.05)
FOLLOWER_STEP_NS = 100.0
FOLLOWER_ERROR_MV = 0.2
HOLD_US = 16.0
DROOP_START_NS = 10e3
DROOP_WINDOW_US = 200.0

# The noise integral stops at 10 GHz. Above about 100 GHz the kit's models give the hold
# node a noise density that no longer falls, so an integral without a top would not converge.
NOISE_BAND_HZ = (1.0, 10e9)

# A held stage-1 node of a noise run is tied to its level through a noiseless resistor, so
# that the node has a DC level and adds no noise of its own
HELD_TIE_OHM = 1e9

# Drain current and transconductance of the PSP instance inside the cell's follower
FOLLOWER_PROBES = ("@n.xdut.xfollower.nsg13_hv_pmos[ids]", "@n.xdut.xfollower.nsg13_hv_pmos[gm]")

PAPER_SWITCH_UM = (1.8, 0.6)
PAPER_HOLD_FF = 200.0
PAPER_STEP = (0.9, 2.4)

# Drawing grid of the kit, and the MIM aspect the netlister uses, so that the bench's C2
# is drawn as the hold cell will draw it
GRID_UM = 0.005
MIM_ASPECT = 1.5

# Follower-driven stage 2, ns: stage 1 opens and holds, and 400 ns later stage 2 opens,
# as channels 0 to 6 do at the end of sel[7]
STAGE1_OPEN_NS = 100.0
TRANSFER_OPEN_NS = 500.0


def read_sizing(path: Path = SIZING) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the sizing {path}: {error}") from error


def mim_density_ff_per_um2() -> float:
    """MIM capacitance per area at the typical corner, from the kit's cornerCAP.lib."""
    path = kit_ngspice() / "models" / "cornerCAP.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's MIM corners {path}: {error}") from error
    section = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    value = section and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1), re.IGNORECASE | re.MULTILINE)
    if not value:
        raise SpiceError(f"{path} gives no cap_carea in section cap_typ")
    return float(value.group(1)) * 1e15


def mim_size(c_ff: float) -> tuple[float, float]:
    """Width and length in um of a cap_cmim of at least `c_ff`, as the netlister draws it."""
    area = c_ff / mim_density_ff_per_um2()
    w = round(math.sqrt(area * MIM_ASPECT) / GRID_UM) * GRID_UM
    l = math.ceil(area / w / GRID_UM - 1e-9) * GRID_UM
    return w, l


def um(value: float) -> str:
    return f"{round(value, 6):g}u"


def pwl(*points: tuple[float, float]) -> str:
    return "PWL(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def selects_on(vdd: float) -> tuple[str, str]:
    return f"dc {vdd:g}", "dc 0"


def selects_off(vdd: float) -> tuple[str, str]:
    return "dc 0", f"dc {vdd:g}"


def selects_opening(vdd: float, at_ns: float = OPEN_NS) -> tuple[str, str]:
    """sel falls and selb rises, starting at `at_ns`."""
    done = at_ns + EDGE_NS
    return pwl((0, vdd), (at_ns, vdd), (done, 0)), pwl((0, 0), (at_ns, 0), (done, vdd))


def small_step(vin: float, at_ns: float = STEP_NS) -> str:
    return pwl((0, vin), (at_ns, vin), (at_ns + 0.001, vin + SMALL_STEP_V))


# Benches

def sh_cell_bench(
    sizing: dict, corner: Corner, vin: str, selects: tuple[str, str], extra: str = "", cell: Path = SH_CELL
) -> str:
    """The static sh_cell with its bench sources. The master mirror is the diode-connected
    PMOS of the bias tap, the load's W over the mirror ratio at the load's L, fed by an
    ideal 200 nA sink. `cell` is the netlist of sh_cell at the sizes of `sizing`."""
    load = sizing["load"]
    bias = sizing["bias"]
    master_w = round(load["w"] / bias["mirror_ratio"] / GRID_UM) * GRID_UM
    if not cell.is_file():
        raise SpiceError(f"{cell} is missing; make array writes it")
    sel, selb = selects
    return f"""
.include {cell}
Vdd vdd 0 dc {corner.vdd:g}
Vss vss 0 dc 0
Vin in 0 {vin}
Vsel sel 0 {sel}
Vselb selb 0 {selb}
Xmaster vbp vbp vdd vdd sg13_hv_pmos w={um(master_w)} l={um(load["l"])} ng=1 m=1
Ibias vbp 0 dc {bias["ibias_na"]:g}n
Xdut vdd vss in sel selb vbp hold out sh_cell
{extra}
"""


def stage2_bench(sizing: dict, corner: Corner, vin: str, selb: str) -> str:
    """The stage-2 switch onto C2 and the decoder's load. The hold cell is not built yet,
    so the bench draws it from the sizing: a lone PMOS with its n-well on vdd and its
    gate on selb, onto a cap_cmim of C2 and 20 fF for the load."""
    stage2 = sizing["stage2"]
    c2_w, c2_l = mim_size(stage2["c2_ff"])
    return f"""
Vdd vdd 0 dc {corner.vdd:g}
Vin in 0 {vin}
Vselb selb 0 {selb}
Xswitch hold selb in vdd sg13_hv_pmos w={um(stage2["switch_w"])} l={um(stage2["switch_l"])} ng=1 m=1
Xc2 hold 0 cap_cmim w={um(c2_w)} l={um(c2_l)} m=1
Cload hold 0 {stage2["load_ff"]:g}f
"""


def scaled_cell(n: int, cell: Path = SH_CELL) -> tuple[str, str]:
    """The name and netlist of the stage-1 cell with its follower and load drawn at 1/n of
    their widths and the same lengths, as the reference variant will be. The reference
    variant is not drawn yet, so the bench takes sh_cell as `slate netlist` wrote it into
    `cell` and divides the two widths."""
    if not cell.is_file():
        raise SpiceError(f"{cell} is missing; make array writes it")
    text = cell.read_text()
    if n == 1:
        return "sh_cell", text
    if n < 1:
        raise SpiceError(f"a reference scale of {n} is not a whole number from 1 up")

    name = f"sh_cell_n{n}"
    lines = []
    scaled = {"Xfollower": 0, "Xload": 0}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] == ["sh_cell"]:
            line = line.replace(" sh_cell ", f" {name} ", 1)
        elif words[:1] == [".ends"]:
            line = f".ends {name}"
        elif words and words[0] in scaled:
            width = re.search(r"\bw=([0-9.]+)u\b", line)
            if not width:
                raise SpiceError(f"{cell}: no width on '{line}'")
            w = round(float(width.group(1)) / n / GRID_UM) * GRID_UM
            line = line[: width.start()] + f"w={um(w)}" + line[width.end() :]
            scaled[words[0]] += 1
        lines.append(line)
    if any(count != 1 for count in scaled.values()):
        raise SpiceError(f"{cell}: expected one follower and one load, found {scaled}")
    return name, "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Half:
    """One side of a channel: a stage-1 cell at input `vin` and reference scale `n`,
    sampling on the select pair `select`, driving its stage-2 switch."""

    label: str
    vin: float
    n: int = 1
    select: str = "sel"
    # A source of its own for the input, such as a PWL; without it the input is DC at vin
    source: str = ""

    @property
    def input(self) -> str:
        return f"in_{self.label}"

    @property
    def hold(self) -> str:
        return f"hold_{self.label}"

    @property
    def follower(self) -> str:
        return f"follower_{self.label}"

    @property
    def out(self) -> str:
        return f"out_{self.label}"


def select_pair(name: str, sel: str, selb: str) -> str:
    return f"V{name} {name} 0 {sel}\nV{name}b {name}b 0 {selb}\n"


def select_train(
    vdd: float, slot: int, frames: int, frame_ns: float = FRAME_NS, opened_at_ns: float | None = None
) -> tuple[str, str]:
    """sel and selb of `slot` for `frames` frames: high from 300 to 700 ns into the slot
    with 5 ns edges. With `opened_at_ns` the select starts high, so that the operating
    point has the switch on, and opens at that instant before the first frame."""
    if opened_at_ns is None:
        points = [(0.0, 0.0)]
    else:
        points = [(0.0, vdd), (opened_at_ns, vdd), (opened_at_ns + EDGE_NS, 0.0)]
    for frame in range(frames):
        rise = frame * frame_ns + slot * SLOT_NS + SELECT_START_NS
        fall = rise + SELECT_NS
        points += [(rise, 0.0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0.0)]
    return pwl(*points), pwl(*((t, vdd - v) for t, v in points))


def driven_bench(
    sizing: dict,
    corner: Corner,
    halves: list[Half],
    dummy: bool,
    selects: dict[str, tuple[str, str]],
    discharged: bool = False,
    cell: Path = SH_CELL,
) -> str:
    """Stage-1 cells driving stage-2 switches onto C2 and the decoder's load, with or
    without the compensation dummy. The hold cell is not built yet, so the bench draws
    it from the sizing: a lone PMOS switch with its gate on xferb and its n-well on vdd,
    and a dummy of the switch's size with drain and source on the hold node and its gate
    on xfer. `selects` maps each select pair, xfer included, to its sel and selb sources.
    The master mirror feeds every follower load through vbp, as the bias tap does. `cell`
    is the netlist of sh_cell at the sizes of `sizing`."""
    load = sizing["load"]
    bias = sizing["bias"]
    stage2 = sizing["stage2"]
    master_w = round(load["w"] / bias["mirror_ratio"] / GRID_UM) * GRID_UM
    c2_w, c2_l = mim_size(stage2["c2_ff"])
    switch = f"w={um(stage2['switch_w'])} l={um(stage2['switch_l'])} ng=1 m=1"

    cells = {}
    for half in halves:
        name, text = scaled_cell(half.n, cell)
        cells[name] = text
    lines = [*cells.values()]
    lines += [
        f"Vdd vdd 0 dc {corner.vdd:g}",
        "Vss vss 0 dc 0",
        f"Xmaster vbp vbp vdd vdd sg13_hv_pmos w={um(master_w)} l={um(load['l'])} ng=1 m=1",
        f"Ibias vbp 0 dc {bias['ibias_na']:g}n",
    ]
    lines += [select_pair(name, *pair).strip() for name, pair in selects.items()]
    for half in halves:
        cell = "sh_cell" if half.n == 1 else f"sh_cell_n{half.n}"
        h = half.label
        lines += [
            f"Vin_{h} in_{h} 0 {half.source or f'dc {half.vin:g}'}",
            f"Xcell_{h} vdd vss in_{h} {half.select} {half.select}b vbp {half.hold} {half.follower} {cell}",
            f"Xswitch_{h} {half.out} xferb {half.follower} vdd sg13_hv_pmos {switch}",
        ]
        if dummy:
            lines.append(f"Xdummy_{h} {half.out} xfer {half.out} vdd sg13_hv_pmos {switch}")
        lines += [
            f"Xc2_{h} {half.out} 0 cap_cmim w={um(c2_w)} l={um(c2_l)} m=1",
            f"Cload_{h} {half.out} 0 {stage2['load_ff']:g}f",
        ]
        if discharged:
            lines.append(f".ic v({half.hold})=0 v({half.out})=0")
    return "\n".join(lines) + "\n"


def paper_bench(corner: Corner, vin: str) -> str:
    """The paper's cell: 1.8/0.6 um switches onto 200 fF, switch on."""
    w, l = PAPER_SWITCH_UM
    c_w, c_l = mim_size(PAPER_HOLD_FF)
    sel, selb = selects_on(corner.vdd)
    return f"""
Vdd vdd 0 dc {corner.vdd:g}
Vin in 0 {vin}
Vsel sel 0 {sel}
Vselb selb 0 {selb}
Xn hold sel in 0 sg13_hv_nmos w={um(w)} l={um(l)} ng=1 m=1
Xp hold selb in vdd sg13_hv_pmos w={um(w)} l={um(l)} ng=1 m=1
Xc hold 0 cap_cmim w={um(c_w)} l={um(c_l)} m=1
"""


# Measurements

def time_constant(node: str, base: float, step_ns: float = STEP_NS, stop_ns: float = 150.0, max_step_ps: float = 20.0) -> str:
    """ron_c_ns of a small step on the input, read as the time from 1 - 1/e to 1 - 1/e^2
    of the step, which is one time constant of a single pole whatever the delay."""
    return f"""
tran 1p {stop_ns:g}n 0 {max_step_ps:g}p
let part = (v({node}) - {base:.12g}) / {SMALL_STEP_V:g}
meas tran t_one when part={1 - math.exp(-1):.9f} rise=1 from={step_ns:g}n
meas tran t_two when part={1 - math.exp(-2):.9f} rise=1 from={step_ns:g}n
let ron_c_ns = (t_two - t_one) * 1e9
print ron_c_ns
"""


def hold_step(node: str, base: float, open_ns: float = OPEN_NS) -> str:
    """pedestal_mv, V(node) 20 ns after sel has fallen minus V(node) at the instant sel
    starts to fall (finding R3). The node is read less its base, because meas keeps
    only seven digits."""
    after_ns = open_ns + EDGE_NS + SETTLED_NS
    return f"""
tran 10p {after_ns + 50:g}n 0 50p
let moved = (v({node}) - {base:.12g}) * 1e3
meas tran held_before find moved at={open_ns:g}n
meas tran held_after find moved at={after_ns:g}n
let pedestal_mv = held_after - held_before
print pedestal_mv
"""


def hold_steps(nodes: dict[str, str], open_ns: float) -> str:
    """`<label>_mv` for each node: V(node) 20 ns after the switch has opened at `open_ns`
    minus V(node) at `open_ns`. Each node is read less its value at the operating point,
    because meas keeps only seven digits."""
    after_ns = open_ns + EDGE_NS + SETTLED_NS
    lines = [f"tran 10p {after_ns + 50:g}n 0 50p"]
    for label, node in nodes.items():
        lines += [
            f"let moved_{label} = (v({node}) - v({node})[0]) * 1e3",
            f"meas tran before_{label} find moved_{label} at={open_ns:g}n",
            f"meas tran after_{label} find moved_{label} at={after_ns:g}n",
            f"let {label}_mv = after_{label} - before_{label}",
            f"print {label}_mv",
        ]
    return "\n".join(lines) + "\n"


def held_frames(nodes: dict[str, str], frames: int, read_ns: float, frame_ns: float = FRAME_NS, max_step_ns: float = 10.0) -> str:
    """`<label>_<k>`, V(node) at `read_ns` into frame k, for k from 1 to `frames`."""
    stop_ns = (frames - 1) * frame_ns + read_ns + 10
    lines = [f"tran 1n {stop_ns:g}n 0 {max_step_ns:g}n"]
    for label, node in nodes.items():
        for frame in range(1, frames + 1):
            at_ns = (frame - 1) * frame_ns + read_ns
            lines.append(f"meas tran {label}_{frame} find v({node}) at={at_ns:g}n")
    return "\n".join(lines) + "\n"


def leakage(source: str) -> str:
    """leak_fa, the current out of the node that `source` holds, at the operating point."""
    return f"""
op
let leak_fa = -i({source}) * 1e15
print leak_fa
"""


def droop(node: str, base: float, start_ns: float = DROOP_START_NS, window_us: float = DROOP_WINDOW_US) -> str:
    """droop_mv, the fall of the node over the window, scaled to a 16 us hold. The window
    starts well after the switch has opened, so that the slope is the leakage's alone."""
    end_ns = start_ns + window_us * 1e3
    return f"""
tran 1n {end_ns + 10e3:g}n 0 1u
let moved = (v({node}) - {base:.12g}) * 1e6
meas tran droop_start find moved at={start_ns:g}n
meas tran droop_end find moved at={end_ns:g}n
let droop_mv = (droop_start - droop_end) * 1e-3 * {HOLD_US:g} / {window_us:g}
print droop_mv
"""


def sampled_noise(node: str, source: str, figure: str = "ktc_uv") -> str:
    """`figure`, the noise at the node in track mode integrated over NOISE_BAND_HZ, uV."""
    start, stop = NOISE_BAND_HZ
    return f"""
noise v({node}) {source} dec 20 {start:g} {stop:g}
setplot noise2
let {figure} = onoise_total * 1e6
print {figure}
"""


def follower_bias(gate: str, out: str, current: str, gm: str) -> str:
    """vsg_v, gm_us and current_na of the follower at the operating point. `current` and
    `gm` are expressions in A and S."""
    return f"""
op
let vsg_v = v({out}) - v({gate})
let gm_us = {gm} * 1e6
let current_na = {current} * 1e9
print vsg_v gm_us current_na
"""


def follower_step(out: str, step_ns: float = FOLLOWER_STEP_NS, stop_ns: float = 1100.0) -> str:
    """slew_v_per_us between 0.2 and 0.6 V of the rise, tau_ns from the tail between 2 and
    0.2 mV of error, and settle_ns from the step to the last time the error is above 0.2 mV.
    The settled value is the output at the end of the run."""
    error = FOLLOWER_ERROR_MV
    return f"""
tran 0.1n {stop_ns:g}n 0 1n
let risen = v({out}) - v({out})[0]
let miss_mv = abs(v({out}) - v({out})[length(v({out})) - 1]) * 1e3
meas tran t_low when risen=0.2 rise=1
meas tran t_high when risen=0.6 rise=1
meas tran t_coarse when miss_mv={10 * error:g} fall=last
meas tran t_fine when miss_mv={error:g} fall=last
let slew_v_per_us = 0.4 / (t_high - t_low) * 1e-6
let tau_ns = (t_fine - t_coarse) / ln(10) * 1e9
let settle_ns = t_fine * 1e9 - {step_ns:g}
print slew_v_per_us tau_ns settle_ns
"""


def settling(node: str, low: float, high: float, rise_ns: float, fall_ns: float, after_ns: float) -> str:
    """remaining_rising and remaining_falling, the part of a step between `low` and
    `high` still to go `after_ns` past the step, positive while the node is short of it."""
    size = high - low
    return f"""
tran 1p {fall_ns + after_ns + 20:g}n 0 5p
let short_rising = ({high:.12g} - v({node})) / {size:.12g}
let short_falling = (v({node}) - {low:.12g}) / {size:.12g}
meas tran remaining_rising find short_rising at={rise_ns + after_ns:.6g}n
meas tran remaining_falling find short_falling at={fall_ns + after_ns:.6g}n
"""


# Decks of the comparison

def point_name(value: float) -> str:
    return f"{value:g}".replace(".", "v").replace("-", "m")


def ron_c_deck(sizing: dict, corner: Corner, vin: float) -> Deck:
    netlist = sh_cell_bench(sizing, corner, small_step(vin), selects_on(corner.vdd))
    return Deck(
        name=f"ron_c-{corner.name}-{point_name(vin)}",
        corner=corner,
        netlist=netlist,
        control=time_constant("hold", vin),
        figures=("ron_c_ns",),
        title=f"time constant of sh_cell, {SMALL_STEP_V * 1e3:g} mV step at {vin:g} V, {corner.name}",
    )


def pedestal_stage1_deck(sizing: dict, corner: Corner, vin: float) -> Deck:
    netlist = sh_cell_bench(sizing, corner, f"dc {vin:g}", selects_opening(corner.vdd))
    return Deck(
        name=f"pedestal_stage1-{corner.name}-{point_name(vin)}",
        corner=corner,
        netlist=netlist,
        control=hold_step("hold", vin),
        figures=("pedestal_mv",),
        title=f"hold step of sh_cell at {vin:g} V, {corner.name}",
    )


def pedestal_stage2_deck(sizing: dict, corner: Corner, vin: float) -> Deck:
    netlist = stage2_bench(sizing, corner, f"dc {vin:g}", selects_opening(corner.vdd)[1])
    return Deck(
        name=f"pedestal_stage2-{corner.name}-{point_name(vin)}",
        corner=corner,
        netlist=netlist,
        control=hold_step("hold", vin),
        figures=("pedestal_mv",),
        title=f"hold step of the stage-2 switch at {vin:g} V, {corner.name}",
    )


def leakage_deck(sizing: dict, corner: Corner, hold_v: float, far_v: float) -> Deck:
    force = f"Vforce hold 0 dc {hold_v:g}"
    netlist = sh_cell_bench(sizing, corner, f"dc {far_v:g}", selects_off(corner.vdd), extra=force)
    return Deck(
        name=f"leakage-{corner.name}-{point_name(hold_v)}-{point_name(far_v)}",
        corner=corner,
        netlist=netlist,
        control=leakage("vforce"),
        figures=("leak_fa",),
        title=f"leakage into the sh_cell hold node at {hold_v:g} V, in at {far_v:g} V, {corner.name}",
    )


def droop_deck(sizing: dict, corner: Corner, hold_v: float, far_v: float) -> Deck:
    park = pwl((0, hold_v), (PARK_NS, hold_v), (PARK_NS + EDGE_NS, far_v))
    netlist = sh_cell_bench(sizing, corner, park, selects_opening(corner.vdd))
    return Deck(
        name=f"droop-{corner.name}-{point_name(hold_v)}-{point_name(far_v)}",
        corner=corner,
        netlist=netlist,
        control=droop("hold", hold_v),
        figures=("droop_mv",),
        title=f"droop of sh_cell holding {hold_v:g} V, in parked at {far_v:g} V, {corner.name}",
    )


def ktc_stage1_deck(sizing: dict, corner: Corner, vin: float = MIDSPAN_V) -> Deck:
    netlist = sh_cell_bench(sizing, corner, f"dc {vin:g} ac 1", selects_on(corner.vdd))
    return Deck(
        name=f"ktc_stage1-{corner.name}",
        corner=corner,
        netlist=netlist,
        control=sampled_noise("hold", "vin"),
        figures=("ktc_uv",),
        title=f"noise at the sh_cell hold node in track mode at {vin:g} V, {corner.name}",
    )


def ktc_stage2_deck(sizing: dict, corner: Corner, vin: float) -> Deck:
    netlist = stage2_bench(sizing, corner, f"dc {vin:g} ac 1", "dc 0")
    return Deck(
        name=f"ktc_stage2-{corner.name}",
        corner=corner,
        netlist=netlist,
        control=sampled_noise("hold", "vin"),
        figures=("ktc_uv",),
        title=f"noise at the stage-2 hold node in track mode at {vin:g} V, {corner.name}",
    )


def noise_stage2_deck(sizing: dict, corner: Corner, n: int = 1, vin: float = MIDSPAN_V) -> Deck:
    """One stage-2 side in track mode: the stage-1 cell at scale n holds `vin`, and its
    follower drives the stage-2 switch, on, onto C2 and the decoder's load. The held node
    is tied to `vin` through a noiseless resistor. vbp also carries the gates of the
    array's fifteen other loads, with their drains on vss, so that the master's noise is
    filtered as it is in the array. Prints the follower current and noise_uv at the hold
    node."""
    vdd = corner.vdd
    half = Half("side", vin, n)
    selects = {"sel": selects_off(vdd), "xfer": selects_on(vdd)}
    load = sizing["load"]
    reference_w = round(load["w"] / sizing["bias"]["reference_scale"] / GRID_UM) * GRID_UM
    signal_loads, reference_loads = (CHANNELS - 1, CHANNELS) if n == 1 else (CHANNELS, CHANNELS - 1)
    extra = [
        f"Vheld held 0 dc {vin:g} ac 1",
        f"Rheld {half.hold} held {HELD_TIE_OHM:g} noisy=0",
        f"Xloads_signal vss vbp vdd vdd sg13_hv_pmos w={um(load['w'])} l={um(load['l'])} ng=1 m={signal_loads}",
        f"Xloads_reference vss vbp vdd vdd sg13_hv_pmos w={um(reference_w)} l={um(load['l'])} ng=1 "
        f"m={reference_loads}",
    ]
    netlist = driven_bench(sizing, corner, [half], True, selects) + "\n".join(extra) + "\n"
    control = (
        f"op\nlet current_na = @n.xcell_{half.label}.xfollower.nsg13_hv_pmos[ids] * 1e9\nprint current_na\n"
        + sampled_noise(half.out, "vheld", "noise_uv")
    )
    side = "signal side" if n == 1 else f"reference side at n = {n}"
    return Deck(
        name=f"noise_stage2-{corner.name}-n{n}",
        corner=corner,
        netlist=netlist,
        control=control,
        figures=("current_na", "noise_uv"),
        title=f"noise at the stage-2 hold node in track mode, {side}, stage 1 holding {vin:g} V, {corner.name}",
    )


def follower_deck(sizing: dict, corner: Corner, load_ff: float) -> Deck:
    """The follower biased by the bench at mid-span, then a 0.8 V rising step on the input
    with the switch on and `load_ff` of ideal load on the output."""
    low, high = FOLLOWER_STEP
    step_ns = FOLLOWER_STEP_NS
    vin = f"dc {MIDSPAN_V:g} " + pwl((0, low), (step_ns, low), (step_ns + 0.01, high))
    load = f"Cload out 0 {load_ff:g}f"
    netlist = sh_cell_bench(sizing, corner, vin, selects_on(corner.vdd), extra=load)
    return Deck(
        name=f"follower-{corner.name}",
        corner=corner,
        netlist=netlist,
        control=follower_bias("hold", "out", *FOLLOWER_PROBES) + follower_step("out", step_ns),
        figures=("vsg_v", "gm_us", "current_na", "slew_v_per_us", "tau_ns", "settle_ns"),
        title=f"sh_cell follower on {load_ff:g} fF, {corner.name}",
    )


def paper_ron_c_deck(corner: Corner, vin: float) -> Deck:
    return Deck(
        name=f"paper_ron_c-{corner.name}-{point_name(vin)}",
        corner=corner,
        netlist=paper_bench(corner, small_step(vin)),
        control=time_constant("hold", vin, stop_ns=STEP_NS + 30, max_step_ps=5),
        figures=("ron_c_ns",),
        title=f"time constant of the paper cell at {vin:g} V, {corner.name}",
    )


def paper_settling_deck(corner: Corner, ron_c_ns: float, multiple: float = 10.0, bench=paper_bench) -> Deck:
    """A 1.5 V step up and back down on the paper's cell, read `multiple` Ron·C after each.
    `bench` gives the netlist for a corner and an input source."""
    low, high = PAPER_STEP
    after_ns = multiple * ron_c_ns
    rise_ns = STEP_NS
    fall_ns = rise_ns + max(100.0, 4 * after_ns)
    vin = pwl((0, low), (rise_ns, low), (rise_ns + 0.001, high), (fall_ns, high), (fall_ns + 0.001, low))
    return Deck(
        name=f"paper_settling-{corner.name}",
        corner=corner,
        netlist=bench(corner, vin),
        control=settling("hold", low, high, rise_ns, fall_ns, after_ns),
        figures=("remaining_rising", "remaining_falling"),
        title=f"1.5 V steps on the paper's cell read {multiple:g} time constants after, {corner.name}",
    )
