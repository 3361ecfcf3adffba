"""Writes the results tables of README.md and doc/datasheet.md from a sign-off run (make results)."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import rf  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CONFIGS = ("signoff/lna.limits.toml", "signoff/lna.toml")
DIFF_CONFIGS = ("signoff/lna_diff.limits.toml", "signoff/lna_diff.toml")
NETLISTS = {"extracted": "extracted", "schematic": "extracted lna_top, lna_bias on its schematic"}
# rows whose bench is not built yet, which the differential table shows as such
NOT_BUILT = "not built"
BANK_CODES = range(8)
BIAS_CODES = range(16)
MARK = "<!-- {name}: written by doc/results.py from {source}; edit the script, not the table -->"
END = "<!-- end of {name} -->"


class ResultsError(RuntimeError):
    pass


def rows(configs=CONFIGS):
    """Every [[spec]] row of the configuration, in its order."""
    found = []
    for name in configs:
        with open(ROOT / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def read_values(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: unreadable ({error.strerror or error})") from None
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ResultsError(f"{path}: not a values table with row, where, value, unit and netlist")
    return table


def worst(row, values):
    """The value nearest the row's limit, or the only one."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"{row['min']:g}{unit} min"
    else:
        text = f"{row['max']:g}{unit} max"
    return text + (", stretch" if row.get("stretch") else "")


def number(value):
    size = abs(value)
    digits = 4 if size < 0.1 else 3 if size < 10 else 2
    return f"{value:.{digits}f}"


