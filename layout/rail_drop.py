import argparse
import re
from collections import defaultdict
from pathlib import Path

# mirror drains by group in the extracted netlist (xbank/s3 becomes xbank_s3)
GROUPS = {"master": "master", "srep": "replica", **{f"s{output}": f"o{output}" for output in range(8)}}


def mirror_sources(netlist):
    """{group: [supply pieces at the sources of its mirror fingers]} from a flat rc netlist.

    A mirror finger is the one device with its gate on isum between a supply piece and a group's mid node.
    """
    found = defaultdict(list)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, _body, model = words[1:6]
        if model != "sky130_fd_pr__pfet_01v8_lvt" or not gate.startswith("isum"):
            continue
        for mid, supply in ((drain, source), (source, drain)):
            match = re.match(r"xbank_(master|srep|s\d)(__|$)", mid)
            if match and supply.startswith("vdd"):
                found[GROUPS[match[1]]].append(supply)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("bench")
    parser.add_argument("deck")
    args = parser.parse_args()

    found = mirror_sources(args.netlist)
    outputs = [f"o{output}" for output in range(8)]
    missing = [group for group in outputs if not found.get(group)]
    if missing:
        raise SystemExit(f"{args.netlist}: no mirror sources found for {', '.join(missing)}")

    lines = ["let drops = vector(8)"]
    for group in ["master", "replica", *outputs]:
        nodes = found.get(group, [])
        if not nodes:
            continue
        mean = " + ".join(f"v(xcore.{node})" for node in nodes)
        lines.append(f"let drop_{group} = (v(vdd) - ({mean}) / {len(nodes)}) * 1e3")
        lines.append(f'echo "drop_{group}_mv = $&drop_{group}"')
        if group in outputs:
            lines.append(f"let drops[{outputs.index(group)}] = drop_{group}")
    lines.append("let rail_difference_mv = vecmax(drops) - vecmin(drops)")
    lines.append('echo "rail_difference_mv = $&rail_difference_mv"')

    text = Path(args.bench).read_text()
    if ".endc" not in text:
        raise SystemExit(f"{args.bench} has no .control block")
    Path(args.deck).write_text(text.replace(".endc", "\n".join(lines) + "\n.endc", 1))
    print(f"{args.deck}: " + ", ".join(f"{group} {len(found[group])} fingers" for group in ["master", "replica", *outputs] if found.get(group)))


if __name__ == "__main__":
    main()
