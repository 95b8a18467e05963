import math

from .characterisation import sigma
from .waveform import MeasureError

# the sweep turns bits 0 to 5 on in turn, so whole steps read codes 0, 1, 3, 7, 15, 31 and 63 with the half
# cell on, then the half cell off (7), the - probe on (8), and the - probe off with the + probe on (9)
STEPS = 9
TERMS = ("base", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "half", "up", "down")


def copy_deck(header, netlist, reference_current, feed):
    """One copy of bias_core fed from an ideal reference, its replica feed held at the replica's input voltage at
    the crossing and its + probe's sink at the tap's voltage, stepped through the sweep above."""
    lines = [
        "skycalbias trim DAC copy under mismatch\n",
        f".include {header}\n",
        f".include {netlist}\n",
        "\n",
        "* klu, because with sparse most points of the sweep need gmin stepping under the kit's hsa settings\n",
        ".option klu\n",
        "vdd vdd 0 {vdd}\n",
        f"ireference vdd iref {reference_current:.6e}\n",
        "vstep step 0 0\n",
        "\n",
        "* every input ramps between whole steps, so the sweep converges without gmin stepping\n",
    ]
    lines += [f"bbit{bit} b{bit} 0 v = {{vdd}} * min(max(v(step) - {bit}, 0), 1)\n" for bit in range(6)]
    lines += [
        "bhalf half 0 v = {vdd} * (1 - min(max(v(step) - 6, 0), 1))\n",
        "bdown probe_down 0 v = {vdd} * (min(max(v(step) - 7, 0), 1) - min(max(v(step) - 8, 0), 1))\n",
        "bup probe_up 0 v = {vdd} * min(max(v(step) - 8, 0), 1)\n",
        "\n",
        "xcore vdd 0 iref b0 b1 b2 b3 b4 b5 half probe_up probe_down iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7\n",
        "+ irep probe_load bias_core\n",
        f"vfeed irep 0 {feed:.6f}\n",
        "vprobe_load probe_load 0 {2 * vdd / 3}\n",
    ]
    lines += [f"xload{index} iout{index} iout{index} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 "
              "pd=16.58 ps=16.58\n" for index in range(8)]
    lines += [
        "\n.control\n",
        "set wr_singlescale\n",
        "set wr_vecnames\n",
        "option numdgt=10\n",
        f"dc vstep 0 {STEPS} 0.25\n",
        "let trimmed = i(vfeed)\n",
        "let sink = i(vprobe_load)\n",
        "wrdata dac_copy.txt trimmed sink\n",
        ".endc\n",
        ".end\n",
    ]
    return "".join(lines)


def copy_gains(table, reference_current):
    """Replica feed over the reference at each whole step, and the + probe's sink over the reference at the last."""
    steps = next(iter(table.values()))
    found = {round(value): index for index, value in enumerate(steps) if abs(value - round(value)) < 1e-6}
    if sorted(found) != list(range(STEPS + 1)):
        raise MeasureError(f"the copy's sweep reads steps {sorted(found)}, expected 0 to {STEPS}")
    for name in ("trimmed", "sink"):
        if name not in table:
            raise MeasureError(f"the copy's table has no column {name}")
    gains = [table["trimmed"][found[step]] / reference_current for step in range(STEPS + 1)]
    if any(later <= earlier for earlier, later in zip(gains[:7], gains[1:7])):
        raise MeasureError("the copy's feed does not rise as its bits turn on")
    # the sink draws current out of its source, so ngspice reads it negative
    sink = -table["sink"][found[STEPS]] / reference_current
    if sink <= 0:
        raise MeasureError("the copy's + probe sinks no current")
    return gains, sink


def terms(gains, sink):
    """The copy's base, bit, half and probe currents over the reference, from its readings by superposition."""
    half = gains[6] - gains[7]
    values = {"base": gains[0] - half, "half": half, "down": gains[7] - gains[8], "up": sink}
    values.update({f"bit{bit}": gains[bit + 1] - gains[bit] for bit in range(6)})
    return [values[name] for name in TERMS]


def errors(copies):
    """Each copy's terms less their mean over the copies, as shares of the reference current."""
    if len(copies) < 2:
        raise MeasureError(f"{len(copies)} DAC copies give no spread")
    means = [sum(copy[index] for copy in copies) / len(copies) for index in range(len(TERMS))]
    table = [[copy[index] - means[index] for index in range(len(TERMS))] for copy in copies]
    spread = sigma([row[TERMS.index("bit5")] for row in table])
    if spread < 1e-6:
        raise MeasureError("the DAC copies show no spread, so the mismatch switch is off")
    return table, means


def carry_sigma_lsb(table, means, bit=5):
    """Sigma of the step from code 2^bit - 1 to 2^bit less its mean, in LSB of the mean unit (bit 0)."""
    lower = [f"bit{index}" for index in range(bit)]
    steps = [row[TERMS.index(f"bit{bit}")] - sum(row[TERMS.index(name)] for name in lower) for row in table]
    return sigma(steps) / means[TERMS.index("bit0")]


def write_copies(path, table):
    lines = ["# copy " + " ".join(TERMS) + ", shares of the reference current less the copies' mean\n"]
    for index, row in enumerate(table):
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"DAC copy {index} holds a value that is not finite")
        lines.append(f"{index} " + " ".join(f"{value:.6e}" for value in row) + "\n")
    with open(path, "w") as handle:
        handle.write("".join(lines))
