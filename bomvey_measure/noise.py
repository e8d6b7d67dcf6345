import numpy as np


def device_totals(names, values):
    """Per-device output noise from a noise1 plot: every onoise_DEVICE or
    onoise.DEVICE entry that is not a component of another (resistors give
    DEVICE_thermal, BSIM devices DEVICE.id, DEVICE.1overf and so on)."""
    entries = {n[len("onoise_"):]: float(v) for n, v in zip(names, values)
               if n[:7] in ("onoise_", "onoise.") and n != "onoise_spectrum"}
    return {name: value for name, value in entries.items()
            if not any(name.startswith((other + "_", other + "."))
                       for other in entries if other != name)}


def group_shares(names, values, groups):
    """Share of the summed device noise power in each group; a device goes to
    the first group whose text its name contains, else to 'other'.  A group
    that no device of the plot falls in has no share, rather than a zero one."""
    totals = device_totals(names, values)
    if not totals:
        raise ValueError("the plot holds no per-device noise")
    power = {}
    for device, value in totals.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise of {device} is {value}")
        group = next((name for name, text in groups if text in device), "other")
        power[group] = power.get(group, 0.0) + value
    whole = sum(power.values())
    if not whole > 0:
        raise ValueError("the devices contribute no noise")
    return {name: value / whole for name, value in power.items()}
