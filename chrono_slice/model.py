import json
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.special import ndtr

from . import eye, prbs

ORDER = 6                      # bits of history resolved by the de Bruijn run
HISTORIES = 1 << ORDER
CODES = 64                     # Vref and trim codes
DELAY_CODES = 128              # strobe delay codes
PHASES = 4
SIDES = 2                      # side 0 is the +h1 comparator, side 1 the -h1 comparator
STROBE_LAUNCH_UI = 0.5         # the strobe leaves the DRAM a quarter period after its bit
MIN_PULSE_UI = 12
POSITIONS = 128                # cells across one UI
BER_TARGET = 1e-12
RANDOM_JITTER = 5e-12          # s rms
AGGRESSOR_ORDER = 15
QUIET_STATE = 1                # aggressors rest high, where no current flows in their terminations
VOLTAGE_STEP = 50e-6           # grid of the slicer-input distributions
REPLAY_POINTS = 64             # samples per UI of a replayed waveform

# Transient runs carry no device noise, so a comparator vote is given 1 mV rms unless the figures say otherwise
ASSUMED_VOTE_NOISE = 1e-3


# INPUT CHECKS

def _finite(name, value, ndim=1, allow_inf=False):
    array = np.asarray(value, dtype=float)
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), not shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if np.any(np.isnan(array)):
        raise ValueError(f"{name} holds NaN")
    if allow_inf:
        if np.any(array == -np.inf):
            raise ValueError(f"{name} holds -inf")
    elif not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds inf")
    return array


def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, not {value}")
    return float(value)


def _bits(name, value, minimum=1):
    array = np.asarray(value)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a 1-D array of at least {minimum} bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int64)


def _code(name, code, count=CODES):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < count:
        raise ValueError(f"{name} must be a whole number in 0..{count - 1}, not {code!r}")
    return int(code)


def _pairs(name, value):
    """(time, value) rows of a response sampled at uneven times from its edge."""
    array = _finite(name, value, ndim=2)
    if array.shape[1] != 2 or array.shape[0] < 2:
        raise ValueError(f"{name} must hold at least two (time, value) rows, not shape {array.shape}")
    if array[0, 0] < 0 or np.any(np.diff(array[:, 0]) <= 0):
        raise ValueError(f"{name}: times must start at or after the edge and increase strictly")
    return array


def is_de_bruijn(bits, order=ORDER):
    """True when bits repeat one period of 2**order bits that holds every order-bit word exactly once."""
    bits = np.asarray(bits)
    period = 1 << order
    if bits.ndim != 1 or bits.size < period or not np.all((bits == 0) | (bits == 1)):
        return False
    cycle = bits[:period].astype(np.int64)
    if not np.array_equal(bits, np.resize(cycle, bits.size)):
        return False
    words = np.zeros(period, dtype=np.int64)
    for k in range(order):
        words = words << 1 | np.roll(cycle, -k)
    return np.unique(words).size == period


def de_bruijn(order=ORDER):
    """One period of the binary de Bruijn sequence from concatenated Lyndon words."""
    sequence, word = [], [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for bit in range(word[t - p] + 1, 2):
            word[t] = bit
            extend(t + 1, t)

    extend(1, 1)
    return np.array(sequence, dtype=np.uint8)


# BLOCK FIGURES

@dataclass
class BlockFigures:
    """Figures of the transistor runs at one corner, SI units, waveforms sampled every dt from their launch."""

    corner: str
    ui: float
    vdd: float
    dt: float
    boost: int
    vref_code: int
    vref_gain: float               # slicer-input volts per volt of Vref, negative
    vref_step: float               # V of Vref per code
    pulse_rise: np.ndarray         # isolated 1 in 0s, minus level_low
    pulse_fall: np.ndarray         # isolated 0 in 1s, minus level_high
    level_high: float
    level_low: float
    debruijn_bits: np.ndarray
    debruijn_wave: np.ndarray
    cursor_delay: float            # bit launch to its main cursor at the slicer input
    decision_input: np.ndarray
    decision_delay: np.ndarray     # CKS edge to mux_sr output, inf where undecided
    comparator_delay: np.ndarray   # CKS edge to the selected comparator's output at vdd / 4, inf where undecided
    cks_width: float               # shortest CKS pulse at the comparator pins
    capture_deadline: float        # shortest CKS edge to the retimer's capture of that bit, less the flop's setup
    lsb: float
    offset: float                  # systematic threshold at the DAC's zero
    residual: float                # worst offset left after calibration
    clock_codes: np.ndarray
    clock_delay: np.ndarray        # DQS launch edge to the CKS edge it fires
    aggressor_dt: float
    aggressor_rise_slicer: np.ndarray
    aggressor_fall_slicer: np.ndarray
    aggressor_rise_vref: np.ndarray = None
    aggressor_fall_vref: np.ndarray = None
    cks_shift_rise: np.ndarray = None  # rows of (time after the aggressor edge, shift)
    cks_shift_fall: np.ndarray = None
    cks_shift_code: int = None
    aggressor_launch: float = 0.0  # aggressor bit n leaves this long after victim bit n
    vote_noise: float = ASSUMED_VOTE_NOISE

    ARRAYS = ("pulse_rise", "pulse_fall", "debruijn_bits", "debruijn_wave", "decision_input", "decision_delay",
              "comparator_delay", "clock_codes", "clock_delay", "aggressor_rise_slicer", "aggressor_fall_slicer",
              "aggressor_rise_vref", "aggressor_fall_vref", "cks_shift_rise", "cks_shift_fall")

    def check(self):
        """Raise ValueError on a missing, garbled or inconsistent figure."""
        for name in ("ui", "vdd", "dt", "lsb", "vref_step", "aggressor_dt", "cks_width", "capture_deadline"):
            _positive(name, getattr(self, name))
        for name in ("level_high", "level_low", "cursor_delay", "offset", "residual", "vref_gain", "aggressor_launch",
                     "vote_noise"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite, not {getattr(self, name)}")
        if self.level_high <= self.level_low:
            raise ValueError(f"level_high ({self.level_high}) is not above level_low ({self.level_low})")
        if self.vref_gain >= 0:
            raise ValueError(f"vref_gain must be negative (a higher Vref lowers sp - sn), not {self.vref_gain}")
        if self.residual < 0 or self.vote_noise < 0:
            raise ValueError("residual and vote_noise must not be negative")
        if self.cursor_delay <= 0:
            raise ValueError(f"cursor_delay must be positive, not {self.cursor_delay}")
        _code("vref_code", self.vref_code)

        # FRONT END
        for name in ("pulse_rise", "pulse_fall"):
            pulse = _finite(name, getattr(self, name))
            if pulse.size * self.dt < MIN_PULSE_UI * self.ui:
                raise ValueError(f"{name} covers {pulse.size * self.dt / self.ui:.1f} UI, at least {MIN_PULSE_UI} are needed")
        if not is_de_bruijn(self.debruijn_bits):
            raise ValueError(f"debruijn_bits is not an order-{ORDER} de Bruijn sequence played whole")
        if np.asarray(self.debruijn_bits).size < 2 * HISTORIES:
            raise ValueError("debruijn_bits must repeat its period at least twice")
        _finite("debruijn_wave", self.debruijn_wave)

        # COMPARATOR
        inputs = _finite("decision_input", self.decision_input)
        for name in ("decision_delay", "comparator_delay"):
            delays = _finite(name, getattr(self, name), allow_inf=True)
            if inputs.shape != delays.shape or inputs.size < 2:
                raise ValueError(f"decision_input and {name} differ in length ({inputs.size} and {delays.size})")
            if np.any(delays <= 0):
                raise ValueError(f"{name} holds a delay that is not positive")

        # CLOCK PATH
        codes = _finite("clock_codes", self.clock_codes)
        delays = _finite("clock_delay", self.clock_delay)
        if codes.shape != delays.shape:
            raise ValueError(f"clock_codes and clock_delay differ in length ({codes.size} and {delays.size})")
        last = DELAY_CODES - 1
        if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != last:
            raise ValueError(f"clock_codes must be whole codes, increasing, from 0 to {DELAY_CODES - 1}")

        # AGGRESSORS
        for name in ("aggressor_rise_slicer", "aggressor_fall_slicer"):
            if _finite(name, getattr(self, name)).size < 2:
                raise ValueError(f"{name} needs at least two samples")
        for name in ("aggressor_rise_vref", "aggressor_fall_vref"):
            if getattr(self, name) is not None:
                _finite(name, getattr(self, name))
        given = [getattr(self, name) is not None for name in ("cks_shift_rise", "cks_shift_fall", "cks_shift_code")]
        if any(given) and not all(given):
            raise ValueError("cks_shift_rise, cks_shift_fall and cks_shift_code come together")
        if all(given):
            _pairs("cks_shift_rise", self.cks_shift_rise)
            _pairs("cks_shift_fall", self.cks_shift_fall)
            _code("cks_shift_code", self.cks_shift_code, DELAY_CODES)
        return self

    def to_dict(self):
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, (np.ndarray, np.generic)):
                value = value.tolist()
            record[item.name] = value
        return record

    @classmethod
    def from_dict(cls, record):
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(record) - names)
        if unknown:
            raise ValueError(f"unknown block figures: {unknown}")
        values = dict(record)
        for name in cls.ARRAYS:
            if values.get(name) is not None:
                values[name] = np.asarray(values[name], dtype=np.uint8 if name == "debruijn_bits" else float)
        try:
            figures = cls(**values)
        except TypeError as error:
            raise ValueError(f"block figures: {error}") from None
        return figures.check()

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict()))

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))


