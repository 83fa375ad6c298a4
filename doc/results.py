#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py           Table of results from signoff runs
# ------------------------------------------------------------------------------

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT         = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, parse_figure  # noqa: E402

LIMITS       = ROOT / "signoff" / "vilqar.limits.toml"
CORE_LIMITS  = ROOT / "signoff" / "vilqar_core.limits.toml"
PIXEL_LIMITS = ROOT / "signoff" / "vilqar_pixel.limits.toml"
TARGETS      = (ROOT / "README.md", ROOT / "doc" / "datasheet.md")
BEGIN, END   = "<!-- results: begin -->", "<!-- results: end -->"
THRESHOLD    = ("<!-- threshold: begin -->", "<!-- threshold: end -->")
USAGE = ('usage: python3 doc/results.py RUN_FOLDER CORE_RUN_FOLDER PIXEL_RUN_FOLDER "run description"\n'
         "  (signoff run folders of signoff/vilqar.toml, vilqar_core.toml and vilqar_pixel.toml)")

# figure sources, by signoff's netlist column
SOURCE = {
    "configured": "extracted",
    "layout":     "extracted (vq_core alone)",
    "schematic":  "extracted core, schematic blocks",
}
# the drawn pixel's configuration: every cell from its layout
PIXEL_SOURCE = {"configured": "extracted pixel", "layout": "extracted pixel"}
# figure sources, by bench
SOURCE_BY_BENCH = {
    "model":     "model (fitted per corner to the pixel, extracted core)",
    "ctrl_tb":   "RTL (Icarus)",
    "ctrl_flow": "routed (OpenROAD)",
}


class ResultsError(Exception):
    pass


def read_toml(path, key):
    """The [[key]] entries of a TOML file; none is an error."""
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    entries = tomllib.loads(path.read_text()).get(key, [])
    if not entries:
        raise ResultsError(f"{path}: no [[{key}]] entries")
    return entries


