from .waveform import MeasureError, crossings, value_at


def decisions(time, strobe, output, difference, supply):
    """One record per strobe: the input difference at its rising edge, the decision, and the
    delay from that edge to the output's change (None where the output kept its level).

    The decision is read just before the next rising edge, or at the end of the record."""
    half_supply = supply / 2
    edges = crossings(time, strobe, half_supply, "rise")
    if not edges:
        raise MeasureError("the strobe never rises")
    records = []
    for index, edge in enumerate(edges):
        if index + 1 < len(edges):
            read = edges[index + 1] - 1e-12
        elif time[-1] - edge > 20e-9:
            read = time[-1]
        else:
            break
        level = value_at(time, output, read)
        changes = [moment for moment in crossings(time, output, half_supply, "rise")
                   + crossings(time, output, half_supply, "fall") if edge < moment <= read]
        records.append({
            "time": edge,
            "difference": value_at(time, difference, edge),
            "above": level > half_supply,
            "delay": min(changes) - edge if changes else None,
        })
    return records


def ramp_offset(records, start, turn, stop):
    """Offset from a ramp that rises from start to turn and falls from turn to stop: the mean of
    the input difference at the first decision of each sign change, so hysteresis cancels."""
    rising = [record for record in records if start <= record["time"] < turn]
    falling = [record for record in records if turn <= record["time"] < stop]
    flip_up = _first_change(rising, to_above=True)
    flip_down = _first_change(falling, to_above=False)
    return (flip_up["difference"] + flip_down["difference"]) / 2


def _first_change(records, to_above):
    if not records:
        raise MeasureError("no decisions in the ramp")
    if records[0]["above"] == to_above:
        raise MeasureError("the ramp starts on the wrong side of the offset")
    for record in records:
        if record["above"] == to_above:
            return record
    raise MeasureError("the decision never changes over the ramp")


def slowest_delay(records, start):
    """Longest strobe-to-output delay among decisions that changed the output after start."""
    delays = [record["delay"] for record in records
              if record["time"] >= start and record["delay"] is not None]
    if not delays:
        raise MeasureError("no decision changed the output")
    return max(delays)