# FRONT END

def pulse_response(pulse_rise, pulse_fall):
    """Mean pulse p(t) = (rise - fall) / 2, used for the bits outside the resolved history."""
    rise = _finite("pulse_rise", pulse_rise)
    fall = _finite("pulse_fall", pulse_fall)
    if rise.shape != fall.shape:
        raise ValueError(f"pulse_rise and pulse_fall differ in length ({rise.size} and {fall.size})")
    return (rise - fall) / 2


def pulse_at(pulse, dt, age):
    """Pulse value at age after launch, zero before launch and past the record."""
    return np.interp(age, np.arange(pulse.size) * dt, pulse, left=0.0, right=0.0)


def outside_lags(pulse, dt, ui, cursor_delay):
    """Lags of the bits whose pulse reaches the current UI, outside the resolved history (negative lags are later bits)."""
    record = pulse.size * dt
    earliest = -int(np.ceil((cursor_delay + 0.5 * ui) / ui))
    latest = int(np.ceil((record - cursor_delay + 0.5 * ui) / ui))
    return np.array([lag for lag in range(earliest, latest + 1) if not 0 <= lag < ORDER], dtype=np.int64)


def tail_amplitudes(pulse, dt, ui, cursor_delay, positions, lags):
    """p(L*ui + cursor_delay + (x - 0.5)*ui) for every lag L and position x in UI."""
    ages = lags[:, None] * ui + cursor_delay + (np.asarray(positions)[None, :] - 0.5) * ui
    return pulse_at(pulse, dt, ages)


def history_index(history):
    """Index of the last ORDER bits, oldest as the MSB."""
    index = 0
    for bit in history[-ORDER:]:
        index = index << 1 | int(bit)
    return index


def levels_by_history(bits, wave, dt, ui, cursor_delay, pulse, positions):
    """Slicer-input level of every 6-bit history at each position of its UI, from the de Bruijn run.

    Bits outside the history add (b - 1/2) * p to the run, so their mean share is taken out with the mean pulse:
    the table holds each history with every other bit at 1/2.
    """
    bits = _bits("debruijn_bits", bits)
    if not is_de_bruijn(bits):
        raise ValueError(f"debruijn_bits is not an order-{ORDER} de Bruijn sequence played whole")
    wave = _finite("debruijn_wave", wave)
    _positive("dt", dt)
    _positive("ui", ui)
    positions = _finite("positions", positions)
    lags = outside_lags(pulse, dt, ui, cursor_delay)

    # Each history is read where all its outside bits were played and the run covers its UI
    first = max(lags.max(), ORDER - 1)
    last = bits.size - 1 - max(-lags.min(), 0)
    last_in_wave = int(np.floor(((wave.size - 1) * dt - cursor_delay - (positions.max() - 0.5) * ui) / ui))
    last = min(last, last_in_wave)
    if last - first + 1 < HISTORIES:
        raise ValueError(f"the de Bruijn run is too short for the pulse's reach: bits {first}..{last} hold no whole period")

    time = np.arange(wave.size) * dt
    tails = tail_amplitudes(pulse, dt, ui, cursor_delay, positions, lags)
    levels = np.full((HISTORIES, positions.size), np.nan)
    for n in range(last - HISTORIES + 1, last + 1):
        instants = n * ui + cursor_delay + (positions - 0.5) * ui
        outside = bits[n - lags] - 0.5
        levels[history_index(bits[n - ORDER + 1:n + 1])] = np.interp(instants, time, wave) - outside @ tails
    return levels


def thresholds(levels, tails, lags, position_index):
    """DFE thresholds at the midpoints after a long run of 1s and of 0s, as characterise.Pulse defines them.

    The isolated bit sits inside a long run on both sides, so every outside bit takes the run's value. Returns
    (after a 1, after a 0).
    """
    run = 0.5 * tails[:, position_index].sum()
    high = levels[HISTORIES - 1, position_index] + run
    zero_after_one = levels[HISTORIES - 2, position_index] + run
    one_after_zero = levels[1, position_index] - run
    low = levels[0, position_index] - run
    return (high + zero_after_one) / 2, (one_after_zero + low) / 2


# COMPARATOR

