"""Extracted netlist with parallel fingers as one device, shorted dummies left out and small couplings grounded."""
import argparse
import re
import sys

GROUND = "VSS"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


class NetlistError(Exception):
    pass


def value(text, line):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"line {line}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def ground_small(lines, below, keep):
    """Couplings under BELOW farads, but for those that touch a net in KEEP, become
    capacitors from each of their two nets to the ground net, so that every net keeps
    its total capacitance."""
    out = []
    moved = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0][0] in "Cc" and not words[0].startswith("."):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
            farads = value(words[3], number)
            if farads < below and not keep & set(words[1:3]):
                for net in words[1:3]:
                    if net != GROUND:
                        moved[net] = moved.get(net, 0.0) + farads
                continue
        if words and words[0].lower() == ".ends":
            out += ["Cground%d %s %s %.6g\n" % (index, net, GROUND, farads)
                    for index, (net, farads) in enumerate(moved.items())]
            moved = {}
        out.append(line)
    return out


def merge(lines):
    """Lines of one netlist in, lines out. MOS fingers in parallel (the same gate, bulk
    and length, and the same pair of source and drain in either order) become one
    device whose width, finger count and junction areas and perimeters are the sums."""
    out = []
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Xx":
            if words and words[0].lower() == ".ends":
                out += [finish(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        plain = [w for w in words if "=" not in w]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        model = plain[-1]
        if model == "cap_cmim" and len(plain) == 4 and plain[1] == plain[2]:
            continue
        if model not in MOS:
            out.append(line)
            continue
        if len(plain) != 6:
            raise NetlistError(f"line {number}: a MOS needs four nodes: {line.strip()}")
        drain, gate, source, bulk = plain[1:5]
        if drain == gate == source == bulk:
            continue
        key = (model, tuple(sorted((drain, source))), gate, bulk, params.get("l"))
        if key not in groups:
            groups[key] = {"name": plain[0], "nodes": (drain, gate, source, bulk), "model": model,
                           "l": params.get("l"), "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0, "rest": {}}
            order.append(key)
        group = groups[key]
        if "w" not in params or "l" not in params:
            raise NetlistError(f"line {number}: a MOS needs w and l: {line.strip()}")
        group["w"] += value(params["w"], number)
        group["ng"] += int(params.get("ng", "1"))
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2])
        for name in ("ad", "as", "pd", "ps"):
            if name in params:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
                group[other] += value(params[name], number)
        group["rest"].update({k: v for k, v in params.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")})
    if groups:
        raise NetlistError("a MOS outside a .subckt")
    return out


def finish(group):
    drain, gate, source, bulk = group["nodes"]
    fields = [group["name"], drain, gate, source, bulk, group["model"],
              "w=%.6gu" % (group["w"] * 1e6), "l=" + group["l"], "ng=%d" % group["ng"],
              "ad=%.6gp" % (group["ad"] * 1e12), "as=%.6gp" % (group["as"] * 1e12),
              "pd=%.6gu" % (group["pd"] * 1e6), "ps=%.6gu" % (group["ps"] * 1e6)]
    fields += ["%s=%s" % item for item in group["rest"].items()]
    return " ".join(fields) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--ground-below", type=float, default=0.0,
                        help="couplings under this many farads go to ground")
    parser.add_argument("--keep", default="", help="nets, with commas, whose couplings all stay")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        if any(line.lstrip().startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        out = merge(lines)
        if args.ground_below > 0:
            out = ground_small(out, args.ground_below, set(filter(None, args.keep.split(","))))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {args.extracted}: {error}")
    with open(args.merged, "w") as handle:
        handle.writelines(out)
    devices = sum(1 for line in lines if line[:1] in "Xx")
    kept = sum(1 for line in out if line[:1] in "Xx")
    couplings = sum(1 for line in out if line[:2] == "Cw")
    print(f"merge_fingers: {devices} devices in, {kept} out, {couplings} couplings kept")


if __name__ == "__main__":
    main(sys.argv)
