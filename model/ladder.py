"""Behavioural model of the Gm-C ladder."""

import dataclasses
import math

import numpy as np
from scipy.integrate import simpson, solve_ivp
from scipy.optimize import brentq


class ModelError(Exception):
    pass


# Cells of the ladder: name, input (0 is vin, k is node k), node driven, sign of the current
CONNECTIONS = (
    ("input_a", 0, 1, +1),
    ("input_b", 0, 1, +1),
    ("v1_to_1", 1, 1, -1),
    ("v2_to_1", 2, 1, -1),
    ("v1_to_2", 1, 2, +1),
    ("v3_to_2", 3, 2, -1),
    ("v2_to_3", 2, 3, +1),
    ("v3_to_3", 3, 3, -1),
)
CELL_NAMES = tuple(connection[0] for connection in CONNECTIONS)
CELL_FIELDS = ("gm_s", "go_s", "pole_hz", "g3_a_per_v3", "noise_white_v2_per_hz", "noise_corner_hz")
CAPACITOR_NAMES = ("c1_f", "c2_f", "c3_f")
BUFFER_NAMES = {
    "buf_gain": "gain",
    "buf_pole_hz": "pole_hz",
    "buf_noise_white_v2_per_hz": "noise_white_v2_per_hz",
    "buf_noise_corner_hz": "noise_corner_hz",
}
REQUIRED_NAMES = CAPACITOR_NAMES + CELL_FIELDS + tuple(BUFFER_NAMES)

REFERENCE_HZ = 1e3
CUTOFF_LIMIT_HZ = 10e6
FULL_SCALE_V = 0.4
TONE_HZ = 5e3
SAMPLE_RATE_HZ = 400e3
SETTLE_S = 200e-6
TONE_PERIODS = 4
HARMONICS = 10
MIN_RECORD = 16


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