def settling_bound(inputs, delays, deadline, name="delay"):
    """Smallest |input| whose delays meet deadline, worse of the two signs, interpolated between measured inputs.

    When every measured input meets the deadline, the bound is extrapolated below the smallest of them with the
    latch's regeneration law, delay = t0 + tau * ln(1 / input), with tau from the two smallest inputs. A sign whose
    delay does not grow as the input shrinks keeps its smallest measured input as the bound.
    """
    inputs = _finite("decision_input", inputs)
    delays = _finite(name, delays, allow_inf=True)
    if inputs.shape != delays.shape:
        raise ValueError(f"decision_input and {name} differ in length ({inputs.size} and {delays.size})")
    deadline = _positive("deadline", deadline)

    worst = 0.0
    for sign in (1, -1):
        chosen = sign * inputs > 0
        if not chosen.any():
            raise ValueError(f"no {name} was measured for {'positive' if sign > 0 else 'negative'} inputs")
        size = sign * inputs[chosen]
        late = delays[chosen]
        order = np.argsort(size)
        size, late = size[order], late[order]
        slow = np.flatnonzero(late > deadline)
        if slow.size == 0:
            tau = (late[0] - late[1]) / np.log(size[1] / size[0]) if size.size > 1 else 0.0
            worst = max(worst, size[0] * np.exp(-(deadline - late[0]) / tau) if tau > 0 else size[0])
            continue
        if slow[-1] == size.size - 1:
            raise ValueError(f"the largest input ({size[-1] * 1e3:.3g} mV) misses the {deadline * 1e12:.4g} ps "
                             f"deadline of {name}")
        below, above = slow[-1], slow[-1] + 1
        if np.isinf(late[below]):
            bound = size[above]
        else:
            bound = size[below] + (size[above] - size[below]) * (late[below] - deadline) / (late[below] - late[above])
        worst = max(worst, bound)
    return float(worst)


def min_input(decision_input, comparator_delay, cks_width, decision_delay, capture_deadline):
    """Smallest |input| that meets both deadlines a decision can miss, worse of the two signs.

    The selected comparator must have resolved before CKS falls, because the first stage then resets, and the
    mux_sr output must have settled before the retimer captures it. The next phase's select settles long before
    its own comparator decides, so the DFE loop adds no deadline of its own.
    """
    return max(settling_bound(decision_input, comparator_delay, cks_width, "comparator_delay"),
               settling_bound(decision_input, decision_delay, capture_deadline, "decision_delay"))


# AGGRESSORS

def _response_pairs(name, value, dt=None):
    if dt is None:
        return _pairs(name, value)
    samples = _finite(name, value)
    return np.column_stack((np.arange(samples.size) * dt, samples))


def response_at(pairs, age):
    """Edge response at age: zero before the edge, linear from zero to the first row, held past the last."""
    time, value = pairs[:, 0], pairs[:, 1]
    if time[0] > 0:
        time, value = np.concatenate(([0.0], time)), np.concatenate(([0.0], value))
    result = np.interp(age, time, value)
    return np.where(age < 0, 0.0, result)


def superpose(bits, offsets, ui, rise, fall, initial=QUIET_STATE, periodic=False):
    """Sum of edge responses at aggressor launch of bit n plus each offset, shape (bits, offsets).

    rise and fall are (time, value) rows. A response is held at its last value past its record, and the state
    before the responses' reach adds the fall's final value when it is low, so the sum is exact for the quiet
    (high) state and for responses that settle to opposite values.
    """
    bits = _bits("bits", bits)
    offsets = _finite("offsets", offsets)
    _positive("ui", ui)
    if initial not in (0, 1):
        raise ValueError(f"initial must be 0 or 1, not {initial}")
    rise = _pairs("rise", rise)
    fall = _pairs("fall", fall)

    record = max(rise[-1, 0], fall[-1, 0])
    newest = int(np.ceil(-offsets.max() / ui))
    oldest = int(np.ceil((record - offsets.min()) / ui))
    lags = np.arange(newest, oldest + 1)
    ages = lags[:, None] * ui + offsets[None, :]
    rise_table, fall_table = response_at(rise, ages), response_at(fall, ages)

    # Bits from oldest + 1 before the first to -newest after the last
    span = np.arange(-oldest - 2, bits.size + max(-newest, 0))
    if periodic:
        states = bits[span % bits.size]
    else:
        states = np.where(span < 0, initial, bits[np.clip(span, 0, bits.size - 1)])
    rising = ((states[1:] == 1) & (states[:-1] == 0)).astype(float)
    falling = ((states[1:] == 0) & (states[:-1] == 1)).astype(float)
    base = oldest + 1                  # position of bit 0 in rising and falling

    index = base + np.arange(bits.size)[:, None] - lags[None, :]
    total = rising[index] @ rise_table + falling[index] @ fall_table
    before = states[1:][base + np.arange(bits.size) - oldest - 1]
    return total + np.where(before == QUIET_STATE, 0.0, fall[-1, 1])[:, None]


def ssn_waveform(bits, rise, fall, dt, ui, points=16, initial=QUIET_STATE, periodic=False):
    """Supply noise at the slicer input from the aggressors playing bits, as (time from launch of bit 0, volts)."""
    _positive("dt", dt)
    if points < 1:
        raise ValueError(f"points must be at least 1, not {points}")
    offsets = np.arange(points) / points * ui
    value = superpose(bits, offsets, ui, _response_pairs("rise", rise, dt), _response_pairs("fall", fall, dt),
                      initial, periodic)
    time = (np.arange(len(bits))[:, None] + offsets[None, :] / ui) * ui
    return time.ravel(), value.ravel()


def cks_shift(bits, rise, fall, ui, offset, initial=QUIET_STATE, periodic=True):
    """Shift of the CKS edge that lies offset after each aggressor launch (s), from (time, shift) rows."""
    return superpose(bits, [offset], ui, rise, fall, initial, periodic)[:, 0]


def ring_q(response):
    """Quality factor of the ring in an aggressor response, from the decay of its alternating peaks.

    Successive peaks half a period apart fall by exp(-delta / 2), and Q = sqrt(4 pi^2 + delta^2) / (2 delta).
    Peaks start at the largest one and stop below 2% of it. A response that does not ring gives 0.5.
    """
    response = _finite("response", response)
    ringing = response - response[-1]
    crossings = np.flatnonzero(np.signbit(ringing[:-1]) != np.signbit(ringing[1:])) + 1
    bounds = np.concatenate(([0], crossings, [ringing.size]))
    peaks = np.array([np.abs(ringing[start:stop]).max() for start, stop in zip(bounds[:-1], bounds[1:])])
    largest = int(np.argmax(peaks))
    peaks = peaks[largest:]
    faint = np.flatnonzero(peaks < 0.02 * peaks[0])
    peaks = peaks[:faint[0]] if faint.size else peaks
    if peaks.size < 2:
        return 0.5
    delta = 2 * np.log(peaks[0] / peaks[-1]) / (peaks.size - 1)
    if delta <= 0:
        raise ValueError("the aggressor response grows: no decay to take a Q from")
    return float(np.sqrt(4 * np.pi ** 2 + delta ** 2) / (2 * delta))


