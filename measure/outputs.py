from .waveform import MeasureError, value_at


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


def saturation_margin_mv(devices):
    """Smallest vds less vdsat over (vds, vdsat) pairs, in mV."""
    if not devices:
        raise MeasureError("no devices")
    for vds, vdsat in devices:
        if vds <= 0 or vdsat <= 0:
            raise MeasureError(f"vds {vds:g} and vdsat {vdsat:g} must both be positive")
    return min(vds - vdsat for vds, vdsat in devices) * 1e3


def inside_supply(voltages, vdd):
    """Refuses a net at ground or beyond the supply, such as a probe name that did not resolve."""
    if not voltages:
        raise MeasureError("no nets")
    for voltage in voltages:
        if not 0.05 < voltage < vdd:
            raise MeasureError(f"net at {voltage:g} V against a supply of {vdd:g} V")


def slice_cm_mv(outputs, vdd, count=8):
    """Distance of the slices' mean output common mode from 2/3 of vdd, in mV."""
    if len(outputs) != count:
        raise MeasureError(f"{len(outputs)} slices, expected {count}")
    if not 0 < vdd < 5:
        raise MeasureError(f"supply of {vdd:g} V")
    for positive, negative in outputs:
        if not 0 < positive < vdd or not 0 < negative < vdd:
            raise MeasureError(f"slice output {positive:g} or {negative:g} V outside the supply")
    mean = sum(positive + negative for positive, negative in outputs) / (2 * count)
    return abs(mean - 2 * vdd / 3) * 1e3


def step_error_lsb(time, values, step_time, code_step, settle, hold):
    """Distance from the final value, settle after a code step, in LSB of that step.

    The value before the step is read just ahead of it and the final value hold after it;
    a step against the code's direction or too small to read is refused.
    """
    if code_step == 0:
        raise MeasureError("a code step of zero")
    if not 0 < settle < hold:
        raise MeasureError(f"settling time {settle:g} must lie inside the hold of {hold:g}")
    before = value_at(time, values, step_time - 1e-9)
    final = value_at(time, values, step_time + hold)
    change = final - before
    if change * code_step <= 0:
        raise MeasureError(f"step of {code_step:+d} codes at {step_time:g} s moved the value by {change:g}")
    lsb = abs(change) / abs(code_step)
    return abs(value_at(time, values, step_time + settle) - final) / lsb
