import sys

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
UNIT = "w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
SWITCH = "w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
INVERTER_P = "w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
INVERTER_N = "w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
MASTER_UNITS = 9
BASE_UNITS = 27
BITS = 6

# dump diodes, one a bit, each at the bank master's density (0.42/2.5 a unit)
DUMP_LENGTH = 2.5
DUMP_UNIT_WIDTH = 0.42
DUMP_WIDEST = 12

# steered cells: name, drain node, gate, target when on, complement
CELLS = [(str(bit), f"c{bit}", f"b{bit}", "isum", f"b{bit}n") for bit in range(BITS)]
CELLS += [("h", "ch", "half", "isum", "halfn")]
CELLS += [("u", "cu", "probe_up", "probe_load", "probe_upn"), ("d", "cd", "probe_down", "irep", "probe_downn")]


def diffusion(width):
    area = width * 0.29
    return f"ad={area:.4g} as={area:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def dump(bit):
    width = DUMP_UNIT_WIDTH * (1 << bit)
    length = DUMP_LENGTH
    if width > DUMP_WIDEST:
        length = round(DUMP_LENGTH * DUMP_WIDEST / width, 2)
        width = DUMP_WIDEST
    return f"w={width:.4g} l={length:.4g} nf=1 {diffusion(width)}"


def unit(name, drain, source, reason="unit"):
    return f"{name} {drain} iref {source} vss {NMOS} {UNIT} $ {reason}"


def main():
    ports = " ".join(f"b{bit}" for bit in range(BITS))
    lines = ["* typed out by cells/trim_dac.py, edit that and run it"]
    lines += [f".subckt trim_dac vdd vss iref isum {ports} half probe_up probe_down probe_load irep", ""]

    lines.append(f"* master diode, {MASTER_UNITS} units")
    lines.append(unit("xm0", "iref", "vss", "unit 0.42/6: long for output resistance, small for a gate line under 2 pf"))
    lines += [unit(f"xm{index}", "iref", "vss") for index in range(1, MASTER_UNITS)]

    lines += ["", f"* base, {BASE_UNITS} units"]
    lines += [unit(f"xb{index}", "base", "vss") for index in range(BASE_UNITS)]
    lines.append(f"xbp isum vdd base vss {NMOS} {SWITCH} $ always on, so the base sees the same drop as a switched cell")

    for bit in range(BITS):
        count = 1 << bit
        lines += ["", f"* bit {bit}, {count} unit{'s' if count > 1 else ''}"]
        lines += [unit(f"xu{bit}_{index}", f"c{bit}", "vss") for index in range(count)]

    lines += ["", "* half unit"]
    lines.append(unit("xh0", "ch", "hmid", "two units in series make half a unit and keep one unit size in the array"))
    lines.append(unit("xh1", "hmid", "vss"))

    lines += ["", "* probe cells, one unit each"]
    lines.append(unit("xpu", "cu", "vss", "one lsb: a band of two lsb covers the worst carry's step error at 3 sigma"))
    lines.append(unit("xpd", "cd", "vss"))

    lines += ["", "* steering pairs"]
    for index, (name, drain, gate, target, complement) in enumerate(CELLS):
        reason = "1/0.15: triode drop under 0.1 v at the msb current" if index == 0 else "as xs0"
        parked = f"dump{name}" if name.isdigit() else "vdd"
        lines.append(f"xs{name} {target} {gate} {drain} vss {NMOS} {SWITCH} $ {reason}")
        lines.append(f"xr{name} {parked} {complement} {drain} vss {NMOS} {SWITCH} $ as xs0")

    lines += ["", "* dump diodes"]
    for bit in range(BITS):
        if bit == 0:
            reason = "0.42/2.5 a unit, the bank master's density: a parked drain sits near isum, so turning the bit on draws no charge from isum"
        elif bit == BITS - 1:
            reason = "12 um is the switch row's height, so the length is cut to keep the density"
        else:
            reason = "as xd0"
        lines.append(f"xd{bit} dump{bit} dump{bit} vdd vdd {PMOS_LVT} {dump(bit)} $ {reason}")

    lines += ["", "* complements"]
    for index, (name, drain, gate, target, complement) in enumerate(CELLS):
        reason = "small inverter, drives one switch gate" if index == 0 else "as xip0"
        lines.append(f"xip{name} {complement} {gate} vdd vdd {PMOS} {INVERTER_P} $ {reason}")
        lines.append(f"xin{name} {complement} {gate} vss vss {NMOS} {INVERTER_N} $ half the pmos width")

    sys.stdout.write("\n".join(lines) + "\n\n.ends\n")


if __name__ == "__main__":
    main()