def worst_aggressor_segment(pattern, victim_bits, rise, fall, ui, offset, initial=QUIET_STATE):
    """Start in pattern (cyclic) of the segment that, played by the aggressors against victim_bits, hurts most.

    The segment starts from the initial state, aggressor bit k is launched with victim bit k, and the victim's
    bit n is sampled offset after that launch. The harm at a bit is the SSN against it, -(2 v - 1) * ssn, and a
    segment scores its largest harm. Returns (start, score in volts), the lower start on a tie.
    """
    pattern = _bits("pattern", pattern, minimum=2)
    victim = _bits("victim_bits", victim_bits)
    rise = _pairs("rise", rise)
    fall = _pairs("fall", fall)
    _positive("ui", ui)
    if victim.size > pattern.size:
        raise ValueError(f"victim_bits ({victim.size}) is longer than the pattern ({pattern.size})")

    count = victim.size
    ages = (np.arange(count)[None, :] - np.arange(count)[:, None]) * ui + offset   # [edge bit, sampled bit]
    rise_table, fall_table = response_at(rise, ages), response_at(fall, ages)

    starts = np.arange(pattern.size)
    segments = pattern[(starts[:, None] + np.arange(count)[None, :]) % pattern.size]
    before = np.column_stack((np.full(pattern.size, initial), segments[:, :-1]))
    rising = ((segments == 1) & (before == 0)).astype(float)
    falling = ((segments == 0) & (before == 1)).astype(float)
    ssn = rising @ rise_table + falling @ fall_table
    if initial != QUIET_STATE:
        ssn += fall[-1, 1]

    harm = (-(2.0 * victim - 1)[None, :] * ssn).max(axis=1)
    start = int(np.argmax(harm))
    return start, float(harm[start])


# STATISTICAL EYE

def isi_distribution(amplitudes, step=VOLTAGE_STEP):
    """Distribution of sum((b - 1/2) * a) over independent equiprobable bits, on a grid of step volts.

    Returns (values, probabilities).
    """
    amplitudes = np.asarray(amplitudes, dtype=float).ravel()
    if not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes hold NaN or inf")
    _positive("step", step)
    probability = np.ones(1)
    for shift in np.abs(np.round(amplitudes / step).astype(np.int64)):
        if shift == 0:
            continue
        wider = np.zeros(probability.size + shift)
        wider[:probability.size] += 0.5 * probability
        wider[shift:] += 0.5 * probability
        probability = wider
    values = (np.arange(probability.size) - (probability.size - 1) / 2) * step
    return values, probability


def _histogram(samples, step):
    """Samples on a grid of step volts centred on zero: (values, probabilities)."""
    bins = np.round(np.asarray(samples, dtype=float) / step).astype(np.int64)
    reach = int(np.abs(bins).max()) if bins.size else 0
    probability = np.bincount(bins + reach, minlength=2 * reach + 1) / bins.size
    return (np.arange(probability.size) - reach) * step, probability


@dataclass
class StatisticalEye:
    positions: np.ndarray   # UI, cell centres
    height: np.ndarray      # V, opening at the BER target at the matching h1 thresholds
    error: np.ndarray       # decision error probability per bit at each position
    target: float

    @property
    def best(self):
        return int(np.argmax(self.height))

    @property
    def eye_height(self):
        return float(self.height.max())

    @property
    def centre_ui(self):
        return float(self.positions[self.best])

    @property
    def eye_width_ui(self):
        """Width of the run of positive height around the best position, edges interpolated, 0 and 1 at the ends."""
        if self.height.max() <= 0:
            return 0.0
        left = right = self.best
        while left > 0 and self.height[left - 1] > 0:
            left -= 1
        while right < self.height.size - 1 and self.height[right + 1] > 0:
            right += 1
        x, h = self.positions, self.height
        start = 0.0 if left == 0 else x[left - 1] + (x[left] - x[left - 1]) * -h[left - 1] / (h[left] - h[left - 1])
        stop = 1.0 if right == h.size - 1 else x[right] + (x[right + 1] - x[right]) * h[right] / (h[right] - h[right + 1])
        return float(stop - start)


def statistical_eye(positions, levels, tails, noise, threshold_plus, threshold_minus, decision_loss=0.0,
                    vote_noise=0.0, target=BER_TARGET, step=VOLTAGE_STEP):
    """Statistical eye from the history levels, the outside-bit amplitudes and sampled supply noise.

    Bits are independent and equiprobable. At each position the slicer input is a history level (64, equally
    likely) plus the outside bits' ISI (tails, shape (lags, positions)) plus one supply-noise sample (noise, shape
    (samples, positions), or None), the three independent. After a 1 the level is judged at threshold_plus, after
    a 0 at threshold_minus. Height is the target quantile of the 1s' margin plus that of the 0s', each the worse of
    the two sides, which is how eye.fold_eye folds about the matching h1 threshold. The error probability counts a
    margin under decision_loss (offset plus late decisions) after Gaussian vote noise.
    """
    positions = _finite("positions", positions)
    levels = _finite("levels", levels, ndim=2)
    tails = np.asarray(tails, dtype=float)
    if levels.shape != (HISTORIES, positions.size):
        raise ValueError(f"levels must have shape ({HISTORIES}, {positions.size}), not {levels.shape}")
    if tails.ndim != 2 or tails.shape[1] != positions.size or not np.all(np.isfinite(tails)):
        raise ValueError(f"tails must be finite with shape (lags, {positions.size})")
    if noise is not None:
        noise = _finite("noise", noise, ndim=2)
        if noise.shape[1] != positions.size:
            raise ValueError(f"noise must have {positions.size} columns, not {noise.shape[1]}")
    if not 0 < target < 1:
        raise ValueError(f"target must lie between 0 and 1, not {target}")
    if decision_loss < 0 or vote_noise < 0:
        raise ValueError("decision_loss and vote_noise must not be negative")

    index = np.arange(HISTORIES)
    previous, current = index >> 1 & 1, index & 1
    height = np.empty(positions.size)
    error = np.empty(positions.size)
    for i in range(positions.size):
        values, probability = isi_distribution(tails[:, i], step)
        if noise is not None:
            _, supply = _histogram(noise[:, i], step)
            probability = np.convolve(probability, supply)
            values = (np.arange(probability.size) - (probability.size - 1) / 2) * step

        # Margin to the own threshold, positive when right, for every history and noise value
        threshold = np.where(previous == 1, threshold_plus, threshold_minus)
        sign = 2.0 * current - 1
        base = sign * (levels[:, i] - threshold)
        margins = base[:, None] + sign[:, None] * values[None, :]

        if vote_noise > 0:
            wrong = ndtr((decision_loss - margins) / vote_noise)
        else:
            wrong = (margins < decision_loss).astype(float)
        error[i] = float((wrong @ probability).mean())

        # Target quantile of each side's margin, each history weighing 1/16 of its side
        quantiles = {}
        for side in (0, 1):
            for bit in (0, 1):
                chosen = (previous == side) & (current == bit)
                flat = margins[chosen].ravel()
                weight = np.tile(probability, int(chosen.sum())) / chosen.sum()
                order = np.argsort(flat, kind="stable")
                reached = np.searchsorted(np.cumsum(weight[order]), target * (1 - 1e-9))
                quantiles[side, bit] = flat[order][min(reached, flat.size - 1)]
        height[i] = min(quantiles[0, 1], quantiles[1, 1]) + min(quantiles[0, 0], quantiles[1, 0])
    return StatisticalEye(positions=positions, height=height, error=error, target=target)


