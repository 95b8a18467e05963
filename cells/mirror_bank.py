import sys

PMOS = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR = "w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58"
CASCODE = "w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74"
MASTER_UNITS = 2
OUTPUT_UNITS = 4
FEED_UNITS = 2
OUTPUTS = 8

TAIL = """
* cascode bias
xpb nbias isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one mirror unit, 25 ua, so the cascode gate line settles within the start-up window
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/2 diode for 25 ua
xns vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies xnd
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror length at 1.7 times its density, so the mirror's vds follows its vdsat

.ends
"""


def units(prefix, source_net, drain_net, count, first_reason, first_cascode_reason):
    lines = []
    for index in range(count):
        reason = first_reason if index == 0 else "unit"
        lines.append(f"xp{prefix}_{index} {source_net} isum vdd vdd {PMOS} {MIRROR} $ {reason}")
    for index in range(count):
        reason = first_cascode_reason if index == 0 else "unit"
        lines.append(f"xc{prefix}_{index} {drain_net} vcp {source_net} vdd {PMOS} {CASCODE} $ {reason}")
    return lines


def main():
    ports = " ".join(f"iout{index}" for index in range(OUTPUTS))
    lines = ["* typed out by cells/mirror_bank.py, edit that and run it", f".subckt mirror_bank vdd vss isum {ports} irep", ""]
    lines.append(f"* master, {MASTER_UNITS} units")
    lines += units("m", "master", "isum", MASTER_UNITS,
                   "unit 12/2.5: 30 um2 at a low gm/id for matching, with the gate line near 25 ns",
                   "unit 48/0.5: wide for a low vdsat, so the master stack fits in one vsg when fast and hot")
    for output in range(OUTPUTS):
        lines += ["", f"* output {output}, {OUTPUT_UNITS} units"]
        lines += units(str(output), f"s{output}", f"iout{output}", OUTPUT_UNITS, "unit", "unit")
    lines += ["", f"* replica feed, {FEED_UNITS} units"]
    lines += units("r", "srep", "irep", FEED_UNITS, "unit", "unit")
    sys.stdout.write("\n".join(lines) + "\n" + TAIL)


if __name__ == "__main__":
    main()
