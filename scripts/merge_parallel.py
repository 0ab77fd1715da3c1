"""Merge the parallel transistors of an extracted netlist into one instance with m each."""

import argparse
import re

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")


def number(word):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", word)
    return float(match[1]) * scale.get(match[2].lower(), 1)


def merge(text):
    groups = {}
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or line[0] not in "Xx" or not FET.fullmatch(words[5]):
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        multiple = number(values.pop("m", "1"))

        # drain and source are alike, so one orientation is kept for the key
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (model, drain, gate, source, body, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            kept.append(key)
        groups[key]["count"] += multiple
        for name in JUNCTION:
            groups[key]["sums"][name] += multiple * number(values.get(name, "0"))

    # junction areas and perimeters are per device, so the merged one takes their mean
    merged = []
    for index, item in enumerate(kept):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, body, width, length = item
        count = groups[item]["count"]
        junction = " ".join(f"{name}={groups[item]['sums'][name] / count:.6g}" for name in JUNCTION)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} {junction} w={width} l={length} m={count:g}")
    return "\n".join(merged) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args()
    with open(args.source) as source, open(args.target, "w") as target:
        target.write(merge(source.read()))