def joint_error(positions, levels, tails, noise, shifts, threshold_plus, threshold_minus, decision_loss=0.0,
                vote_noise=0.0, resolution=None, step=VOLTAGE_STEP):
    """Decision error probability in each cell for each CKS shift, with the supply noise of the same aggressor bits.

    Row n of noise (V, at every position) and shifts[n] (UI) come from one aggressor history, so a victim bit whose
    CKS moves by shifts[n] sees noise[n] wherever the edge lands. Histories, outside-bit ISI and vote noise are as
    in statistical_eye. Shifts are grouped on a grid of resolution UI (none: every distinct shift its own group).
    Returns (shift of each group, its weight, its mean error in every cell), the rows summing to the cell errors
    of statistical_eye with the same noise.
    """
    positions = _finite("positions", positions)
    levels = _finite("levels", levels, ndim=2)
    tails = np.asarray(tails, dtype=float)
    noise = _finite("noise", noise, ndim=2)
    shifts = _finite("shifts", shifts)
    if levels.shape != (HISTORIES, positions.size):
        raise ValueError(f"levels must have shape ({HISTORIES}, {positions.size}), not {levels.shape}")
    if tails.ndim != 2 or tails.shape[1] != positions.size or not np.all(np.isfinite(tails)):
        raise ValueError(f"tails must be finite with shape (lags, {positions.size})")
    if noise.shape != (shifts.size, positions.size):
        raise ValueError(f"noise must have shape ({shifts.size}, {positions.size}), one row a shift, not {noise.shape}")
    if decision_loss < 0 or vote_noise < 0:
        raise ValueError("decision_loss and vote_noise must not be negative")
    _positive("step", step)

    if resolution is None:
        values, group = np.unique(shifts, return_inverse=True)
    else:
        bins = np.round(shifts / _positive("resolution", resolution)).astype(np.int64)
        unique, group = np.unique(bins, return_inverse=True)
        values = unique * resolution
    counts = np.bincount(group, minlength=values.size)

    index = np.arange(HISTORIES)
    previous, current = index >> 1 & 1, index & 1
    threshold = np.where(previous == 1, threshold_plus, threshold_minus)
    sign = 2.0 * current - 1
    quantised = np.round(noise / step).astype(np.int64)
    rows = np.empty((values.size, positions.size))
    for i in range(positions.size):
        _, probability = isi_distribution(tails[:, i], step)
        first = -(probability.size - 1) / 2

        # Error of every history against the total noise t = ISI + supply, on the grid that covers both
        low, high = quantised[:, i].min(), quantised[:, i].max()
        total = (first + low + np.arange(probability.size + high - low)) * step
        base = sign * (levels[:, i] - threshold)
        margins = base[:, None] + sign[:, None] * total[None, :]
        if vote_noise > 0:
            wrong = ndtr((decision_loss - margins) / vote_noise).mean(axis=0)
        else:
            wrong = (margins < decision_loss).mean(axis=0)

        # Mean over the ISI at every supply-noise value, then over the aggressor histories of each shift group
        given = np.correlate(wrong, probability, mode="valid")
        rows[:, i] = np.bincount(group, weights=given[quantised[:, i] - low], minlength=values.size) / counts
    return values, counts / shifts.size, rows


# TIMING

def bathtub(error, shifts, sigma, instants=None, weights=None):
    """Error probability against the nominal sampling instant (UI) under jitter.

    The sampling instant is the nominal one plus a deterministic shift (shifts, UI) plus Gaussian random jitter of
    sigma UI rms. error holds the decision error probability in equal cells across [0, 1), and an instant outside
    the bit counts as an error. With error 1-D the shifts are equally likely and independent of it. With error 2-D,
    row n is the error that goes with shifts[n], which has weight weights[n] (equal by default), so the voltage
    noise and the shift are carried jointly. Returns (instants, probability).
    """
    error = np.asarray(error, dtype=float)
    shifts = _finite("shifts", shifts)
    _positive("sigma", sigma)
    if instants is None:
        instants = np.linspace(0.0, 1.0, 1001)
    instants = _finite("instants", instants)
    if error.ndim == 1:
        error = _finite("error", error)
        if weights is not None:
            raise ValueError("weights go with one error row a shift")
        values, weights = _histogram(shifts, sigma / 20)
        keep = weights > 0
        values, weights = values[keep], weights[keep]
        rows = np.broadcast_to(error, (values.size, error.size))
    else:
        error = _finite("error", error, ndim=2)
        if error.shape[0] != shifts.size:
            raise ValueError(f"error has {error.shape[0]} rows for {shifts.size} shifts")
        weights = np.full(shifts.size, 1 / shifts.size) if weights is None else _finite("weights", weights)
        if weights.shape != shifts.shape or np.any(weights < 0) or not np.isclose(weights.sum(), 1.0):
            raise ValueError("weights must be one non-negative weight a shift, summing to 1")
        values, rows = shifts, error
    if np.any((error < 0) | (error > 1)):
        raise ValueError("error must hold probabilities")

    edges = np.linspace(0.0, 1.0, rows.shape[1] + 1)
    probability = np.zeros(instants.size)
    for shift, weight, row in zip(values, weights, rows):
        where = (edges[None, :] - instants[:, None] - shift) / sigma
        inside = np.diff(ndtr(where), axis=1) @ row
        early = ndtr(where[:, 0])
        late = ndtr(-where[:, -1])
        probability += weight * (inside + early + late)
    return instants, np.clip(probability, 0.0, 1.0)


