#!/usr/bin/env python3
"""Production trim of the eight ranges: fit, trimmed charge and boundary mismatch."""
import csv
import math
import os
import sys
import tempfile

RANGES = range(8)
BOUNDARIES = range(7)
LIGHTS = ("steady", "led")
TABLE_COLUMNS = ("range", "slope_v_per_pc", "offset_v")


class TrimError(Exception):
    pass


# Reading

def read_csv(path, columns):
    if not os.path.isfile(path):
        raise TrimError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle, skipinitialspace=True)
        if not reader.fieldnames:
            raise TrimError(f"{path}: empty file")
        header = [name.strip() for name in reader.fieldnames]
        missing = [name for name in columns if name not in header]
        if missing:
            raise TrimError(f"{path}: missing column {', '.join(missing)}")
        reader.fieldnames = header
        rows = []
        for row in reader:
            if not any((value or "").strip() for key, value in row.items() if key is not None):
                continue
            rows.append((reader.line_num, row))
    if not rows:
        raise TrimError(f"{path}: no records")
    return rows


def number(path, line, row, column):
    text = (row.get(column) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{path} line {line}: non-numeric {column} '{text}'") from None
    if not math.isfinite(value):
        raise TrimError(f"{path} line {line}: non-finite {column} '{text}'")
    return value


def integer(path, line, row, column, allowed, what):
    text = (row.get(column) or "").strip()
    try:
        value = int(text)
    except ValueError:
        kind = "non-integer" if text.lstrip("+-").replace(".", "", 1).isdigit() else "non-numeric"
        raise TrimError(f"{path} line {line}: {kind} {column} '{text}'") from None
    if value not in allowed:
        raise TrimError(f"{path} line {line}: unknown {what} {value} (not {allowed[0]} to {allowed[-1]})")
    return value


def read_frames(path, columns=("range", "charge_pc", "out_v")):
    frames = []
    for line, row in read_csv(path, columns):
        frame = {"range": integer(path, line, row, "range", RANGES, "range")}
        for column in columns[1:]:
            frame[column] = number(path, line, row, column)
        frames.append(frame)
    return frames


def check_slope(slope, where):
    if not math.isfinite(slope) or slope == 0.0:
        raise TrimError(f"{where}: slope {slope!r} is zero or not finite")


def read_table(path):
    table = {}
    for line, row in read_csv(path, TABLE_COLUMNS):
        index = integer(path, line, row, "range", RANGES, "range")
        if index in table:
            raise TrimError(f"{path} line {line}: range {index} given twice")
        slope = number(path, line, row, "slope_v_per_pc")
        check_slope(slope, f"{path} line {line}")
        table[index] = (slope, number(path, line, row, "offset_v"))
    missing = [str(index) for index in RANGES if index not in table]
    if missing:
        raise TrimError(f"{path}: no row for range {', '.join(missing)}")
    return table


# Fit

def fit(frames):
    """Least squares of out_v = offset_v + slope_v_per_pc x charge_pc for each range."""
    table = {}
    for index in RANGES:
        points = [(frame["charge_pc"], frame["out_v"]) for frame in frames if frame["range"] == index]
        charges = {charge for charge, _ in points}
        if len(charges) < 2:
            raise TrimError(f"range {index} has {len(charges)} distinct charge(s), the fit needs two")
        count = len(points)
        mean_charge = math.fsum(charge for charge, _ in points) / count
        mean_out = math.fsum(out for _, out in points) / count
        spread = math.fsum((charge - mean_charge) * (charge - mean_charge) for charge, _ in points)
        covariance = math.fsum((charge - mean_charge) * (out - mean_out) for charge, out in points)
        slope = covariance / spread if spread > 0.0 else math.inf
        check_slope(slope, f"range {index}")
        offset = mean_out - slope * mean_charge
        if not math.isfinite(offset):
            raise TrimError(f"range {index}: offset {offset!r} is not finite")
        table[index] = (slope, offset)
    return table


def trimmed_charge(table, index, out_v):
    slope, offset = table[index]
    return (out_v - offset) / slope


# Boundary mismatch

def boundary_pairs(path):
    """Both sides of every boundary for every light in the file, as {(light, boundary): {range: out_v}}."""
    rows = read_csv(path, ("boundary", "range", "charge_pc", "out_v"))
    pairs = {}
    for line, row in rows:
        boundary = integer(path, line, row, "boundary", BOUNDARIES, "boundary")
        index = integer(path, line, row, "range", RANGES, "range")
        number(path, line, row, "charge_pc")
        out_v = number(path, line, row, "out_v")
        light = (row.get("light") or "").strip() or "steady"
        if light not in LIGHTS:
            raise TrimError(f"{path} line {line}: unknown light '{light}' (steady or led)")
        if index not in (boundary, boundary + 1):
            raise TrimError(f"{path} line {line}: range {index} is not a side of boundary {boundary}")
        sides = pairs.setdefault((light, boundary), {})
        if index in sides:
            raise TrimError(f"{path} line {line}: boundary {boundary} range {index} {light} light given twice")
        sides[index] = out_v
    for light in sorted({light for light, _ in pairs}):
        for boundary in BOUNDARIES:
            sides = pairs.get((light, boundary), {})
            for index in (boundary, boundary + 1):
                if index not in sides:
                    raise TrimError(f"{path}: boundary {boundary} lacks its range {index} frame with {light} light")
    return pairs


def mismatch(table, pairs):
    """Worst |Q_b / Q_b+1 - 1| in percent, with the boundary and light where it occurs."""
    worst = None
    for light in LIGHTS:
        for boundary in BOUNDARIES:
            if (light, boundary) not in pairs:
                continue
            sides = pairs[(light, boundary)]
            lower = trimmed_charge(table, boundary, sides[boundary])
            upper = trimmed_charge(table, boundary + 1, sides[boundary + 1])
            if upper == 0.0:
                raise TrimError(f"boundary {boundary}, {light} light: range {boundary + 1} reads zero charge")
            value = abs(lower / upper - 1.0) * 100.0
            if worst is None or value > worst[0]:
                worst = (value, boundary, light)
    return worst


# Writing

def write_csv(path, header, rows):
    """Write through a file beside the target, so that a failed run leaves no output."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(rows)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def command_fit(records, table_path):
    table = fit(read_frames(records))
    write_csv(table_path, TABLE_COLUMNS,
              [(index, f"{table[index][0]:.10g}", f"{table[index][1]:.10g}") for index in RANGES])


def command_charge(table_path, records, out_path):
    table = read_table(table_path)
    rows = read_csv(records, ("range", "out_v"))
    header = [name for name in rows[0][1] if name is not None and name != "charge_trimmed_pc"]
    output = []
    for line, row in rows:
        index = integer(records, line, row, "range", RANGES, "range")
        charge = trimmed_charge(table, index, number(records, line, row, "out_v"))
        output.append([row[name] for name in header] + [f"{charge:.10g}"])
    write_csv(out_path, header + ["charge_trimmed_pc"], output)


def command_mismatch(table_path, records):
    table = read_table(table_path)
    value, boundary, light = mismatch(table, boundary_pairs(records))
    print(f"mismatch_pct = {value:.6g}")
    print(f"worst at boundary {boundary} between ranges {boundary} and {boundary + 1} with {light} light")


USAGE = """usage: trim.py fit RECORDS.csv TABLE.csv
       trim.py charge TABLE.csv RECORDS.csv OUT.csv
       trim.py mismatch TABLE.csv RECORDS.csv"""

COMMANDS = {"fit": (command_fit, 2), "charge": (command_charge, 3), "mismatch": (command_mismatch, 2)}


def main(argv):
    if len(argv) < 1 or argv[0] not in COMMANDS or len(argv) - 1 != COMMANDS[argv[0]][1]:
        print(USAGE, file=sys.stderr)
        return 2
    command, _ = COMMANDS[argv[0]]
    try:
        command(*argv[1:])
    except (TrimError, OSError, csv.Error) as error:
        print(f"trim.py {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
