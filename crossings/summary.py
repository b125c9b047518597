"""Markdown tables of the crossing and mismatch runs, from the spec folders that `signoff sim` leaves."""

import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>\w[\w.+-]*(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+)|, (?P<statistic>\S+) of (?P<count>\d+) samples)?")
STATUSES = ("met", "missed", "measured", "not measured")


class SummaryError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    values: list = dataclasses.field(default_factory=list)

    @property
    def bounds(self):
        return parse_limit(self.limit)

    def outside(self, value):
        low, high = self.bounds
        return (low is not None and value < low) or (high is not None and value > high)

    def margin(self, value):
        low, high = self.bounds
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins, default=0.0)


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SummaryError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SummaryError(f"{what} is not finite: {text!r}")
    return value


def parse_limit(text):
    """(least, most) from signoff's limit text, None where there is no bar."""
    if text == "no limit":
        return None, None
    bars = {"least": None, "most": None}
    for part in text.split(", "):
        found = re.fullmatch(r"at (least|most) (\S+)", part)
        if not found or bars[found[1]] is not None:
            raise SummaryError(f"limit not understood: {text!r}")
        bars[found[1]] = _number(found[2], f"limit {text!r}")
    return bars["least"], bars["most"]


def parse_where(text):
    """(corner with its changed conditions, sample seed or None, statistic or None)."""
    found = WHERE.fullmatch(text)
    if not found:
        raise SummaryError(f"place not understood: {text!r}")
    return found["corner"], found["sample"] and int(found["sample"]), found["statistic"]


def _split_table_line(line, number, path):
    if not (line.startswith("| ") and line.endswith(" |")):
        raise SummaryError(f"{path}:{number}: not a table line")
    cells = re.split(r"(?<!\\) \| ", line[2:-2])
    cells = [cell.replace(r"\|", "|").strip() for cell in cells]
    if len(cells) != len(TABLE_HEADER):
        raise SummaryError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells, got {len(cells)}")
    return cells


