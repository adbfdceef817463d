"""Core netlist for simulation: Magic's capacitance extraction with parallel fingers as one instance.

Magic extracts every finger of a multi-finger transistor as a transistor of its own, which more
than doubles the devices of the core and the time of every transient bench. Fingers in parallel
(same terminals, model, width and length) become one instance of one finger with m copies. The
model is still binned on the finger's width, and mult, which the kit's mismatch term divides by,
makes the single draw as large as that of the whole group. Nets inside a block keep Magic's
flat names, such as xgyrp.x, which ngspice reaches as xdut.xcore.xgyrp.x like the schematic's.
"""

import argparse
import re


def read_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckt_ports(schematic, name):
    for line in read_lines(schematic):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise SystemExit(f"no .subckt {name} in {schematic}")


def parse_device(line):
    fields = line.split()
    terminals = fields[1:5]
    model = fields[5]
    params = {}
    for field in fields[6:]:
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return fields[0], terminals, model, params


def number(text):
    return float(re.match(r"[-+0-9.eE]+", text).group(0))


def merge(lines):
    groups = {}
    order = []
    others = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and "fet" in fields[5]:
            name, (drain, gate, source, body), model, params = parse_device(line)
            if "m" in params and number(params["m"]) != 1:
                raise SystemExit(f"unexpected multiplier on {name}")
            key = (model, gate, body, tuple(sorted((drain, source))), params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                               "body": body, "model": model, "w": number(params["w"]),
                               "l": params["l"], "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0,
                               "ps": 0.0}
                order.append(key)
            group = groups[key]
            flipped = drain != group["drain"]
            group["nf"] += 1
            for mine, theirs in (("ad", "as"), ("pd", "ps")):
                first, second = (theirs, mine) if flipped else (mine, theirs)
                group[first] += number(params.get(mine, "0"))
                group[second] += number(params.get(theirs, "0"))
        else:
            others.append(line)

    devices = []
    for key in order:
        g = groups[key]
        devices.append(
            f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['body']} {g['model']}"
            f" w={g['w']:.6g} l={g['l']} ad={g['ad'] / g['nf']:.6g} as={g['as'] / g['nf']:.6g}"
            f" pd={g['pd'] / g['nf']:.6g} ps={g['ps'] / g['nf']:.6g} m={g['nf']} mult={g['nf']}")
    return devices, others


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic_netlist")
    parser.add_argument("schematic")
    parser.add_argument("--cell", default="betal_core")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    lines = read_lines(args.magic_netlist)
    body = []
    inside = False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if fields[1] not in (args.cell, args.cell + "_flat"):
                raise SystemExit(f"{args.magic_netlist} holds {fields[1]}, not {args.cell}")
            inside = True
            continue
        if fields and fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields and not line.startswith("*"):
            body.append(line)

    devices, others = merge(body)
    ports = subckt_ports(args.schematic, args.cell)
    with open(args.output, "w") as out:
        out.write(f"* {args.cell}: Magic's capacitance extraction, fingers merged by betal.merge_core\n")
        out.write(f".subckt {args.cell} {' '.join(ports)}\n")
        for line in devices + others:
            out.write(line + "\n")
        out.write(".ends\n")


if __name__ == "__main__":
    main()
