#!/usr/bin/env python3
"""Datasheet table of every row from a sign-off run"""
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "datasheet.md"
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"
CORNERS = ("tt", "slow", "fast")

# where a row's figure comes from, by its bench (the figure's prefix), then by figure
EXTRACTED = "extracted pd_ff4, other blocks schematic"
SOURCE = {
    "term": "schematic", "la": "schematic", "offset": "schematic", "vco": "schematic",
    "shifter": "schematic", "c2c": "schematic", "demux": "schematic",
    "pdcp": EXTRACTED, "sens": EXTRACTED, "lane": EXTRACTED,
    "budget": "analysis of schematic .noise and extracted pd_ff4's aperture",
    "model": "model, parameters from schematic blocks and extracted pd_ff4",
    "trim": "model, the pad step and la from schematic blocks, the loop at its design targets",
    "logic": "RTL (Verilator, Icarus)", "flow": "routed netlist (OpenROAD)",
    "channel": "channel fit (RLGC ladder)",
}
SOURCE_FIGURE = {
    "lane.width_ratio": "model over the transistor lane (extracted pd_ff4)",
    "lane.height_ratio": "model over the transistor lane (extracted pd_ff4)",
    "lane.pullin_ratio": "model over the transistor lane (extracted pd_ff4)",
    "lane.assert_failures": "model, parameters from schematic blocks and extracted pd_ff4",
    "lane.replay_sync": "the transistor lane's words (extracted pd_ff4) through the RTL",
    "lane.replay_errors": "the transistor lane's words (extracted pd_ff4) through the RTL",
    "model.p_ff_aperture_ps": "extracted pd_ff4",
}


def source(spec):
    figure = spec["figure"]
    if figure in SOURCE_FIGURE:
        return SOURCE_FIGURE[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCE:
        sys.exit(f"row {spec['name']}: no source is known for bench {bench}")
    return SOURCE[bench]


def rows():
    cfg = tomllib.loads((ROOT / "signoff" / "thurlo.toml").read_text())
    lim = tomllib.loads((ROOT / cfg["include"]).read_text())
    out = [(s, True) for s in lim["spec"]] + [(s, False) for s in cfg["spec"]]
    return out


def limit_text(spec):
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    elif hi is not None:
        text = f"<= {hi:g}"
    else:
        return "printed"
    return f"{text} {unit}".strip()


def fmt(value, spec):
    n = None
    if isinstance(value, tuple):
        value, n = value
    text = f"{value:.4g}" + (f" (worst of {n})" if n else "")
    lo, hi = spec.get("min"), spec.get("max")
    miss = (lo is not None and value < lo) or (hi is not None and value > hi)
    return f"**{text}**" if miss and not spec.get("stretch") else text


def fold_samples(got, spec):
    """Mismatch samples ('tt sample 7') as the corner's worst: the largest for a row bounded above
    (or printed), the smallest for a row bounded below only; marked with the sample count."""
    out, samples = {}, {}
    for where, v in got.items():
        w = where.split()
        if len(w) == 3 and w[1] == "sample":
            samples.setdefault(w[0], []).append(v)
        else:
            out[where] = v
    for corner, vs in samples.items():
        worst = min(vs) if spec.get("min") is not None and spec.get("max") is None else max(vs)
        out[corner] = (worst, len(vs))
    return out


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: doc/datasheet_rows.py RUN_LABEL [VALUES_CSV]")
    label = sys.argv[1]
    path = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/signoff/thurlo/spec/values.csv"
    values = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            try:
                v = float(rec["value"])
            except ValueError:
                sys.exit(f"{path}: row {rec['row']} at {rec['where']}: value '{rec['value']}' does not parse")
            if not math.isfinite(v):
                sys.exit(f"{path}: row {rec['row']} at {rec['where']} is not finite")
            values.setdefault(rec["row"], {})[rec["where"]] = v
    pending = {ln.split()[0].split(":")[-1] for ln in (ROOT / "signoff" / "pending").read_text().splitlines()
               if ln.strip() and not ln.startswith("#") and ln.startswith("thurlo:spec:")}
    lines = [f"Every row of signoff/thurlo.toml and its locked limits, as judged in {label} "
             "(written by doc/datasheet_rows.py from that run's spec/values.csv). Bold: outside its "
             "limit (each such row stands on the pending list). Stretch rows gate nothing.", "",
             "| row | kind | limit | tt | slow | fast | crossed corners | source | pending |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec, locked in rows():
        name = spec["name"]
        got = values.get(name)
        if got is None and name not in pending:
            sys.exit(f"{path}: the run has no value of row {name}")
        if got is None:
            lines.append(f"| {name} | {'locked' if locked else 'own'} | {limit_text(spec)} | "
                         f"not measured | | | | {source(spec)} | yes |")
            continue
        got = fold_samples(got, spec)
        kind = ("locked" if locked else "own") + (", stretch" if spec.get("stretch") else "")
        cells = [fmt(got[c], spec) if c in got else "" for c in CORNERS]
        other = "; ".join(f"{w}: {fmt(v, spec)}" for w, v in got.items() if w not in CORNERS)
        about = spec.get("about", "")
        head = f"{name}" + (f": {about}" if about else "")
        lines.append(f"| {head} | {kind} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {other} | {source(spec)} | {'yes' if name in pending else ''} |")
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{DOC} has no {BEGIN} ... {END} markers")
    a, b = text.index(BEGIN) + len(BEGIN), text.index(END)
    DOC.write_text(text[:a] + "\n" + "\n".join(lines) + "\n" + text[b:])


if __name__ == "__main__":
    main()