def _positive(name, value):
    if not _is_number(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")


def _nonzero(name, value):
    """A pole in hertz; a negative one stands for a lead in the band, an infinite one for none."""
    if not _is_number(value) or value == 0 or value == -math.inf:
        raise ModelError(f"{name} must be a nonzero number, not {value!r}")


def _not_negative(name, value):
    if not _is_number(value) or value < 0 or math.isinf(value):
        raise ModelError(f"{name} must be a finite number of at least 0, not {value!r}")


def _finite(name, value):
    if not _is_number(value) or math.isinf(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")


@dataclasses.dataclass(frozen=True)
class Cell:
    gm_s: float
    go_s: float = 0.0
    pole_hz: float = math.inf
    g3_a_per_v3: float = 0.0
    noise_white_v2_per_hz: float = 0.0
    noise_corner_hz: float = 0.0

    def __post_init__(self):
        _positive("gm_s", self.gm_s)
        if math.isinf(self.gm_s):
            raise ModelError("gm_s must be finite")
        _finite("go_s", self.go_s)
        _nonzero("pole_hz", self.pole_hz)
        _finite("g3_a_per_v3", self.g3_a_per_v3)
        _not_negative("noise_white_v2_per_hz", self.noise_white_v2_per_hz)
        _not_negative("noise_corner_hz", self.noise_corner_hz)


@dataclasses.dataclass(frozen=True)
class Buffer:
    gain: float = 1.0
    pole_hz: float = math.inf
    noise_white_v2_per_hz: float = 0.0
    noise_corner_hz: float = 0.0

    def __post_init__(self):
        _positive("buf_gain", self.gain)
        if math.isinf(self.gain):
            raise ModelError("buf_gain must be finite")
        _positive("buf_pole_hz", self.pole_hz)
        _not_negative("buf_noise_white_v2_per_hz", self.noise_white_v2_per_hz)
        _not_negative("buf_noise_corner_hz", self.noise_corner_hz)


@dataclasses.dataclass(frozen=True)
class Ladder:
    c1_f: float
    c2_f: float
    c3_f: float
    cells: dict
    buffer: Buffer

    def __post_init__(self):
        for name in CAPACITOR_NAMES:
            value = getattr(self, name)
            _positive(name, value)
            if math.isinf(value):
                raise ModelError(f"{name} must be finite")
        if set(self.cells) != set(CELL_NAMES):
            raise ModelError(f"cells must be exactly {', '.join(CELL_NAMES)}")
        for name, cell in self.cells.items():
            if not isinstance(cell, Cell):
                raise ModelError(f"cell {name} is not a Cell")
        if not isinstance(self.buffer, Buffer):
            raise ModelError("buffer is not a Buffer")

    @property
    def capacitances(self):
        return np.array([self.c1_f, self.c2_f, self.c3_f])


def with_cells(parameters, names=None, **fields):
    """Copy of the parameters with the given fields changed on the named cells (every cell by default)."""
    names = CELL_NAMES if names is None else tuple(names)
    for name in names:
        if name not in CELL_NAMES:
            raise ModelError(f"unknown cell {name}")
    for field in fields:
        if field not in CELL_FIELDS:
            raise ModelError(f"unknown cell field {field}")
    cells = dict(parameters.cells)
    for name in names:
        cells[name] = dataclasses.replace(cells[name], **fields)
    return dataclasses.replace(parameters, cells=cells)


def ideal_parameters(cutoff_hz, gm_s):
    """Lossless, noiseless and linear ladder with a Butterworth response at cutoff_hz."""
    _positive("cutoff_hz", cutoff_hz)
    _positive("gm_s", gm_s)
    omega = 2 * math.pi * cutoff_hz
    cell = Cell(gm_s=gm_s)
    return Ladder(
        c1_f=gm_s / omega,
        c2_f=2 * gm_s / omega,
        c3_f=gm_s / omega,
        cells={name: cell for name in CELL_NAMES},
        buffer=Buffer(),
    )


def read_parameters(path):
    """Parameters from a file of 'name = value' lines, with optional 'cell.field = value' overrides."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")

    # collect the values
    shared = {}
    overrides = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        if "=" not in text:
            raise ModelError(f"{where}: expected 'name = value', found '{text}'")
        name, value_text = (part.strip() for part in text.split("=", 1))
        try:
            value = float(value_text)
        except ValueError:
            raise ModelError(f"{where}: value of {name} is not a number: '{value_text}'")
        if not math.isfinite(value):
            raise ModelError(f"{where}: value of {name} is not finite: '{value_text}'")
        if "." in name:
            cell, field = name.split(".", 1)
            if cell not in CELL_NAMES:
                raise ModelError(f"{where}: unknown cell '{cell}'")
            if field not in CELL_FIELDS:
                raise ModelError(f"{where}: unknown cell field '{field}'")
            if (cell, field) in overrides:
                raise ModelError(f"{where}: {name} is given twice")
            overrides[(cell, field)] = value
        else:
            if name not in REQUIRED_NAMES:
                raise ModelError(f"{where}: unknown name '{name}'")
            if name in shared:
                raise ModelError(f"{where}: {name} is given twice")
            shared[name] = value

    missing = [name for name in REQUIRED_NAMES if name not in shared]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    # build the cells from the shared set and the overrides
    try:
        cells = {}
        for cell in CELL_NAMES:
            fields = {field: overrides.get((cell, field), shared[field]) for field in CELL_FIELDS}
            cells[cell] = Cell(**fields)
        buffer = Buffer(**{field: shared[name] for name, field in BUFFER_NAMES.items()})
        return Ladder(
            c1_f=shared["c1_f"], c2_f=shared["c2_f"], c3_f=shared["c3_f"], cells=cells, buffer=buffer)
    except ModelError as error:
        raise ModelError(f"{path}: {error}")


def _frequencies(frequency_hz, allow_zero=True):
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ModelError("frequency is not finite")
    if np.any(frequency < 0) or (not allow_zero and np.any(frequency == 0)):
        raise ModelError("frequency must be positive")
    return frequency


def _pole_factor(pole_hz, s):
    if math.isinf(pole_hz):
        return np.ones_like(s)
    return 1 + s / (2 * math.pi * pole_hz)


def transconductance(cell, s):
    return cell.gm_s / _pole_factor(cell.pole_hz, s)


def buffer_response(buffer, s):
    return buffer.gain / _pole_factor(buffer.pole_hz, s)


def node_equations(parameters, frequency_hz):
    """Matrix M and drive d of the node equations M V = d vin, for V = (V1, V2, V3)."""
    s = 2j * math.pi * _frequencies(frequency_hz)
    matrix = np.zeros(s.shape + (3, 3), dtype=complex)
    drive = np.zeros(s.shape + (3,), dtype=complex)

    # capacitors
    for row, capacitance in enumerate(parameters.capacitances):
        matrix[..., row, row] += s * capacitance

    # cells, with the output conductance on the node they drive
    for name, source, node, sign in CONNECTIONS:
        cell = parameters.cells[name]
        gm = transconductance(cell, s)
        row = node - 1
        matrix[..., row, row] += cell.go_s
        if source == 0:
            drive[..., row] += sign * gm
        else:
            matrix[..., row, source - 1] -= sign * gm
    return matrix, drive


def node_responses(parameters, frequency_hz):
    """Node voltages (V1, V2, V3) per volt of vin, shape (..., 3)."""
    matrix, drive = node_equations(parameters, frequency_hz)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def transimpedances(parameters, frequency_hz):
    """Z[..., j, k]: voltage of node j+1 per ampere injected into node k+1."""
    matrix, _ = node_equations(parameters, frequency_hz)
    return np.linalg.inv(matrix)


def frequency_response(parameters, frequency_hz):
    """Complex transfer from vin to the buffer output."""
    frequency = _frequencies(frequency_hz)
    s = 2j * math.pi * frequency
    return buffer_response(parameters.buffer, s) * node_responses(parameters, frequency)[..., 2]


def gain_db(parameters, frequency_hz):
    return 20 * np.log10(np.abs(frequency_response(parameters, frequency_hz)))


def attenuation_db(parameters, frequency_hz, reference_hz=REFERENCE_HZ):
    """Attenuation at frequency_hz against the gain at reference_hz, positive in the stopband."""
    return gain_db(parameters, reference_hz) - gain_db(parameters, frequency_hz)


def cutoff_hz(parameters, reference_hz=REFERENCE_HZ, limit_hz=CUTOFF_LIMIT_HZ):
    """First frequency above reference_hz where the gain is 3.01 dB below the gain at reference_hz."""
    reference = abs(frequency_response(parameters, reference_hz)) ** 2

    def excess(frequency):
        return abs(frequency_response(parameters, frequency)) ** 2 / reference - 0.5

    # bracket the first crossing on a fine grid, then refine it
    grid = np.geomspace(reference_hz, limit_hz, 1201)
    values = np.abs(frequency_response(parameters, grid)) ** 2 / reference - 0.5
    below = np.nonzero(values < 0)[0]
    if below.size == 0:
        raise ModelError(f"the gain does not fall by 3 dB below {limit_hz:g} Hz")
    index = below[0]
    return brentq(excess, grid[index - 1], grid[index], xtol=1e-9, rtol=1e-13)


def _source_density(white, corner, frequency):
    return white * (1 + corner / frequency)


def noise_contributions(parameters, frequency_hz):
    """Output noise power density (V^2/Hz) of every cell and of the buffer, by name."""
    frequency = _frequencies(frequency_hz, allow_zero=False)
    s = 2j * math.pi * frequency
    impedance = transimpedances(parameters, frequency)
    buffer = parameters.buffer
    buffer_gain = buffer_response(buffer, s)

    # cells: input-referred voltage through their own Gm into the node they drive
    contributions = {}
    for name, _, node, _ in CONNECTIONS:
        cell = parameters.cells[name]
        gain = buffer_gain * impedance[..., 2, node - 1] * transconductance(cell, s)
        density = _source_density(cell.noise_white_v2_per_hz, cell.noise_corner_hz, frequency)
        contributions[name] = np.abs(gain) ** 2 * density

    # buffer, referred to its input
    density = _source_density(buffer.noise_white_v2_per_hz, buffer.noise_corner_hz, frequency)
    contributions["buffer"] = np.abs(buffer_gain) ** 2 * density
    return contributions


def noise_density(parameters, frequency_hz):
    """Output noise density in V/sqrt(Hz)."""
    return np.sqrt(sum(noise_contributions(parameters, frequency_hz).values()))


def noise_rms(parameters, low_hz=100.0, high_hz=50e3, points=4001):
    """Output rms noise over a band."""
    _positive("low_hz", low_hz)
    if not (_is_number(high_hz) and high_hz > low_hz and math.isfinite(high_hz)):
        raise ModelError(f"high_hz must be finite and above low_hz, not {high_hz!r}")

    # integrate over ln f, where the 1/f part is flat
    log_frequency = np.linspace(math.log(low_hz), math.log(high_hz), points)
    frequency = np.exp(log_frequency)
    power = noise_density(parameters, frequency) ** 2 * frequency
    return math.sqrt(simpson(power, x=log_frequency))


def tone_record(parameters, amplitude_v, tone_hz, sample_rate_hz, samples, settle_s=SETTLE_S):
    """Buffer output sampled after settle_s, for vin = amplitude_v sin(2 pi tone_hz t) from t = 0.

    The cells' internal poles and the buffer's pole are left out of the time-domain record,
    which integrates only the three node equations with their cubic terms.
    """
    _finite("amplitude_v", amplitude_v)
    _positive("tone_hz", tone_hz)
    _positive("sample_rate_hz", sample_rate_hz)
    _not_negative("settle_s", settle_s)
    if not isinstance(samples, (int, np.integer)) or samples < 2:
        raise ModelError(f"samples must be an integer of at least 2, not {samples!r}")

    # gather the cell values in the order of CONNECTIONS
    cells = [parameters.cells[name] for name in CELL_NAMES]
    sources = np.array([connection[1] for connection in CONNECTIONS])
    gm = np.array([cell.gm_s for cell in cells])
    g3 = np.array([cell.g3_a_per_v3 for cell in cells])
    routing = np.zeros((3, len(CONNECTIONS)))
    load = np.zeros(3)
    for column, (_, _, node, sign) in enumerate(CONNECTIONS):
        routing[node - 1, column] = sign
        load[node - 1] += cells[column].go_s
    capacitance = parameters.capacitances
    omega = 2 * math.pi * tone_hz

    def slope(time, voltage):
        inputs = np.concatenate(([amplitude_v * math.sin(omega * time)], voltage))
        drive = inputs[sources]
        current = routing @ (gm * drive + g3 * drive ** 3)
        return (current - load * voltage) / capacitance

    # integrate from rest and sample after settling
    # The first step is set by hand because vin and its slope start at zero, and the solver's own
    # guess then spans many time constants of the ladder and can run the cubic terms off to overflow.
    time_constant = min(capacitance / np.max(gm))
    first_step = 1e-3 * min(time_constant, 1 / tone_hz)
    times = settle_s + np.arange(samples) / sample_rate_hz
    solution = solve_ivp(
        slope, (0.0, times[-1]), np.zeros(3), method="DOP853", t_eval=times,
        rtol=1e-10, atol=1e-13, first_step=first_step)
    if not solution.success:
        raise ModelError(f"integration failed: {solution.message}")
    return parameters.buffer.gain * solution.y[2]


def _check_record(record, sample_rate_hz, tone_hz):
    """Record as an array and its whole number of tone cycles."""
    _positive("sample_rate_hz", sample_rate_hz)
    _positive("tone_hz", tone_hz)
    data = np.asarray(record, dtype=float)
    if data.ndim != 1:
        raise ModelError("the record must be one-dimensional")
    if data.size < MIN_RECORD:
        raise ModelError(f"the record holds {data.size} samples, fewer than {MIN_RECORD}")
    if not np.all(np.isfinite(data)):
        raise ModelError("the record holds NaN or infinite samples")
    cycles = tone_hz * data.size / sample_rate_hz
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * cycles:
        raise ModelError(f"the record is not coherent: it holds {cycles:.9g} cycles of the tone")
    if 2 * whole >= data.size:
        raise ModelError("the tone is at or above half the sample rate")
    return data, whole


def amplitude_spectrum(record, sample_rate_hz):
    """Frequencies and peak amplitudes of the one-sided spectrum of a record."""
    data = np.asarray(record, dtype=float)
    amplitude = np.abs(np.fft.rfft(data)) * 2 / data.size
    amplitude[0] /= 2
    if data.size % 2 == 0:
        amplitude[-1] /= 2
    return np.fft.rfftfreq(data.size, 1 / sample_rate_hz), amplitude


def harmonic_phasors(record, sample_rate_hz, tone_hz, count=HARMONICS):
    """Complex amplitudes P_k of harmonics 1..count, with x(t) = sum Re(P_k exp(j 2 pi k f t)) from the first sample."""
    data, cycles = _check_record(record, sample_rate_hz, tone_hz)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise ModelError(f"count must be a positive integer, not {count!r}")
    bins = cycles * np.arange(1, count + 1)
    if 2 * bins[-1] >= data.size:
        raise ModelError(f"harmonic {count} is at or above half the sample rate")
    return np.fft.rfft(data)[bins] * 2 / data.size


def harmonic_amplitudes(record, sample_rate_hz, tone_hz, count=HARMONICS):
    return np.abs(harmonic_phasors(record, sample_rate_hz, tone_hz, count))


def thd_db(record, sample_rate_hz, tone_hz, count=HARMONICS):
    """Power sum of harmonics 2..count against the fundamental."""
    amplitude = harmonic_amplitudes(record, sample_rate_hz, tone_hz, count)
    if amplitude[0] == 0:
        raise ModelError("the record holds no fundamental")
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(np.sum(amplitude[1:] ** 2) / amplitude[0] ** 2))


def sfdr_db(record, sample_rate_hz, tone_hz):
    """Fundamental against the largest other bin of the spectrum, DC excluded."""
    data, cycles = _check_record(record, sample_rate_hz, tone_hz)
    _, amplitude = amplitude_spectrum(data, sample_rate_hz)
    fundamental = amplitude[cycles]
    if fundamental == 0:
        raise ModelError("the record holds no fundamental")
    others = np.delete(amplitude[1:], cycles - 1)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(fundamental / np.max(others)))


def main_figures(parameters):
    """Cutoff, stopband, passband gain, band noise and full-scale THD of a parameter set."""
    samples = round(TONE_PERIODS * SAMPLE_RATE_HZ / TONE_HZ)
    record = tone_record(parameters, FULL_SCALE_V, TONE_HZ, SAMPLE_RATE_HZ, samples, SETTLE_S)
    return {
        "cutoff_hz": cutoff_hz(parameters),
        "atten_150k_db": float(attenuation_db(parameters, 150e3)),
        "gain_1k_db": float(gain_db(parameters, 1e3)),
        "noise_rms_v": noise_rms(parameters),
        "thd_db": thd_db(record, SAMPLE_RATE_HZ, TONE_HZ),
    }