def cells(row, table):
    """The worst figure at each corner, over its samples and bench parameters."""
    found, netlists = {}, set()
    for entry in table:
        if entry["row"] != row["name"]:
            continue
        corner = re.split(r"[ ,]", entry["where"], maxsplit=1)[0]
        if corner not in CORNERS:
            raise ResultsError(f"row {row['name']}: unknown corner in {entry['where']!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ResultsError(f"row {row['name']}: {entry['value']!r} at {entry['where']} is not a number") from None
        found.setdefault(corner, []).append(value)
        netlists.add(entry["netlist"])
    if not found:
        raise ResultsError(f"row {row['name']}: no value in the run")
    # mismatch samples run at tt alone
    wanted = row.get("corners", ("tt",) if "samples" in row else CORNERS)
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        raise ResultsError(f"row {row['name']}: no value at {', '.join(missing)}")
    unknown = netlists - set(NETLISTS)
    if unknown:
        raise ResultsError(f"row {row['name']}: netlist {', '.join(sorted(unknown))} is not known here")
    return {corner: worst(row, values) for corner, values in found.items()}, netlists


def table_lines(table, with_source):
    head = ["Row", "Limit", *CORNERS] + (["Source"] if with_source else [])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows():
        values, netlists = cells(row, table)
        text = [row["about"].removesuffix(", after trim"), limit_text(row)]
        text += [number(values[corner]) if corner in values else "" for corner in CORNERS]
        if with_source:
            bench = row["figure"].split(".")[0]
            source = "model" if bench == "model" else " and ".join(NETLISTS[name] for name in sorted(netlists))
            text.append(f"{source}, `{bench}`")
        lines.append("| " + " | ".join(text) + " |")
    return lines


def diff_table_lines(table, pending):
    """Every row of the differential configuration at the four corners, on the schematic."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Bench |", "|" + "---|" * (len(CORNERS) + 3)]
    for row in rows(DIFF_CONFIGS):
        bench = row["figure"].split(".")[0]
        if not any(entry["row"] == row["name"] for entry in table):
            # a stretch row gates nothing, so it is not pending itself but shares a pending row's figure
            shared = [other["name"] for other in rows(DIFF_CONFIGS)
                      if other["figure"] == row["figure"] and not other.get("stretch")] if row.get("stretch") else [row["name"]]
            if not any(f"lna_diff:spec:{name}" in pending for name in shared):
                raise ResultsError(f"row {row['name']}: no value in the run, and not pending")
            text = [NOT_BUILT] * len(CORNERS)
        else:
            values, netlists = cells(row, table)
            if netlists != {"schematic"}:
                raise ResultsError(f"row {row['name']}: run on {', '.join(sorted(netlists))}, not the schematic")
            text = [number(values[corner]) if corner in values else "" for corner in CORNERS]
        about = row["about"].removesuffix(", after trim")
        lines.append("| " + " | ".join([about, limit_text(row), *text, f"`{bench}`"]) + " |")
    return lines


def printed(spec, bench, corner, names):
    """Figures a bench printed at a corner, from its nominal run or, failing that, its first bench-parameter run."""
    folders = sorted(path for path in (spec / bench).glob(f"{corner}*")
                     if path.name == corner or re.fullmatch(rf"{corner}_[a-z]\w*_[-\d.]+", path.name))
    if not folders:
        raise ResultsError(f"{spec / bench}: no run at {corner}")
    return rf.read_printout(folders[0] / "run.log", names)


def power_lines(spec):
    lines = ["| Bias code | " + " | ".join(f"{corner} (mW)" for corner in CORNERS) + " | M1 at tt (mA) |",
             "|" + "---|" * (len(CORNERS) + 2)]
    power = {corner: printed(spec, "mirror", corner, [f"power_mw_{code}" for code in BIAS_CODES]) for corner in CORNERS}
    current = printed(spec, "mirror", "tt", [f"id_m1_ma_{code}" for code in BIAS_CODES])
    for code in BIAS_CODES:
        text = [str(code)] + [f"{power[corner][f'power_mw_{code}']:.2f}" for corner in CORNERS]
        lines.append("| " + " | ".join(text + [f"{current[f'id_m1_ma_{code}']:.2f}"]) + " |")
    return lines


def bank_lines(spec):
    lines = ["| Cap code | " + " | ".join(f"{corner} (GHz)" for corner in CORNERS) + " |", "|" + "---|" * (len(CORNERS) + 1)]
    names = [f"peak_ghz_{code}" for code in BANK_CODES]
    reach = ["centre_code", "reach_up_pct", "reach_down_pct", "coil_margin_pct"]
    peaks = {corner: printed(spec, "bank", corner, names + reach) for corner in CORNERS}
    for code in BANK_CODES:
        lines.append("| " + " | ".join([str(code)] + [f"{peaks[corner][f'peak_ghz_{code}']:.3f}" for corner in CORNERS]) + " |")
    for name, label in (("centre_code", "code nearest 2.44 GHz"), ("reach_up_pct", "reach above it, code 0 (%)"),
                        ("reach_down_pct", "reach below it, code 7 (%)"),
                        ("coil_margin_pct", "end codes' reach beyond 2.44 GHz (%)")):
        form = "{:.0f}" if name == "centre_code" else "{:.2f}"
        lines.append("| " + " | ".join([label] + [form.format(peaks[corner][name]) for corner in CORNERS]) + " |")
    return lines


def crossing_lines(spec):
    """The bank at the crossings of signoff/lna_reach.toml, where the tank sits lowest and highest."""
    with open(ROOT / "signoff" / "lna_reach.toml", "rb") as handle:
        crossings = tomllib.load(handle)["corner"]
    names = ["peak_ghz_0", "peak_ghz_7", "max_step_mhz", "min_step_mhz", "coil_margin_pct"]
    lines = ["| Crossing | Code 0 (GHz) | Code 7 (GHz) | Widest step (MHz) | Narrowest step (MHz) | Reach beyond 2.44 GHz (%) |",
             "|---|---|---|---|---|---|"]
    for corner in crossings:
        found = printed(spec, "bank", corner["name"], names)
        where = (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res {corner['res']}, "
                 f"cap {corner['cap']}")
        lines.append(f"| {where} | {found['peak_ghz_0']:.3f} | {found['peak_ghz_7']:.3f} | {found['max_step_mhz']:.1f} "
                     f"| {found['min_step_mhz']:.1f} | {found['coil_margin_pct']:.2f} |")
    return lines


def replace(text, name, lines, source, path):
    mark = MARK.format(name=name, source=source)
    pattern = re.compile(rf"<!-- {re.escape(name)}: written by doc/results\.py .*? -->\n.*?"
                         + re.escape(END.format(name=name)), re.S)
    block = "\n".join([mark, *lines, END.format(name=name)])
    new, count = pattern.subn(lambda _: block, text)
    if count != 1:
        raise ResultsError(f"{path}: {count} blocks named {name}, not one")
    return new


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "lna",
                        help="sign-off output folder, holding spec/values.csv and spec/BENCH/CORNER")
    parser.add_argument("--reach-run", type=Path, default=ROOT / "build" / "signoff" / "lna_reach",
                        help="output folder of signoff run signoff/lna_reach.toml")
    parser.add_argument("--label", required=True, help="the run, as the tables name it, such as the commit")
    parser.add_argument("--differential", action="store_true",
                        help="the README's differential table from signoff run signoff/lna_diff.toml")
    args = parser.parse_args(argv)
    if args.differential:
        run = ROOT / "build" / "signoff" / "lna_diff"
        table = read_values(run / "spec" / "values.csv")
        pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
        readme = ROOT / "README.md"
        source = f"signoff run signoff/lna_diff.toml at {args.label}, schematic"
        readme.write_text(replace(readme.read_text(), "diff_results", diff_table_lines(table, pending), source, readme))
        return
    spec = args.run / "spec"
    crossings = crossing_lines(args.reach_run / "spec")
    table = read_values(spec / "values.csv")
    source = f"signoff run signoff/lna.toml at {args.label}"

    # everything is read before a file is written, so a fault changes nothing
    readme = ROOT / "README.md"
    sheet = ROOT / "doc" / "datasheet.md"
    readme_text = replace(readme.read_text(), "results", table_lines(table, False), source, readme)
    sheet_text = sheet.read_text()
    for name, lines in (("performance", table_lines(table, True)), ("power", power_lines(spec)),
                        ("bank", bank_lines(spec))):
        sheet_text = replace(sheet_text, name, lines, source, sheet)
    reach_source = f"signoff run signoff/lna_reach.toml at {args.label}"
    readme_text = replace(readme_text, "crossings", crossings, reach_source, readme)
    sheet_text = replace(sheet_text, "crossings", crossings, reach_source, sheet)
    readme.write_text(readme_text)
    sheet.write_text(sheet_text)


if __name__ == "__main__":
    try:
        main()
    except (ResultsError, rf.RFError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
