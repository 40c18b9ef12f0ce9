#!/usr/bin/env python3
"""Add a margin column to a signoff specification table (build/signoff/NAME/spec/table.md)."""
import sys


def margin(limit, worst, least=None, greatest=None):
    value = float(worst)
    low = float(least) if least else value
    high = float(greatest) if greatest else value
    margins = []
    # A two-sided limit reads "at least A, at most B"; its margin is the nearer side over all values
    for part in limit.split(","):
        words = part.split()
        if len(words) != 3 or words[:2] not in (["at", "most"], ["at", "least"]):
            raise ValueError(f"unreadable limit '{limit}'")
        bound = float(words[2])
        margins.append(bound - high if words[1] == "most" else low - bound)
    return min(margins)


def convert(lines):
    rows = [line.rstrip("\n") for line in lines if line.strip()]
    if len(rows) < 2:
        raise ValueError("no table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise ValueError(f"unexpected header {header}")
    out = ["| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |",
           "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(expected):
            raise ValueError(f"row with {len(cells)} cells: {row}")
        name, limit, worst, unit, where, least, greatest, status = cells
        # Unmeasured rows keep an empty margin
        text = f"{margin(limit, worst, least, greatest):.3g}" if worst else ""
        out.append(f"| {name} | {limit} | {worst} | {text} | {unit} | {where} | {least} | {greatest} | {status} |")
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py TABLE.md")
    try:
        with open(sys.argv[1]) as handle:
            print("\n".join(convert(handle.readlines())))
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
