from .waveform import MeasureError


def _currents(currents, count):
    if len(currents) != count:
        raise MeasureError(f"{len(currents)} output currents, expected {count}")
    magnitudes = [abs(current) for current in currents]
    if min(magnitudes) <= 0:
        raise MeasureError("an output carries no current")
    return magnitudes


def spread_pct(currents, count=8):
    """Largest distance of one output from the mean of all, in percent of the mean."""
    magnitudes = _currents(currents, count)
    mean = sum(magnitudes) / count
    return max(abs(current - mean) for current in magnitudes) / mean * 100


def ripple_pct(ripples, currents, count=8):
    """Largest ripple current of one output, in percent of its own current."""
    magnitudes = _currents(currents, count)
    if len(ripples) != count:
        raise MeasureError(f"{len(ripples)} ripple currents, expected {count}")
    return max(abs(ripple) / current for ripple, current in zip(ripples, magnitudes)) * 100


def tail_margin_mv(devices):
    """Smallest vds less vdsat over (vds, vdsat) pairs, in mV."""
    if not devices:
        raise MeasureError("no tail devices")
    for vds, vdsat in devices:
        if vds <= 0 or vdsat <= 0:
            raise MeasureError(f"vds {vds:g} and vdsat {vdsat:g} must both be positive")
    return min(vds - vdsat for vds, vdsat in devices) * 1e3
