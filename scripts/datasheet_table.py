#!/usr/bin/env python3
"""Types the datasheet's table of specification rows out of a signoff run's spec/values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from levels import MeasurementError  # noqa: E402

CONFIGS = ["signoff/rimdet.limits.toml", "signoff/rimdet.toml"]
PENDING = "signoff/pending"
BEGIN = ".. begin of the table written by scripts/datasheet_table.py"
END = ".. end of the table written by scripts/datasheet_table.py"

# benches that run no transistors of the macro
NOT_SPICE = {"seq_bench": "model and RTL", "seq_reset": "RTL", "seq_flow": "gate netlist"}

# a corner, with the parameters of a row's at = {...} point after it ("ss_cold temp=125.0")
WHERE = re.compile(r"^(?P<corner>\w+(?: \w+=[-+0-9.eE]+)*)"
                   r"(?:, (?P<statistic>3sigma|sigma/mean|sigma|mean) of (?P<count>\d+) samples"
                   r"| sample (?P<sample>\d+))?$")


def read_rows(root):
    """Every [[spec]] row of the configurations, in their order."""
    rows = []
    for name in CONFIGS:
        try:
            with open(root / name, "rb") as stream:
                rows += tomllib.load(stream).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{name}: {error}") from None
    if not rows:
        raise MeasurementError("no [[spec]] rows in the configurations")
    return rows


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    return {line.split()[0].split(":")[-1] for line in lines if line.startswith("rimdet:spec:")}


def read_values(path):
    """Row name to a list of (corner, statistic, value, netlist)."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: not a values.csv (header {reader.fieldnames})")
            for number, record in enumerate(reader, 2):
                match = WHERE.match(record["where"] or "")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not match or not math.isfinite(value):
                    raise MeasurementError(f"{path}:{number}: cannot read {record}")
                statistic = match.group("statistic") or ("sample" if match.group("sample") else "corner")
                values.setdefault(record["row"], []).append(
                    (match.group("corner"), statistic, value, record["netlist"]))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def source(spec_folder, bench, netlist):
    """Model, RTL, schematic or extracted core, from the cells that the bench's runs simulated."""
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    for cells in sorted((spec_folder / bench).glob("*/cells.spice")):
        with open(cells) as stream:
            head = stream.read(4000)
        label = "model against the extracted core" if bench == "model" else "extracted core"
        return label if "extracted by Magic" in head else netlist
    return netlist


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = f"at most {number(high)}"
    if row.get("corners") and len(row["corners"]) == 1:
        text += f" at {row['corners'][0]}"
    for name, value in row.get("at", {}).items():
        text += f" {name}={number(value) if isinstance(value, (int, float)) else value}"
    return text + (" (stretch)" if row.get("stretch") else "")


def extreme(pairs, pick):
    """The least or greatest of (value, corner) pairs, with every corner that reaches it."""
    value = pick(value for value, _ in pairs)
    corners = sorted({corner for figure, corner in pairs if figure == value})
    every = len(corners) == len({corner for _, corner in pairs}) and len(corners) > 1
    return value, "every corner" if every else ", ".join(corners)


def summary(entries):
    """Least, typical and greatest figure, the first and last with their corners, and what the figures are."""
    statistic = entries[0][1]
    if any(entry[1] != statistic for entry in entries):
        raise MeasurementError(f"mixed statistics {sorted({entry[1] for entry in entries})}")
    if statistic == "3sigma":
        # two figures a corner: mean less 3 sigma, then mean plus 3 sigma
        corners = {}
        for corner, _, value, _ in entries:
            corners.setdefault(corner, []).append(value)
        if any(len(pair) != 2 for pair in corners.values()):
            raise MeasurementError("a 3sigma row without two figures at a corner")
        least = extreme([(min(pair), corner) for corner, pair in corners.items()], min)
        greatest = extreme([(max(pair), corner) for corner, pair in corners.items()], max)
        typical = sum(corners["tt"]) / 2 if "tt" in corners else None
        return least, typical, greatest, "mean less and plus 3 sigma, typical the mean"
    pairs = [(value, corner) for corner, _, value, _ in entries]
    typical_values = [value for corner, _, value, _ in entries if corner == "tt"]
    typical = min(typical_values) if typical_values else None
    if statistic == "sample":
        kind = f"each of {len(entries)} samples"
    elif statistic == "corner":
        kind = "no mismatch"
    else:
        kind = f"{statistic} of the samples"
    return extreme(pairs, min), typical, extreme(pairs, max), kind


def met(row, entries):
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return all(low <= value <= high for _, _, value, _ in entries)


def table(spec_folder, run, pending_path, root=ROOT):
    rows = read_rows(root)
    values = read_values(spec_folder / "values.csv")
    pending = read_pending(pending_path)
    lines = [BEGIN, f".. Generated from {run}, spec/values.csv. Do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 30 12 11 11 11 9 14", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Min", "     - Typical", "     - Max",
             "     - Unit", "     - Source and status"]
    for row in rows:
        entries = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        cells = [f"``{row['name']}``", row.get("about", ""), limit(row)]
        if entries:
            least, typical, greatest, kind = summary(entries)
            cells += [f"{number(least[0])} ({least[1]})", number(typical) if typical is not None else "",
                      f"{number(greatest[0])} ({greatest[1]})", row.get("unit", "")]
            status = "met" if met(row, entries) else "missed"
            if row["name"] in pending and status == "missed":
                status += ", open"
            cells.append(f"{source(spec_folder, bench, entries[0][3])}, {kind}, {status}")
        else:
            cells += ["", "", "", row.get("unit", ""),
                      "not measured in this run" + (", open" if row["name"] in pending else "")]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines += ["", END]
    return "\n".join(lines) + "\n"


def write_into(document, text):
    content = Path(document).read_text()
    start, stop = content.find(BEGIN), content.find(END)
    if start < 0 or stop < start:
        raise MeasurementError(f"{document}: no table markers")
    Path(document).write_text(content[:start] + text + content[stop + len(END) + 1:])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, which holds values.csv")
    parser.add_argument("--run", required=True, help="the run, as the document names it")
    parser.add_argument("--write", help="document whose marked table is replaced; stdout without it")
    parser.add_argument("--pending", default=ROOT / PENDING, help="pending list that marks open rows")
    options = parser.parse_args(argv)
    try:
        text = table(Path(options.spec), options.run, options.pending)
        if options.write:
            write_into(options.write, text)
        else:
            sys.stdout.write(text)
    except MeasurementError as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
