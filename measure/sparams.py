"""Two-port S-parameters."""

import re
import warnings
from pathlib import Path

import numpy as np

from .checks import finite_scalar, inside, interpolate
from .errors import DataError

with warnings.catch_warnings():
    warnings.simplefilter("ignore")
    import skrf

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def _options(path, number, tokens):
    """Frequency multiplier, data format and reference resistance of a '#' line."""
    unit, parameter, data_format, reference = "ghz", "s", "ma", 50.0
    words = [token.lower() for token in tokens]
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_UNITS:
            unit = word
        elif word in ("s", "y", "z", "h", "g"):
            parameter = word
        elif word in ("ma", "db", "ri"):
            data_format = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                reference = float(words[index])
            except ValueError:
                raise DataError(f"{path}:{number}: bad reference resistance {words[index]!r}") from None
        else:
            raise DataError(f"{path}:{number}: unknown option {tokens[index]!r}")
        index += 1
    if parameter != "s":
        raise DataError(f"{path}:{number}: holds {parameter.upper()}-parameters, not S-parameters")
    if not reference > 0:
        raise DataError(f"{path}:{number}: reference resistance must be positive")
    return FREQUENCY_UNITS[unit], data_format, reference


def _complex(pairs, data_format):
    first, second = pairs[..., 0], pairs[..., 1]
    if data_format == "ri":
        return first + 1j * second
    magnitude = first if data_format == "ma" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_touchstone(path):
    """Read a 2-port Touchstone v1 file as written by ngspice wrs2p.

    ngspice 45 writes '!' comment lines, the option line '# Hz S RI R 50', a
    '!freq ReS11 ImS11 ...' label line and then one row per frequency: the
    frequency and S11, S21, S12, S22 as real and imaginary parts (%e, seven
    significant digits).
    """
    path = Path(path)
    match = re.search(r"\.s(\d+)p$", path.name.lower())
    if match and match.group(1) != "2":
        raise DataError(f"{path} is named as a {match.group(1)}-port file, not a 2-port one")
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    options = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        tokens = content.split()

        # Read the option line, exactly once and ahead of the data
        if tokens[0].startswith("#"):
            if options is not None:
                raise DataError(f"{path}:{number}: second option line")
            if rows:
                raise DataError(f"{path}:{number}: option line after data")
            first = tokens[0][1:]
            options = _options(path, number, ([first] if first else []) + tokens[1:])
            continue
        if tokens[0].startswith("["):
            raise DataError(f"{path}:{number}: Touchstone v2 keywords are not supported")

        # Parse one frequency row of nine values
        if len(tokens) != 9:
            raise DataError(
                f"{path}:{number}: {len(tokens)} values where a 2-port row has 9"
            )
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise DataError(f"{path}:{number}: cannot parse {content!r}") from None

    if options is None:
        raise DataError(f"{path} has no option line")
    if not rows:
        raise DataError(f"{path} holds no data")
    data = np.array(rows)
    if not np.isfinite(data).all():
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise DataError(f"{path}: data row {row + 1} is not finite")

    multiplier, data_format, reference = options
    frequency = data[:, 0] * multiplier
    if (np.diff(frequency) <= 0).any():
        raise DataError(f"{path}: frequencies are not strictly increasing")
    if frequency[0] < 0:
        raise DataError(f"{path}: negative frequency")

    # Arrange S11 S21 S12 S22 (Touchstone order for two ports) as a matrix
    values = _complex(data[:, 1:].reshape(-1, 4, 2), data_format)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=reference,
        name=path.stem,
    )


def _check_network(network):
    if not isinstance(network, skrf.Network):
        raise DataError(f"expected a scikit-rf Network, got {type(network).__name__}")
    if network.nports != 2:
        raise DataError(f"network {network.name} has {network.nports} ports, not 2")
    if len(network.f) == 0:
        raise DataError(f"network {network.name} holds no frequencies")
    if not np.isfinite(network.s).all():
        raise DataError(f"network {network.name} holds non-finite S-parameters")
    return np.asarray(network.f, dtype=float)


def db_at(network, m, n, f_hz):
    frequency = _check_network(network)
    if m not in (1, 2) or n not in (1, 2):
        raise DataError(f"S{m}{n} does not exist in a 2-port")
    f_hz = finite_scalar("f_hz", f_hz)
    inside("f_hz", f_hz, frequency, f"the sweep of {network.name}")

    value = interpolate(frequency, network.s[:, m - 1, n - 1], f_hz)
    magnitude = abs(value)
    if magnitude == 0:
        raise DataError(f"|S{m}{n}| is exactly zero at {f_hz:g} Hz, so it has no dB value")
    return float(20 * np.log10(magnitude))


def _mu(frequency, s):
    s11 = s[:, 0, 0]
    s12 = s[:, 0, 1]
    s21 = s[:, 1, 0]
    s22 = s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if (denominator == 0).any():
        index = int(np.flatnonzero(denominator == 0)[0])
        raise DataError(f"mu is undefined at {frequency[index]:g} Hz (zero denominator)")
    return (1 - np.abs(s11) ** 2) / denominator


def mu(network):
    frequency = _check_network(network)
    return _mu(frequency, network.s)


def mu_min(network, f_min_hz, f_max_hz):
    frequency = _check_network(network)
    f_min_hz = finite_scalar("f_min_hz", f_min_hz)
    f_max_hz = finite_scalar("f_max_hz", f_max_hz)
    if f_min_hz > f_max_hz:
        raise DataError(f"f_min_hz {f_min_hz:g} is above f_max_hz {f_max_hz:g}")
    inside("f_min_hz", f_min_hz, frequency, f"the sweep of {network.name}")
    inside("f_max_hz", f_max_hz, frequency, f"the sweep of {network.name}")

    selected = (frequency >= f_min_hz) & (frequency <= f_max_hz)
    if not selected.any():
        raise DataError(f"no sweep point between {f_min_hz:g} and {f_max_hz:g} Hz")
    return float(_mu(frequency[selected], network.s[selected]).min())
