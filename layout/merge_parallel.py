"""Merges the parallel fingers of an extracted netlist into one device with m = fingers."""

import re
import sys
from collections import defaultdict

from bench import spice

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    try:
        return spice.number(text)
    except spice.NumberError as error:
        raise NetlistError(str(error)) from None


def parameters(text):
    pairs = dict(item.split("=", 1) for item in text.split())
    for name in ("w", "l") + AREAS:
        if name not in pairs:
            raise NetlistError(f"device parameters lack {name}: {text!r}")
    if pairs.get("m", "1") != "1" or pairs.get("ng", "1") != "1":
        raise NetlistError(f"finger already merged: {text!r}")
    return {name: value(pairs[name]) for name in ("w", "l") + AREAS}


def joined(lines):
    """Netlist lines with SPICE continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(text):
    lines = joined(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    groups = defaultdict(list)
    order = []
    kept = []
    dropped = 0
    for line in lines:
        # Magic writes couplings below its threshold as zero.
        if line.startswith("C") and len(line.split()) == 4 and line.split()[3] in ("0", "0f", "0.0f"):
            continue

        match = MOS.match(line)
        if not match:
            if line.startswith(("X", "M")):
                raise NetlistError(f"unread device line: {line!r}")
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        sizes = parameters(rest)

        # Shorted dummies have no electrical effect.
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # Magic hands a finger whose drain and source are one net that net's whole Metal1 area as
        # one side's junction. Both sides of such a finger are drawn alike, so the smaller stands.
        if drain == source:
            sizes["ad"] = sizes["as"] = min(sizes["ad"], sizes["as"])
            sizes["pd"] = sizes["ps"] = min(sizes["pd"], sizes["ps"])

        # Drain and source swap freely, so the key holds them sorted and each finger's
        # areas follow its own orientation.
        first, second = sorted((drain, source))
        if drain != first:
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        key = (model, first, gate, second, bulk, round(sizes["l"] * 1e9))
        if key not in groups:
            order.append(key)
        groups[key].append(sizes)

    devices = []
    for index, key in enumerate(order):
        model, first, gate, second, bulk, _ = key
        fingers = groups[key]
        count = len(fingers)
        widths = {round(finger["w"] * 1e9) for finger in fingers}
        total = {name: sum(finger[name] for finger in fingers) for name in AREAS}
        if len(widths) == 1:
            width, multiple = fingers[0]["w"], count
        else:
            width, multiple = sum(finger["w"] for finger in fingers), 1
        # Areas are given for one of the m devices.
        each = {name: total[name] / multiple for name in AREAS}
        devices.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} w={width:.6g} l={fingers[0]['l']:.6g} "
            f"ad={each['ad']:.6g} as={each['as']:.6g} pd={each['pd']:.6g} ps={each['ps']:.6g} "
            f"m={multiple} pre_layout=0")

    ends = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    body = kept[:ends] + devices + kept[ends:]
    return "\n".join(body) + "\n", sum(len(group) for group in groups.values()), len(devices), dropped


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged, fingers, devices, dropped = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)
    print(f"{source}: {fingers} fingers into {devices} devices, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m layout.merge_parallel SOURCE TARGET")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