def timing_margin(instants, probability, instant, target=BER_TARGET):
    """Twice the smaller distance (UI) from instant to where the bathtub rises through target, 0 when closed there."""
    instants = _finite("instants", instants)
    probability = _finite("probability", probability)
    if instants.shape != probability.shape or np.any(np.diff(instants) <= 0):
        raise ValueError("instants must increase strictly and match probability in length")
    if not instants[0] <= instant <= instants[-1]:
        raise ValueError(f"instant {instant} lies outside the bathtub ({instants[0]} to {instants[-1]})")
    if not 0 < target < 1:
        raise ValueError(f"target must lie between 0 and 1, not {target}")

    logarithm = np.log10(np.maximum(probability, 1e-300))
    level = np.log10(target)
    if np.interp(instant, instants, logarithm) > level:
        return 0.0
    above = logarithm > level
    centre = int(np.searchsorted(instants, instant))

    def crossing(index, outward):
        inner, outer = index - outward, index
        fraction = (level - logarithm[inner]) / (logarithm[outer] - logarithm[inner])
        return instants[inner] + fraction * (instants[outer] - instants[inner])

    left_hits = np.flatnonzero(above[:centre])
    right_hits = np.flatnonzero(above[centre:]) + centre
    left = crossing(left_hits[-1], -1) if left_hits.size else instants[0]
    right = crossing(right_hits[0], 1) if right_hits.size else instants[-1]
    return float(2 * min(instant - left, right - instant))


def sampling_instant_ui(clock_delay, cursor_delay, ui):
    """CKS instant from the start of the bit its strobe edge belongs to, in UI.

    The strobe edge leaves STROBE_LAUNCH_UI after its bit and reaches CKS after clock_delay, and the bit starts at
    the slicer input half a UI before its cursor: s = STROBE_LAUNCH_UI + (clock_delay - cursor_delay) / ui + 0.5.
    """
    _positive("ui", ui)
    return STROBE_LAUNCH_UI + (clock_delay - cursor_delay) / ui + 0.5


# LINK MODEL

