"""Merge the parallel MOS fingers of a flat extracted subcircuit into one instance per device."""
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# Summed keys and the unit they are written in
SUMMED = {"w": ("u", 1e-6), "as": ("p", 1e-12), "ad": ("p", 1e-12), "ps": ("u", 1e-6), "pd": ("u", 1e-6)}


class Garbled(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise Garbled(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(text):
    """SPICE lines with their continuations joined, and the line number where each starts."""
    joined = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise Garbled(f"line {count}: a continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([count, line.rstrip()])
    return joined


class Finger:
    def __init__(self, count, words):
        where = f"line {count}"
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if any("=" not in word for word in words[split:]):
            raise Garbled(f"{where}: a parameter of {words[0]} has no value")
        self.name, self.model = words[0], words[split - 1]
        if not MOS_MODEL.fullmatch(self.model):
            raise Garbled(f"{where}: {self.name} has words between its model and its parameters")
        self.nodes = words[1:split - 1]
        if len(self.nodes) != 4:
            raise Garbled(f"{where}: {self.name} has {len(self.nodes)} nodes where a MOS has 4")
        self.keys = [word.split("=", 1)[0].lower() for word in words[split:]]
        self.raw = dict(zip(self.keys, (word.split("=", 1)[1] for word in words[split:])))
        for key in ("w", "l"):
            if key not in self.raw:
                raise Garbled(f"{where}: {self.name} has no {key}")
        self.values = {key: number(self.raw[key], where) for key in (*SUMMED, "l", "ng") if key in self.raw}
        self.fingers = round(self.values.get("ng", 1))
        if self.fingers < 1 or self.fingers != self.values.get("ng", 1):
            raise Garbled(f"{where}: {self.name} has ng={self.raw['ng']}")

    def group(self):
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        others = tuple(sorted((key, value.lower()) for key, value in self.raw.items()
                              if key not in SUMMED and key not in ("l", "ng")))
        return self.model.lower(), gate, bulk, frozenset((drain, source)), round(self.values["l"] / 1e-12), others


def merged(fingers):
    """One instance line for a group of parallel fingers, named and wired as the first."""
    first = fingers[0]
    totals = {"w": sum(finger.values["w"] for finger in fingers), "ng": sum(finger.fingers for finger in fingers)}
    for key in ("ad", "pd", "as", "ps"):
        given = [key in finger.values for finger in fingers]
        if any(given) and not all(given):
            raise Garbled(f"{first.name}: some fingers of its device give {key} and others do not")
    # A finger drawn the other way round brings its drain junction to the merged source
    for finger in fingers:
        forward = finger.nodes[0].lower() == first.nodes[0].lower()
        for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
            if (drain_key in finger.values) != (source_key in finger.values):
                raise Garbled(f"{finger.name}: gives one of {drain_key} and {source_key} without the other")
            if drain_key in finger.values:
                near, far = (drain_key, source_key) if forward else (source_key, drain_key)
                totals[near] = totals.get(near, 0.0) + finger.values[drain_key]
                totals[far] = totals.get(far, 0.0) + finger.values[source_key]
    keys = list(first.keys)
    if "ng" not in keys:
        keys.insert(keys.index("l") + 1, "ng")
    words = [first.name, *first.nodes, first.model]
    for key in keys:
        if key == "ng":
            words.append(f"ng={totals['ng']}")
        elif key in SUMMED:
            suffix, unit = SUMMED[key]
            words.append(f"{key}={totals[key] / unit:.6g}{suffix}")
        else:
            words.append(f"{key}={first.raw[key]}")
    return " ".join(words)


def merge(text, source):
    lines, groups, inside, seen, counts = [], {}, None, 0, [0, 0]
    for count, line in statements(text):
        words = line.split()
        if count == 1 and line.startswith("*"):
            continue
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise Garbled(f"line {count}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise Garbled(f"line {count}: .subckt without a name")
            inside, seen = words[1], seen + 1
            lines.append(line)
        elif head == ".ends":
            if not inside:
                raise Garbled(f"line {count}: .ends outside a subcircuit")
            for place, fingers in groups.values():
                if len(fingers) > 1:
                    lines[place] = merged(fingers)
            counts[0] += sum(len(fingers) for place, fingers in groups.values())
            counts[1] += len(groups)
            groups, inside = {}, None
            lines.append(line)
        elif head.startswith("."):
            lines.append(line)
        elif not inside:
            raise Garbled(f"line {count}: element {words[0]} outside a subcircuit")
        elif head[0] == "x" and any(MOS_MODEL.fullmatch(word) for word in words[1:]):
            finger = Finger(count, words)
            key = finger.group()
            if key not in groups:
                groups[key] = [len(lines), []]
                lines.append(line)
            groups[key][1].append(finger)
        elif head[0] in "xrc":
            if len(words) < 4:
                raise Garbled(f"line {count}: {words[0]} has too few fields")
            if head[0] in "rc" and "=" not in words[3]:
                number(words[3], f"line {count}")
            lines.append(line)
        else:
            raise Garbled(f"line {count}: {words[0]} is no MOS, subcircuit, resistor or capacitor")
    if inside:
        raise Garbled(f".subckt {inside} has no .ends")
    if not seen:
        raise Garbled("no .subckt")
    header = f"* Generated by scripts/merge_fingers.py from {source}, with parallel MOS fingers merged"
    return "\n".join([header, *lines, ""]), counts


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = map(Path, arguments)
    try:
        text, (before, after) = merge(source.read_text(), source)
    except (OSError, Garbled) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    print(f"wrote {target}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
