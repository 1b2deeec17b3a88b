"""Results tables for the README and the datasheet, written from a signoff run's table.md.

The README's table sits between two marker lines and is replaced in place; the datasheet includes
doc/datasheet_results.rst, which this script writes whole.
"""
import argparse
import sys
from pathlib import Path

START = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def read_rows(path):
    rows = []
    lines = Path(path).read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:3] != ["Row", "Limit", "Worst"]:
        raise ValueError(f"{path}: not a signoff table (header {header})")
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: a row has {len(cells)} cells, not {len(header)}: {line[:60]}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def figure(row):
    if not row["Worst"]:
        return "no figure"
    unit = f" {row['Unit']}" if row["Unit"] else ""
    if row["Least"] and row["Greatest"] and row["Least"] != row["Greatest"]:
        return f"{row['Worst']}{unit} (range {row['Least']} to {row['Greatest']}, worst at {row['Where']})"
    return f"{row['Worst']}{unit} at {row['Where']}"


def markdown(rows, run):
    lines = [START, "", f"Run: {run}.", "", "| Row | Limit | Figure | Status |", "|---|---|---|---|"]
    lines += [f"| {row['Row']} | {row['Limit']} | {figure(row)} | {row['Status']} |" for row in rows]
    return "\n".join(lines + ["", END])


def restructured(rows, run):
    lines = [".. Written by tools/results_table.py from a signoff run's table; edit the generator, not this file.", "",
             f"Run: {run}.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             "     - Figure", "     - Status"]
    for row in rows:
        lines += [f"   * - {row['Row']}", f"     - {row['Limit']}", f"     - {figure(row)}", f"     - {row['Status']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the results tables from a signoff run")
    parser.add_argument("table", help="build/signoff/finmac/spec/table.md")
    parser.add_argument("--run", required=True, help="names the run, for example 'CI, .ci/run on a clean clone'")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet_results.rst")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.table)
        readme = Path(args.readme).read_text()
        if START not in readme or END not in readme:
            raise ValueError(f"{args.readme} has no results markers")
        head, rest = readme.split(START, 1)
        tail = rest.split(END, 1)[1]
        Path(args.readme).write_text(head + markdown(rows, args.run) + tail)
        Path(args.datasheet).write_text(restructured(rows, args.run))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