class LinkModel:
    """Slicer-input levels, comparator figures and clock timing at one corner, built from BlockFigures."""

    def __init__(self, figures, offsets=None, vote_noise=None):
        figures.check()
        self.figures = figures
        self.ui = figures.ui
        self.lsb = figures.lsb
        self.residual = figures.residual
        self.vote_noise = figures.vote_noise if vote_noise is None else float(vote_noise)
        if self.vote_noise < 0 or not np.isfinite(self.vote_noise):
            raise ValueError(f"vote_noise must be a non-negative number, not {self.vote_noise}")
        if offsets is None:
            offsets = np.full((PHASES, SIDES), figures.offset)
        self.offsets = _finite("offsets", offsets, ndim=2)
        if self.offsets.shape != (PHASES, SIDES):
            raise ValueError(f"offsets must have shape ({PHASES}, {SIDES}), not {self.offsets.shape}")
        self.min_input = min_input(figures.decision_input, figures.comparator_delay, figures.cks_width,
                                   figures.decision_delay, figures.capture_deadline)
        self.cursor_delay = figures.cursor_delay

        # LEVELS
        self.pulse = pulse_response(figures.pulse_rise, figures.pulse_fall)
        self.positions = (np.arange(POSITIONS) + 0.5) / POSITIONS
        self.lags = outside_lags(self.pulse, figures.dt, self.ui, self.cursor_delay)
        self.tails = tail_amplitudes(self.pulse, figures.dt, self.ui, self.cursor_delay, self.positions, self.lags)
        self.levels = levels_by_history(figures.debruijn_bits, figures.debruijn_wave, figures.dt, self.ui,
                                        self.cursor_delay, self.pulse, self.positions)
        cursor = int(np.argmin(np.abs(self.positions - 0.5)))
        self.threshold_plus, self.threshold_minus = thresholds(self.levels, self.tails, self.lags, cursor)

        # AGGRESSOR RESPONSES
        self.ssn_rise = _response_pairs("aggressor_rise_slicer", figures.aggressor_rise_slicer, figures.aggressor_dt)
        self.ssn_fall = _response_pairs("aggressor_fall_slicer", figures.aggressor_fall_slicer, figures.aggressor_dt)
        self._supply = None
        self._eye = None
        self._clock = None

    @property
    def h1(self):
        return (self.threshold_plus - self.threshold_minus) / 2

    def clock_delay(self, delay_code):
        """Strobe launch to CKS edge (s) at a code, shape-preserving cubic between the measured codes."""
        if self._clock is None:
            self._clock = PchipInterpolator(self.figures.clock_codes, self.figures.clock_delay)
        return float(self._clock(delay_code))

    # LOGIC VIEW

    def sampling_instant_ui(self, delay_code):
        """CKS instant in UI from the start of the bit a strobe edge would sample with a matched clock path.

        The integer part is the wrap, the fraction the position in the bit at the slicer input (0.5 at the cursor).
        """
        code = _code("delay_code", delay_code, DELAY_CODES)
        return float(sampling_instant_ui(self.clock_delay(code), self.cursor_delay, self.ui))

    def slicer_input(self, history, position_ui, vref_code):
        """Differential slicer input (V) at position_ui in the UI of the last bit of history (oldest bit first).

        Bits of history older than six add their mean-pulse share, and bits not given count at their mean. Vref
        moves the input by vref_gain * vref_step per code from the code of the front-end runs.
        """
        history = _bits("history", history, minimum=ORDER)
        if not (np.isfinite(position_ui) and 0 <= position_ui < 1):
            raise ValueError(f"position_ui must lie in [0, 1), not {position_ui}")
        code = _code("vref_code", vref_code)

        value = np.interp(position_ui, self.positions, self.levels[history_index(history)])
        older = (self.lags >= ORDER) & (self.lags < history.size)
        if older.any():
            shares = history[history.size - 1 - self.lags[older]] - 0.5
            value += shares @ np.array([np.interp(position_ui, self.positions, row) for row in self.tails[older]])
        return float(value + self.figures.vref_gain * self.figures.vref_step * (code - self.figures.vref_code))

    # SUPPLY NOISE

    def _aggressor_offset(self, position_ui):
        """Time from an aggressor bit's launch to the victim's instant at position_ui in the same bit."""
        return self.cursor_delay + (np.asarray(position_ui) - 0.5) * self.ui - self.figures.aggressor_launch

    def supply_noise(self):
        """SSN at the slicer input at every victim position over the aggressors' whole PRBS15, shape (bits, positions)."""
        if self._supply is None:
            pattern = prbs.prbs(AGGRESSOR_ORDER, (1 << AGGRESSOR_ORDER) - 1)
            self._supply = superpose(pattern, self._aggressor_offset(self.positions), self.ui, self.ssn_rise,
                                     self.ssn_fall, periodic=True)
        return self._supply

    def ssn_peak(self):
        """Largest |SSN| at the slicer input over PRBS15 (V), on the model's position grid."""
        return float(np.abs(self.supply_noise()).max())

    def ssn_q(self):
        """Q of the package ring seen at the slicer input, the higher of the rising and falling edge responses."""
        return max(ring_q(self.figures.aggressor_rise_slicer), ring_q(self.figures.aggressor_fall_slicer))

    def cks_shifts(self, delay_code=None):
        """Shift (s) of the CKS edge sampling each victim bit over PRBS15, from the responses at the trained code."""
        figures = self.figures
        if figures.cks_shift_code is None:
            raise ValueError("the figures hold no CKS-edge response (measure it at the trained delay code)")
        code = figures.cks_shift_code if delay_code is None else _code("delay_code", delay_code, DELAY_CODES)
        if code != figures.cks_shift_code:
            raise ValueError(f"the CKS-edge response was measured at code {figures.cks_shift_code}, not {code}")
        position = self.sampling_instant_ui(code) % 1.0
        pattern = prbs.prbs(AGGRESSOR_ORDER, (1 << AGGRESSOR_ORDER) - 1)
        return cks_shift(pattern, figures.cks_shift_rise, figures.cks_shift_fall, self.ui,
                         float(self._aggressor_offset(position)))

    def worst_aggressor_segment(self, victim_bits, delay_code):
        """Start and bits of the PRBS15 segment that hurts victim_bits most at the CKS instant of delay_code."""
        position = self.sampling_instant_ui(delay_code) % 1.0
        pattern = prbs.prbs(AGGRESSOR_ORDER, (1 << AGGRESSOR_ORDER) - 1)
        start, _ = worst_aggressor_segment(pattern, victim_bits, self.ssn_rise, self.ssn_fall, self.ui,
                                           float(self._aggressor_offset(position)))
        count = len(victim_bits)
        return start, pattern[(start + np.arange(count)) % pattern.size]

    # EYE AND MARGIN

    def statistical_eye(self):
        """Statistical eye with ISI, PRBS15 supply noise, residual offset, min_input and vote noise (see statistical_eye).

        Its cell errors take the supply noise alone. The timing margin uses joint_error, which adds the CKS shift
        of the same aggressor bits.
        """
        if self._eye is None:
            self._eye = statistical_eye(self.positions, self.levels, self.tails, self.supply_noise(),
                                        self.threshold_plus, self.threshold_minus, self.residual + self.min_input,
                                        self.vote_noise)
        return self._eye

    def bathtub(self, delay_code=None, random_jitter=RANDOM_JITTER, joint=True):
        """Bathtub from the eye, the SSN-driven CKS shifts over PRBS15 and Gaussian random jitter (s rms).

        Jointly, each aggressor history moves the CKS edge and the slicer input together. With joint false the
        shift is taken as independent of the voltage noise, as the statistical eye's cell errors would give.
        """
        shifts = self.cks_shifts(delay_code) / self.ui
        sigma = random_jitter / self.ui
        if not joint:
            return bathtub(self.statistical_eye().error, shifts, sigma)
        values, weights, rows = joint_error(self.positions, self.levels, self.tails, self.supply_noise(), shifts,
                                            self.threshold_plus, self.threshold_minus,
                                            self.residual + self.min_input, self.vote_noise, sigma / 20)
        return bathtub(rows, values, sigma, weights=weights)

    def timing_margin_ui(self, delay_code=None, random_jitter=RANDOM_JITTER, target=BER_TARGET, joint=True):
        """Timing margin (UI) at an estimated BER of target around the CKS instant of the trained code.

        Assumes random jitter of random_jitter rms, Gaussian and independent of the SSN-driven CKS shift, which
        is carried with the slicer-input noise of the same aggressor bits (see bathtub).
        """
        code = self.figures.cks_shift_code if delay_code is None else delay_code
        instants, probability = self.bathtub(code, random_jitter, joint)
        return timing_margin(instants, probability, self.sampling_instant_ui(code) % 1.0, target)

    def summary(self, delay_code=None):
        """Figures of the model bench, in the units their names give."""
        statistical = self.statistical_eye()
        shifts = self.cks_shifts(delay_code)
        return {
            "timing_margin_ui": self.timing_margin_ui(delay_code),
            "random_jitter_ps": RANDOM_JITTER * 1e12,
            "ber_target": BER_TARGET,
            "ssn_peak_mv": self.ssn_peak() * 1e3,
            "ssn_q": self.ssn_q(),
            "cks_shift_ps": float(np.abs(shifts).max() * 1e12),
            "eye_height_mv": statistical.eye_height * 1e3,
            "eye_width_ui": statistical.eye_width_ui,
            "h1_mv": float(self.h1) * 1e3,
            "min_input_mv": self.min_input * 1e3,
            "cks_width_ps": self.figures.cks_width * 1e12,
            "capture_deadline_ps": self.figures.capture_deadline * 1e12,
        }

    # REPLAY

    def replay_waveform(self, victim_bits, aggressor_bits, first_bit_time=0.0, aggressor_start=None,
                        points=REPLAY_POINTS):
        """Slicer input of a lane run that plays exactly these bits, as (time, volts).

        Victim bit n leaves the DRAM at first_bit_time + n * ui and aggressor bit n at aggressor_start + n * ui
        (default: aggressor_launch later than the victim). The line idles high before the first bit and holds the
        last one after it, and the aggressors rest in the quiet state before theirs.
        """
        victim = _bits("victim_bits", victim_bits, minimum=2)
        aggressor = _bits("aggressor_bits", aggressor_bits)
        if aggressor.size != victim.size:
            raise ValueError(f"aggressor_bits ({aggressor.size}) and victim_bits ({victim.size}) differ in length")
        if aggressor_start is None:
            aggressor_start = first_bit_time + self.figures.aggressor_launch
        fractions = np.arange(points) / points

        # Line idles high before bit 0
        padded = np.concatenate((np.ones(ORDER - 1, dtype=np.int64), victim))
        window = np.lib.stride_tricks.sliding_window_view(padded, ORDER)
        rows = window @ (1 << np.arange(ORDER - 1, -1, -1))
        levels = np.array([np.interp(fractions, self.positions, row) for row in self.levels])
        value = levels[rows]

        # Bits outside each history
        tails = tail_amplitudes(self.pulse, self.figures.dt, self.ui, self.cursor_delay, fractions, self.lags)
        others = np.arange(victim.size)[:, None] - self.lags[None, :]
        states = np.where(others < 0, 1, victim[np.clip(others, 0, victim.size - 1)])
        value += (states - 0.5) @ tails

        # Supply noise
        offsets = first_bit_time - aggressor_start + self.cursor_delay + (fractions - 0.5) * self.ui
        value += superpose(aggressor, offsets, self.ui, self.ssn_rise, self.ssn_fall)

        start = first_bit_time + self.cursor_delay - 0.5 * self.ui
        time = start + (np.arange(victim.size)[:, None] + fractions[None, :]) * self.ui
        return time.ravel(), value.ravel()

    def replay_eye(self, victim_bits, aggressor_bits, first_bit_time=0.0, aggressor_start=None, h1=None, fold_from=0):
        """Eye height (V) and width (UI) of the replayed slicer input at the matching h1 threshold, as eye.fold_eye.

        Bits before fold_from are played but not folded, as a lane bench leaves out its preamble. h1 defaults to
        the model's own.
        """
        time, value = self.replay_waveform(victim_bits, aggressor_bits, first_bit_time, aggressor_start)
        if not 0 <= fold_from < len(victim_bits) - 1:
            raise ValueError(f"fold_from must leave bits to fold, not {fold_from}")
        first = first_bit_time + self.cursor_delay - 0.5 * self.ui
        kept = time >= first + fold_from * self.ui
        opening = eye.fold_eye(time[kept], value[kept], np.asarray(victim_bits), self.ui, first,
                               h1=self.h1 if h1 is None else h1)
        return opening.height, opening.width_ui

    # STORAGE

    @classmethod
    def from_figures(cls, figures, offsets=None, vote_noise=None):
        return cls(figures, offsets, vote_noise)

    def to_json(self, path):
        record = {"figures": self.figures.to_dict(), "offsets": self.offsets.tolist(), "vote_noise": self.vote_noise}
        Path(path).write_text(json.dumps(record))

    @classmethod
    def from_json(cls, path):
        record = json.loads(Path(path).read_text())
        missing = {"figures", "offsets", "vote_noise"} - set(record)
        if missing:
            raise ValueError(f"{path}: no {sorted(missing)}")
        return cls(BlockFigures.from_dict(record["figures"]), record["offsets"], record["vote_noise"])

    @classmethod
    def synthetic(cls, seed=1):
        """A tt-like model with no transistor runs, for the logic bench and tests (see synthetic_figures)."""
        rng = np.random.default_rng(seed)
        figures = synthetic_figures()
        offsets = figures.offset + rng.normal(0.0, SYNTHETIC_MISMATCH, (PHASES, SIDES))
        return cls(figures, offsets)


