# ---------------------------------------------------------------------------
# fingers.py  extracted netlist with parallel fingers merged
# ---------------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as a device of its own,
# about thirteen times the schematic's count, and the simulator's time goes
# with it. Fingers that share all four nets, model, length and finger width
# are one transistor: they become one device with the widths summed and nf
# the finger count, and the diffusion areas and perimeters summed on the net
# that each lies on. m= is never used, because its copies would share one
# mismatch draw. Wiring capacitors, resistors, capacitors and every other
# line pass through unchanged.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
UNIT = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * UNIT[match.group(2)]


def parameters(words, line):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{word!r} is no parameter: {line}")
        values[key.lower()] = number(value)
    return values


def merge(text):
    """The netlist text with each group of parallel fingers as one device."""
    lines, groups, count = [], {}, 0

    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            lines.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = parameters(words[6:], line)
        missing = {"w", "l", "ad", "as", "pd", "ps"} - set(values)
        if missing:
            raise NetlistError(f"{words[0]} has no {', '.join(sorted(missing))}")
        count += 1

        # all four terminals on one net: a dummy that carries and loads nothing
        if drain == gate == source == body:
            continue

        fingers = values.get("nf", 1)
        width = values["w"] / fingers
        key = (model, gate, body, frozenset((drain, source)), round(values["l"], 6), round(width, 6))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": values["l"]}
            lines.append(key)
        group = groups[key]
        group["w"] += values["w"]
        group["nf"] += int(round(fingers))

        # diffusion by net, so a finger turned the other way adds to the right side
        same = drain == group["drain"]
        group["ad"] += values["ad"] if same else values["as"]
        group["as"] += values["as"] if same else values["ad"]
        group["pd"] += values["pd"] if same else values["ps"]
        group["ps"] += values["ps"] if same else values["pd"]

    if not count:
        raise NetlistError("the netlist holds no transistor")

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        model, gate, body = line[0], line[1], line[2]
        group = groups[line]
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                   f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']} "
                   f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(out), count, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path, help="netlist written by Magic's extraction")
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.source.read_text()
        merged, count, kept = merge(text)
    except OSError as error:
        print(f"fingers: {arguments.source}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"fingers: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {arguments.source.name} with its parallel fingers merged by r2r/fingers.py\n"
    arguments.target.write_text(header + merged)
    print(f"{arguments.target}: {count} transistors as {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