def read_spec(folder):
    """The rows of one spec folder, each with its values, checked against each other."""
    folder = Path(folder)
    table_path, values_path = folder / "table.md", folder / "values.csv"
    lines = table_path.read_text().rstrip("\n").split("\n")
    if len(lines) < 2 or _split_table_line(lines[0], 1, table_path) != TABLE_HEADER:
        raise SummaryError(f"{table_path}: no table of rows")
    if lines[1].replace(" ", "") != "|---" * len(TABLE_HEADER) + "|":
        raise SummaryError(f"{table_path}:2: no header rule")

    groups = []
    with open(values_path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise SummaryError(f"{values_path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise SummaryError(f"{values_path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
            name, where, value, unit, _ = fields
            parse_where(where)
            if not groups or groups[-1][0] != name:
                groups.append((name, unit, []))
            groups[-1][2].append((where, _number(value, f"{values_path}:{number}")))

    rows = []
    for number, line in enumerate(lines[2:], 3):
        about, limit, worst, unit, where, least, greatest, status = _split_table_line(line, number, table_path)
        if not status.startswith(STATUSES):
            raise SummaryError(f"{table_path}:{number}: status not understood: {status!r}")
        parse_limit(limit)
        if status.startswith("not measured"):
            rows.append(Row("", about, limit, unit, status))
            continue
        if not groups:
            raise SummaryError(f"{table_path}:{number}: {about!r} has no values in {values_path}")
        name, value_unit, values = groups.pop(0)
        row = Row(name, about, limit, unit, status, values)
        if value_unit != unit:
            raise SummaryError(f"{table_path}:{number}: unit {unit!r} against {value_unit!r} in {values_path}")
        numbers = [value for _, value in values]
        chosen = min(values, key=lambda pair: row.margin(pair[1]))
        expected = [f"{chosen[1]:.5g}", chosen[0], f"{min(numbers):.5g}", f"{max(numbers):.5g}"]
        if [worst, where, least, greatest] != expected:
            raise SummaryError(f"{table_path}:{number}: {about!r} does not agree with its values in {values_path}")
        rows.append(row)
    if groups:
        raise SummaryError(f"{values_path}: values of {groups[0][0]!r} belong to no row of {table_path}")
    return rows


def _entries(config, key, root=None):
    """The [[key]] tables of a signoff configuration and of the files that it includes."""
    config = Path(config)
    root = Path.cwd() if root is None else root
    with open(config, "rb") as stream:
        entries = tomllib.load(stream)
    found = []
    included = entries.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += _entries(root / path, key, root)
    return found + entries.get(key, [])


def corners_of(config):
    return {corner["name"]: corner for corner in _entries(config, "corner")}


def stated_corners(config):
    """{row: corners} for the rows held at fewer corners than the included configuration has."""
    with open(config, "rb") as stream:
        own = {corner["name"] for corner in tomllib.load(stream).get("corner", [])}
    base = set(corners_of(config)) - own
    return {row["name"]: row["corners"] for row in _entries(config, "spec") if not base <= set(row.get("corners", base))}


def corner_table(config, names):
    known = corners_of(config)
    lines = ["| Corner | Process | Temperature | VDD | Resistors and capacitors |", "|---" * 5 + "|"]
    for name in names:
        base = name.split(" ")[0]
        if base not in known:
            raise SummaryError(f"{config} has no corner {base!r}")
        corner = known[base]
        vdd = dict(part.split("=", 1) for part in name.split(" ")[1:]).get("vdd", corner["vdd"])
        passives = corner.get("res", "typ")
        lines.append(f"| {name} | {corner['process']} | {corner['temp']} C | {vdd} V | {passives} |")
    return lines


def _format(value):
    return f"{value:.4g}"


def _label(row):
    return row.about + (f" ({row.unit})" if row.unit else "")


def _status_word(row):
    return row.status.replace(" on the schematic", "")


def crossings_table(folders, stated=None):
    stated = stated or {}
    runs = []
    for folder in folders:
        rows = read_spec(folder)
        ran = {parse_where(where)[0] for row in rows for where, _ in row.values}
        runs += [(row, ran) for row in rows]
    corners = list(dict.fromkeys(parse_where(where)[0] for row, _ in runs for where, _ in row.values))
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status |", "|---" * (len(corners) + 3) + "|"]
    for row, ran in runs:
        cells = []
        for corner in corners:
            found = [value for where, value in row.values if parse_where(where)[0] == corner]
            if found:
                cells.append(", ".join(_format(value) + " (missed)" * row.outside(value) for value in found))
            else:
                cells.append("no value" if corner in ran else "not run")
        status = _status_word(row)
        if row.name in stated:
            status += f" (row stated at {', '.join(stated[row.name])})"
        lines.append("| " + " | ".join([_label(row), row.limit, *cells, status]) + " |")
    return lines


def mismatch_table(folders):
    rows = [row for folder in folders for row in read_spec(folder)]
    lines = ["| Row | Limit | Corner | Samples | Mean | Sigma | Least | Greatest | Status |", "|---" * 9 + "|"]
    for row in rows:
        if row.status.startswith("not measured"):
            lines.append("| " + " | ".join([_label(row), row.limit, "", "", "", "", "", "", row.status]) + " |")
            continue
        by_corner = {}
        for where, value in row.values:
            corner, sample, statistic = parse_where(where)
            if sample is None and statistic is None:
                raise SummaryError(f"{row.name} at {where} is no mismatch sample")
            by_corner.setdefault(corner, {"samples": {}, "statistic": []})
            if statistic:
                by_corner[corner]["statistic"].append((statistic, int(WHERE.fullmatch(where)["count"]), value))
            elif sample in by_corner[corner]["samples"]:
                raise SummaryError(f"{row.name}: sample {sample} at {corner} appears twice")
            else:
                by_corner[corner]["samples"][sample] = value
        for corner, found in by_corner.items():
            numbers = list(found["samples"].values())
            if numbers:
                spread = statistics.stdev(numbers) if len(numbers) > 1 else float("nan")
                cells = [str(len(numbers)), _format(statistics.fmean(numbers)), _format(spread),
                         _format(min(numbers)), _format(max(numbers))]
            else:
                kinds = {(statistic, count) for statistic, count, _ in found["statistic"]}
                if len(kinds) != 1:
                    raise SummaryError(f"{row.name} at {corner} mixes statistics")
                (statistic, count), = kinds
                numbers = [value for _, _, value in found["statistic"]]
                cells = [str(count), "", "", _format(min(numbers)), _format(max(numbers))]
                corner = f"{corner}, {statistic}"
            outside = sum(row.outside(number) for number in numbers)
            status = "measured" if row.bounds == (None, None) else f"missed by {outside} of {len(numbers)}" if outside else "met"
            lines.append("| " + " | ".join([_label(row), row.limit, corner, *cells, status]) + " |")
    return lines


def failures(log_paths):
    """The lines of `signoff sim` output that report a row not met or not measured."""
    found = []
    for path in log_paths:
        for line in Path(path).read_text().split("\n"):
            if re.match(r"row \S+, (missed|not measured)", line):
                found.append(line.strip())
    return found


def source(config):
    """Where the figures come from: the drawn cells of the configuration are simulated extracted."""
    if config is None:
        return "The configuration was not given, so where the figures come from is not stated."
    drawn = [cell["name"] for cell in _entries(config, "cell") if cell.get("layout")]
    if not drawn:
        return "Figures come from the schematic."
    return f"Figures come from the extracted layout of {', '.join(drawn)} and the schematic of every other block."


def document(kind, folders, commit, logs=(), config=None):
    title = {"crossings": "Crossings", "mismatch": "Mismatch at the extremes"}[kind]
    lines = [f"# {title}", "",
             f"Generated by crossings/summary.py from the spec folders of `signoff sim` ({', '.join(map(str, folders))}), "
             f"run on commit {commit}. {source(config)}", ""]
    if kind == "crossings":
        lines += crossings_table(folders, stated_corners(config) if config else {})
    else:
        lines += mismatch_table(folders)
    if config is not None:
        names = list(dict.fromkeys(parse_where(where)[0] for folder in folders for row in read_spec(folder)
                                   for where, _ in row.values))
        lines += [""] + corner_table(config, names)
    problems = failures(logs)
    if problems:
        lines += ["", "Rows not met or not measured, as `signoff sim` reported them:", ""]
        lines += [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "mismatch"])
    parser.add_argument("folders", nargs="+", type=Path, help="spec folders of signoff sim runs")
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated")
    parser.add_argument("--log", action="append", default=[], type=Path, help="output of signoff sim")
    parser.add_argument("--config", type=Path, help="configuration whose corners the table names")
    parser.add_argument("--output", "-o", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = document(arguments.kind, arguments.folders, arguments.commit, arguments.log, arguments.config)
    except (OSError, SummaryError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