# SYNTHETIC CORNER

SYNTHETIC_MISMATCH = 4e-3     # V rms comparator offset between samples


def _synthetic_step(time, delay, ui):
    """Board trace and input stage as a two-pole step with a slow skin-effect share, 80 ps ramp at the source."""
    fast, slow, share = 0.3 * ui, 1.0e-9, 0.35
    ramp = 80e-12
    smeared = np.zeros_like(time)
    for fraction in np.linspace(0, 1, 9):
        age = np.maximum(time - delay - fraction * ramp, 0.0)
        smeared += (1 - share) * (1 - np.exp(-age / fast) * (1 + age / fast)) + share * (1 - np.exp(-age / slow))
    return smeared / 9


def _synthetic_front_end(bits, time, ui, delay, gain):
    """Compressing front end: tanh of the linear sum, with the high side compressing harder."""
    bits = np.asarray(bits, dtype=np.int64)
    step = _synthetic_step(time, delay, ui)
    linear = gain * (bits[0] - 0.5) * np.ones_like(time)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            shifted = np.interp(time - n * ui, time, step, left=0.0)
            linear += gain * (bits[n] - bits[n - 1]) * shifted
    high, low = 0.55, 0.8
    return np.where(linear > 0, high * np.tanh(linear / high), low * np.tanh(linear / low))


def _ring(time, amplitude, frequency, q, phase=0.0):
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - 1 / (4 * q * q))
    return amplitude * np.exp(-omega * time / (2 * q)) * np.sin(damped * time + phase)


def synthetic_figures():
    """Plausible tt block figures: h1 near 110 mV, clock path 0.55 UI late at code 0, 16 ps per delay code.

    The comparator resolves 20 mV in 230 ps and takes 40 ps more per e-fold below (never past 0.6 ns), and mux and
    latch add 150 ps.
    """
    ui, dt = 625e-12, 625e-12 / 64
    delay, gain = 1.2e-9, 1.25
    time = np.arange(int(40 * ui / dt)) * dt

    # FRONT END
    run = 20
    ones, zeros = [1] * run, [0] * run
    rise_wave = _synthetic_front_end(zeros + [1] + zeros * 3, np.arange(int(70 * ui / dt)) * dt, ui, delay, gain)
    fall_wave = _synthetic_front_end(ones + [0] + ones * 3, np.arange(int(70 * ui / dt)) * dt, ui, delay, gain)
    level_low, level_high = float(rise_wave[0]), float(fall_wave[0])
    start = int(round(run * ui / dt))
    pulse_rise = rise_wave[start:start + time.size] - level_low
    pulse_fall = fall_wave[start:start + time.size] - level_high
    average = (pulse_rise - pulse_fall) / 2
    cursor_delay = float(np.argmax(average) * dt)

    cycle = de_bruijn()
    played = np.concatenate([cycle] * 3)
    idle = 24
    wave_time = np.arange(int((idle + played.size + 8) * ui / dt + cursor_delay / dt)) * dt
    wave = _synthetic_front_end(np.concatenate((np.ones(idle, dtype=np.uint8), played)), wave_time, ui, delay, gain)
    wave = wave[int(round(idle * ui / dt)):]

    # COMPARATOR
    sizes = np.logspace(-5, -0.7, 40)
    resolve = 230e-12 + 40e-12 * np.log(20e-3 / sizes)
    resolve = np.where(resolve > 0.6e-9, np.inf, resolve)
    settle = resolve + 150e-12

    # CLOCK PATH
    late = 0.55
    codes = np.array([0, DELAY_CODES - 1])
    clock = cursor_delay - (STROBE_LAUNCH_UI + 0.5) * ui + (0.5 + late) * ui + codes * 16e-12

    # AGGRESSORS
    aggressor_dt = 10e-12
    ring_time = np.arange(int(20e-9 / aggressor_dt)) * aggressor_dt
    ssn_rise = _ring(ring_time, 24e-3, 200e6, 1.3)
    edges = np.arange(32) * ui + 0.3 * ui
    shift_rise = _ring(edges, 12e-12, 200e6, 1.3, 0.4)

    figures = BlockFigures(
        corner="tt", ui=ui, vdd=1.8, dt=dt, boost=0, vref_code=32, vref_gain=-0.75, vref_step=0.45 * 1.8 / 63,
        pulse_rise=pulse_rise, pulse_fall=pulse_fall, level_high=level_high, level_low=level_low,
        debruijn_bits=played, debruijn_wave=wave, cursor_delay=cursor_delay,
        decision_input=np.concatenate((-sizes[::-1], sizes)), decision_delay=np.concatenate((settle[::-1], settle)),
        comparator_delay=np.concatenate((resolve[::-1], resolve)), cks_width=0.55e-9, capture_deadline=1.0e-9,
        lsb=5e-3, offset=6e-3, residual=4e-3, clock_codes=codes, clock_delay=clock,
        aggressor_dt=aggressor_dt, aggressor_rise_slicer=ssn_rise, aggressor_fall_slicer=-1.15 * ssn_rise,
        cks_shift_rise=np.column_stack((edges, shift_rise)), cks_shift_fall=np.column_stack((edges, -1.1 * shift_rise)),
        cks_shift_code=0)

    # The CKS-edge response belongs to the code that puts the sampling edge on the cursor
    reach = sampling_instant_ui(clock, cursor_delay, ui)
    step = (reach[1] - reach[0]) / (DELAY_CODES - 1)
    figures.cks_shift_code = int(np.clip(round(((0.5 - reach[0]) % 1.0) / step), 0, DELAY_CODES - 1))
    return figures
