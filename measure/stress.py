"""Junction stress under full drive."""

import re

from .checks import finite_scalar
from .errors import DataError

KINDS = ("vce", "vcb", "veb")
WINDOW_LINE = re.compile(r"^stress_window(\d+) = (\S+)$", re.M)
PEAK_LINE = re.compile(r"^peak_(vce|vcb|veb)_(\w+) = (\S+)$", re.M)


def window_peaks(log):
    """Worst collector-emitter peak of each envelope window, in window order."""
    found = {}
    for index, value in WINDOW_LINE.findall(log):
        index = int(index)
        if index in found:
            raise DataError(f"window {index} is reported twice")
        found[index] = finite_scalar(f"window {index} peak", value)
    if not found:
        raise DataError("the log holds no window peak")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise DataError(f"windows {sorted(found)} are not numbered 1 to {len(found)}")
    return [found[index] for index in sorted(found)]


def settled(peaks, tolerance_v):
    """True when the last window's peak agrees with the one before within the tolerance."""
    if len(peaks) < 2:
        return False
    return abs(peaks[-1] - peaks[-2]) <= tolerance_v


def device_peaks(log, devices):
    """{kind: {device: peak}} for every kind and every named device, from one run's log."""
    found = {kind: {} for kind in KINDS}
    for kind, device, value in PEAK_LINE.findall(log):
        if device not in devices:
            raise DataError(f"the log reports an unknown device {device}")
        if device in found[kind]:
            raise DataError(f"{kind} of {device} is reported twice")
        found[kind][device] = finite_scalar(f"{kind} of {device}", value)
    for kind in KINDS:
        missing = [device for device in devices if device not in found[kind]]
        if missing:
            raise DataError(f"the log holds no {kind} peak for {', '.join(missing)}")
    return found


def worst(peaks_by_run, kind):
    """Highest peak of one kind over runs and devices, as (value, device, run).

    A run is named by its code, or by a tuple such as (code, case). A tie keeps
    the run that sorts first and the device named first.
    """
    best = None
    for run in sorted(peaks_by_run):
        for device, value in peaks_by_run[run][kind].items():
            if best is None or value > best[0]:
                best = (value, device, run)
    if best is None:
        raise DataError(f"no {kind} peak to judge")
    return best