def read_limits(path):
    return {r["name"]: r for r in read_toml(path, "spec")}


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    out = {}
    with path.open() as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not signoff's values table (columns {reader.fieldnames})")
        for rec in reader:
            try:
                value = float(rec["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {rec['row']} at {rec['where']}: value {rec['value']!r}") from None
            out.setdefault(rec["row"], []).append((rec["where"], value, rec["netlist"]))
    return out


def read_status(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError):
        raise ResultsError(f"{path}: no spec check in the report") from None
    return {i["name"]: i for i in items}


def worst(limit, values):
    """(where, value) of the worst figure: the highest against a max, the lowest against a min."""
    if not values:
        raise ResultsError(f"{limit['name']}: no values")
    if "max" in limit:
        return max(values, key=lambda v: v[1])[:2]
    if "min" in limit:
        return min(values, key=lambda v: v[1])[:2]
    raise ResultsError(f"{limit['name']}: neither max nor min")


def fmt(x):
    return f"{x:.4g}"


def limit_text(limit):
    unit = f" {limit['unit']}" if limit.get("unit") else ""
    parts = []
    if "max" in limit:
        parts.append(f"<= {fmt(limit['max'])}{unit}")
    if "min" in limit:
        parts.append(f">= {fmt(limit['min'])}{unit}")
    return ", ".join(parts) + (" (stretch)" if limit.get("stretch") else "")


def status_text(item, limit, value):
    if limit.get("stretch"):
        # signoff judges no stretch row, so the table gives its own word
        ok = ("max" not in limit or value <= limit["max"]) and ("min" not in limit or value >= limit["min"])
        return "met (stretch)" if ok else "missed (stretch, gates nothing)"
    if item is None:
        raise ResultsError(f"{limit['name']}: not in the report")
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        if limit.get("out_of_reach"):
            return "unmet, out of reach after three recorded attempts (signoff/pending)"
        return "open (signoff/pending)"
    return "missed"


def table_rows(limits, values, status, sources=SOURCE):
    lines = []
    for name, limit in limits.items():
        vals = values.get(name, [])
        unit = f" {limit['unit']}" if limit.get("unit") else ""
        bench = limit["figure"].split(".")[0]
        if not vals:
            # row not measured, so failed by signoff
            item = status.get(name)
            if item is None or item["status"] == "pass":
                raise ResultsError(f"{name}: no values in the run, yet not failed in the report")
            state = "open (signoff/pending)" if "pending" in item else "missed"
            lines.append(f"| {name} | {limit_text(limit)} | - | not measured | "
                         f"{SOURCE_BY_BENCH.get(bench, '-')} | {state} |")
            continue
        where, value = worst(limit, vals)
        if len(vals) > 1 and len({v for _, v, _ in vals}) == 1:
            where = "every corner"
        typ = [v for w, v, _ in vals if w == "tt" or w.startswith("tt,")]
        source = SOURCE_BY_BENCH.get(bench) or sources.get(vals[0][2])
        if source is None:
            raise ResultsError(f"{name}: unknown netlist {vals[0][2]!r}")
        lines.append(f"| {name} | {limit_text(limit)} | {fmt(typ[0]) + unit if typ else '-'} | "
                     f"{fmt(value)}{unit} ({where}) | {source} | {status_text(status.get(name), limit, value)} |")
    return lines


def heading(intro, columns):
    """Lines above a Markdown table: the introduction, a blank line, the header and its rule."""
    return [*intro, "", "| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]


def table(run, core_run, pixel_run, description):
    lines = heading([f"Generated by doc/results.py from {description}. Worst: the highest figure against",
                     "an upper limit, the lowest against a lower one, over the corners that the row names."],
                    ["row", "limit", "tt", "worst (corner)", "source", "status"])
    lines += table_rows(read_limits(LIMITS), read_values(run), read_status(run))
    lines += table_rows(read_limits(CORE_LIMITS), read_values(core_run), read_status(core_run))
    lines += table_rows(read_limits(PIXEL_LIMITS), read_values(pixel_run), read_status(pixel_run), PIXEL_SOURCE)
    return "\n".join(lines) + "\n"


def threshold(run, description, corners):
    """VM at codes 0 and 7 and trimmed, each corner, from the thresh bench's nominal runs."""
    lines = heading([f"Generated by doc/results.py from {description} (thresh bench, extracted replica",
                     "core, nominal run of each corner). The span is code 0 less code 7."],
                    ["corner", "code 0 (mV)", "code 7 (mV)", "span (mV)", "trimmed code", "trimmed (mV)"])
    for corner in corners:
        log = Path(run) / "spec" / "thresh" / corner / "run.log"
        if not log.is_file():
            raise ResultsError(f"{log}: no such file")
        text = log.read_text(errors="replace")
        try:
            code0, code7, code, trimmed = (parse_figure(text, name) for name in
                                           ("vth_code0_mv", "vth_code7_mv", "trim_code", "vth_mv"))
        except MeasError as error:
            raise ResultsError(f"{log}: {error}") from None
        expected = {0: code0, 7: code7}.get(code)
        if code not in range(8) or (expected is not None and trimmed != expected):
            raise ResultsError(f"{log}: trimmed code {code:g} does not fit its figures")
        lines.append(f"| {corner} | {code0:.1f} | {code7:.1f} | {code0 - code7:.1f} | {code:.0f} | "
                     f"{trimmed:.1f} |")
    return "\n".join(lines) + "\n"


def splice(text, block, name, markers=(BEGIN, END)):
    begin, end = markers
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{name}: needs one '{begin}' line before one '{end}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}{end}{tail}"


def command(argv, count, usage, work):
    """Exit status of work(*argv[1:]) for exactly count arguments."""
    if len(argv) != count + 1:
        print(usage, file=sys.stderr)
        return 2
    try:
        work(*argv[1:])
    except (ResultsError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


def write_tables(run, core_run, pixel_run, description):
    block = table(run, core_run, pixel_run, description)
    codes = threshold(run, description, [c["name"] for c in read_toml(LIMITS, "corner")])
    for path in TARGETS:
        text = splice(path.read_text(), block, path)
        path.write_text(splice(text, codes, path, THRESHOLD))


def main(argv):
    return command(argv, 4, USAGE, write_tables)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
