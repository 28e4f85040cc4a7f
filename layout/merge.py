# fingers in parallel become one device with m; as, ad, ps and pd are averaged so that m times
# each is Magic's total, and each switch's nodes take the schematic's names c<k> and s<k>

import re
import sys
from collections import defaultdict

JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}
    found = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text.lower())
    return float(found[1]) * scale[found[2]]


def node(name):
    return name.rstrip("#").replace("#", "_")


def main(source, target):
    text = re.sub(r"\n\+", " ", open(source).read())
    ports, groups, capacitors = [], defaultdict(list), []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            d, g, s, b, model = map(node, words[1:6])
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:])}
            if "m" in values:
                raise SystemExit(f"{source}: already merged: {line}")
            swap = s < d
            if swap:
                d, s = s, d
                values = {SWAPPED.get(key, key): value for key, value in values.items()}
            groups[(model, values["w"], values["l"], d, g, s, b)].append(values)
        elif words[0][0] in "Cc":
            capacitors.append((node(words[1]), node(words[2]), words[3]))
    names = {}
    for model, w, l, d, g, s, b in groups:
        if model == "sg13_lv_nmos" and re.fullmatch(r"g\d+", g):
            cascode = {key[5] for key in groups if key[0] == "sg13_hv_nmos"} | {key[3] for key in groups if key[0] == "sg13_hv_nmos"}
            c, s = (d, s) if d in cascode else (s, d)
            names |= {c: "c" + g[1:], s: "s" + g[1:]}
    groups = {(model, w, l, *(names.get(net, net) for net in nets)): fingers for (model, w, l, *nets), fingers in groups.items()}
    capacitors = [(names.get(a, a), names.get(b, b), value) for a, b, value in capacitors]
    lines = ["* gumra_array, extracted by Magic finger by finger and merged by layout/merge.py",
             f".subckt gumra_array {' '.join(ports)}"]
    for n, ((model, w, l, d, g, s, b), fingers) in enumerate(sorted(groups.items())):
        sums = {key: sum(number(each.get(key, "0")) for each in fingers) / len(fingers) for key in JUNCTIONS}
        sizes = " ".join(f"{key}={sums[key]:.6g}" for key in JUNCTIONS)
        lines.append(f"X{n} {d} {g} {s} {b} {model} w={w} l={l} {sizes} m={len(fingers)}")
    lines += [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(capacitors)]
    lines += [".ends gumra_array", ""]
    open(target, "w").write("\n".join(lines))
    print(f"{target}: {len(groups)} devices from {sum(map(len, groups.values()))} fingers, {len(capacitors)} capacitors")


if __name__ == "__main__":
    main(*sys.argv[1:])
