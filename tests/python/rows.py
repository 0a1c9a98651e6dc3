"""The limit of the row that judges a bench figure, and a bench's figures as it prints them."""

import tomllib
from pathlib import Path

from benches.array import harness

ROOT = Path(__file__).resolve().parents[2]


def limit(figure):
    """The max of `figure`, as bench.name, from the specification's rows or the project's
    own. A figure judged by no row, or by two rows of different limits, fails."""
    rows = tomllib.loads((ROOT / "signoff" / "sampler.limits.toml").read_text()).get("spec", [])
    rows += tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text()).get("spec", [])
    limits = {row["max"] for row in rows if row["figure"] == figure}
    assert len(limits) == 1, figure
    return limits.pop()


def printed(figures, capsys):
    harness.report(figures)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
