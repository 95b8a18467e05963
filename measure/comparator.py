from .waveform import MeasureError, crossings, value_at


def decisions(time, strobe, output, difference, supply, read_after):
    """One record per strobe: the input difference at its rising edge, the decision read at
    read_after past the edge, and the delay from the edge to the output's last change before that
    read (None where the output ended where it started)."""
    half_supply = supply / 2
    edges = crossings(time, strobe, half_supply, "rise")
    if not edges:
        raise MeasureError("the strobe never rises")
    changes = crossings(time, output, half_supply, "rise") + crossings(time, output, half_supply, "fall")
    records = []
    for index, edge in enumerate(edges):
        read = edge + read_after
        if index + 1 < len(edges) and edges[index + 1] <= read:
            raise MeasureError(f"the strobe at {edge:g} s is followed by another before its decision is read")
        if read > time[-1]:
            break
        above = value_at(time, output, read) > half_supply
        moved = above != (value_at(time, output, edge) > half_supply)
        window = [moment for moment in changes if edge < moment <= read]
        records.append({
            "time": edge,
            "difference": value_at(time, difference, edge),
            "above": above,
            "delay": max(window) - edge if moved and window else None,
        })
    return records


def flips(records, resolution, span):
    """Input differences at which the decision changes, approached from below and from above.

    A record approaches from below when the one before it decided below. Each flip is the middle
    of the gap between the highest difference decided below and the lowest decided above on that
    approach, and the gap must be no wider than resolution. The inputs must reach span both ways."""
    if not records:
        raise MeasureError("no decisions in the sweep")
    differences = [record["difference"] for record in records]
    if min(differences) > -span or max(differences) < span:
        raise MeasureError(f"the sweep runs from {min(differences) * 1e3:.2f} to {max(differences) * 1e3:.2f} mV, "
                           f"short of {span * 1e3:g} mV each way")
    pairs = list(zip(records, records[1:]))
    rising = _flip([after for before, after in pairs if not before["above"]], resolution, "below")
    falling = _flip([after for before, after in pairs if before["above"]], resolution, "above")
    return rising, falling


def _flip(records, resolution, side):
    below = [record["difference"] for record in records if not record["above"]]
    above = [record["difference"] for record in records if record["above"]]
    if not below or not above:
        raise MeasureError(f"no flip from {side} inside the sweep")
    gap = min(above) - max(below)
    if gap <= 0:
        raise MeasureError(f"decisions from {side} overlap by {-gap * 1e3:.3f} mV")
    if gap > resolution:
        raise MeasureError(f"the flip from {side} is found only to {gap * 1e3:.3f} mV")
    return (max(below) + min(above)) / 2


def decision_time(records, offset, overdrive, tolerance):
    """Slowest strobe-to-output delay over decisions made at overdrive beyond the offset.

    Every record must lie within tolerance of that overdrive, decide the right way and move the
    output, and both output edges must be there."""
    delays = {True: [], False: []}
    for record in records:
        excess = record["difference"] - offset
        if abs(abs(excess) - overdrive) > tolerance:
            raise MeasureError(f"a decision at {excess * 1e3:+.3f} mV from the offset, "
                               f"not {overdrive * 1e3:g} mV")
        if record["above"] != (excess > 0):
            raise MeasureError(f"the decision at {excess * 1e3:+.3f} mV from the offset went the wrong way")
        if record["delay"] is None:
            raise MeasureError(f"the decision at {excess * 1e3:+.3f} mV from the offset left the output unchanged")
        delays[record["above"]].append(record["delay"])
    if not delays[True] or not delays[False]:
        raise MeasureError("the decision time needs both a rising and a falling output")
    return max(delays[True] + delays[False])
