"""Sampled model of the loop: DCO, TDC and divider at the edge level, and the logic's algorithm run on them."""

import copy
import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import periodogram

from . import measure
from .benches.loopdeck import TAPS

REFERENCE_PERIOD = 20e-9
COARSE_CODES = 16
FINE_CODES = 256
FRACTION_BITS = 12
COUNT_SPAN = 8

# filter, normalized to UI per reference cycle
KP = 0.165
KI = 2.5e-3

# calibration
SEARCH_CODE = 21
WAIT_CYCLES = 4
DRIFT_CYCLES = 16
DRIFT_BLOCKS = 4
RESTART_CYCLES = 2
NORMALIZATION_OFFSET = 16
NORMALIZATION_PASSES = 2
END_MARGIN = 16
NOMINAL_STEP = 1e-12
NOMINAL_TV = 64.0
KDCO_STEP_WINDOW = (0.2e-12, 4e-12)
TV_WINDOW = (24, 250)

# lock
LOCK_WINDOW = 1 / 16
LOCK_CYCLES = 8
LOCK_LIMIT = 2000

PRBS_SEED = 0x4A3D
PRBS_MASK = (1 << 15) - 1

JITTER_BAND = (10e3, 25e6)


class TableError(ValueError):
    pass


class MissingCode(TableError):
    """A code the table does not cover, raised so that a bench can measure it and run again."""

    def __init__(self, coarse, fine):
        super().__init__(f"the DCO table holds no period for K = {coarse}, F = {fine}")
        self.coarse, self.fine = coarse, fine


class CalibrationFailed(RuntimeError):
    pass


# DCO code-to-period table

class DcoTable:
    """Periods in seconds by coarse code K and fine code F, straight between measured fine codes of one K.

    A K with a single measured code gives that code alone. Every other code beyond the measured ones raises
    MissingCode, so nothing is ever extrapolated.
    """

    def __init__(self, measured, allow_reversed=False):
        if not isinstance(measured, dict) or not measured:
            raise TableError("the DCO table is empty")
        self.measured = {}
        self.periods = np.full((COARSE_CODES, FINE_CODES), np.nan)
        for coarse, row in measured.items():
            coarse = _code(coarse, COARSE_CODES, "coarse code")
            if not isinstance(row, dict) or not row:
                raise TableError(f"K = {coarse}: no fine codes")
            codes = sorted(_code(f, FINE_CODES, f"fine code at K = {coarse}") for f in row)
            if len(codes) != len(row):
                raise TableError(f"K = {coarse}: a fine code is given twice")
            values = [_period(row[f], coarse, f) for f in sorted(row, key=lambda f: int(f))]
            steps = np.diff(values)
            if not allow_reversed and np.any(steps <= 0):
                bad = int(np.nonzero(steps <= 0)[0][0])
                raise TableError(f"K = {coarse}: the period does not rise from F = {codes[bad]} "
                                 f"({values[bad] * 1e12:.3f} ps) to F = {codes[bad + 1]} ({values[bad + 1] * 1e12:.3f} ps)")
            self.measured[coarse] = dict(zip(codes, values))
            span = np.arange(codes[0], codes[-1] + 1)
            self.periods[coarse, span] = np.interp(span, codes, values)

    @classmethod
    def from_dict(cls, data, allow_reversed=False):
        """Table from the JSON form: {"periods": {"K": {"F": seconds}}}."""
        if not isinstance(data, dict) or "periods" not in data:
            raise TableError("the DCO table has no 'periods' entry")
        return cls(data["periods"], allow_reversed)

    @classmethod
    def load(cls, path, allow_reversed=False):
        try:
            data = json.loads(open(path).read())
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: not JSON ({error})") from None
        table = cls.from_dict(data, allow_reversed)
        table.source = data
        return table

    def to_dict(self):
        return {"periods": {str(k): {str(f): p for f, p in row.items()} for k, row in self.measured.items()}}

    def period(self, coarse, fine):
        value = self.periods[coarse, fine]
        if value != value:
            raise MissingCode(coarse, fine)
        return value

    def covers(self, coarse, fine):
        return self.periods[coarse, fine] == self.periods[coarse, fine]

    def shifted(self, offset):
        """A copy with every period longer by offset seconds."""
        table = copy.deepcopy(self)
        table.periods = table.periods + offset
        return table

    def step(self, coarse, fine, span=4):
        """Mean period step in seconds per code over fine +- span, within the covered codes."""
        low, high = int(math.floor(fine)) - span, int(math.ceil(fine)) + span
        low, high = max(low, 0), min(high, FINE_CODES - 1)
        while not self.covers(coarse, low) and low < high:
            low += 1
        while not self.covers(coarse, high) and high > low:
            high -= 1
        if high <= low:
            raise MissingCode(coarse, int(round(fine)))
        return (self.period(coarse, high) - self.period(coarse, low)) / (high - low)


def _code(value, limit, what):
    try:
        code = int(value)
    except (TypeError, ValueError):
        raise TableError(f"{what} {value!r} is not an integer") from None
    if str(value).strip() != str(code) or not 0 <= code < limit:
        raise TableError(f"{what} {value!r} lies outside 0 to {limit - 1}")
    return code


def _period(value, coarse, fine):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"K = {coarse}, F = {fine}: period {value!r} is not a number")
    if not (math.isfinite(value) and 1e-10 < value < 1e-7):
        raise TableError(f"K = {coarse}, F = {fine}: period {value!r} s is not a DCO period")
    return float(value)


# Plant

@dataclass
class Capture:
    """What the logic registers after one FREF_B edge, and the true phase behind it."""
    q: np.ndarray          # TDC flops, q[i] = 1 once FREF_B has passed tap i
    cnt: int               # captured cnt[6:0], cnt[3:0] the down-counter and cnt[6:4] the wrap counter
    taps: int              # taps FREF_B passed before CKR, what the decoder gives
    edges: int             # CKV rising edges counted at CKR since the divider left reset
    phase: float           # DCO phase in CKV cycles at the FREF edge, 0 at the first edge after wake
    time: float            # FREF edge in seconds
    running: bool          # CKR came, so q and cnt are fresh


def ckr_phase(phase):
    """DCO phase of CKR for a FREF_B edge at phase: the CKV falling edge after the next rising edge."""
    return math.floor(phase) + 1 + Plant.duty


def count_word(edges, n):
    """cnt[6:0] after edges CKV rising edges since reset, read as wrap x N + (N - 1 - down)."""
    count = (n - 1 + edges) % (COUNT_SPAN * n)
    return (count // n) << 4 | (n - 1 - count % n)


class Plant:
    """DCO, TDC and divider from one FREF_B edge to the next.

    edge() takes what the logic registered on FREF_B edge j (RUN, SEL, the integer fine code, dith) and
    returns the capture of edge j, which the logic uses on edge j + 1. The codes act from FREF_B edge j,
    and dith delays FREF_B edge j + 1. Times are in seconds and phases in CKV cycles.
    """

    duty = 0.5
    # phase of the ring when RUN rises, so the first CKV rising edge comes half a period after the RUN edge
    restart = -0.5

    def __init__(self, table, tap, n, dither=None, taps=TAPS, reference_period=REFERENCE_PERIOD):
        if not 8 <= n <= 12:
            raise ValueError(f"N = {n} lies outside 8 to 12")
        if not 1e-12 < tap < 1e-10:
            raise ValueError(f"TDC tap {tap!r} s is not a tap delay")
        self.table, self.tap, self.n, self.taps = table, tap, n, taps
        self.dither = tap if dither is None else dither
        self.reference_period = reference_period
        self.thermometer = np.tril(np.ones((taps + 1, taps), dtype=np.uint8), -1)
        self.index = 0
        self.phase = 0.0            # at the last FREF_B edge
        self.period = None          # of the codes registered on the last edge
        self.fref_b = 0.0
        self.running = False
        self.delay = 0.0            # dither delay of the next FREF_B edge
        self.word = count_word(0, n)

    def edge(self, run, coarse, fine, dith, late=0.0):
        """Capture of FREF_B edge j for the codes registered on it; late moves FREF edge j (seconds)."""
        time = self.index * self.reference_period + late
        delay, self.delay = self.delay, (self.dither if dith else 0.0)
        fref_b = time + delay
        self.index += 1
        if not run:
            self.running = False
            return Capture(self.thermometer[self.taps], self.word, self.taps, -1, float("nan"), time, False)

        # The ring restarts from the RUN edge, and the old codes act until FREF_B.
        if self.running:
            self.phase += (fref_b - self.fref_b) / self.period
            phase_at_fref = self.phase - delay / self.period
        self.fref_b = fref_b
        self.period = self.table.period(coarse, fine)
        if not self.running:
            self.running = True
            self.phase = self.restart
            phase_at_fref = self.restart - delay / self.period

        # The divider leaves reset on the first CKV edge after RUN rises, at phase 0.
        stop = ckr_phase(self.phase)
        edges = math.floor(stop) + 1
        reading = min(max(int((stop - self.phase) * self.period / self.tap), 0), self.taps)
        self.word = count_word(edges, self.n)
        return Capture(self.thermometer[reading], self.word, reading, edges, phase_at_fref, time, True)


def decode_taps(q):
    """Bubble-corrected count of ones, as the decoder gives it: each bit is the majority of it and its neighbours."""
    padded = np.concatenate(([1], np.asarray(q, dtype=np.uint8), [0]))
    corrected = (padded[:-2] & padded[1:-1]) | (padded[1:-1] & padded[2:]) | (padded[:-2] & padded[2:])
    return int(corrected.sum())


def q_word(q):
    """Q as one integer, q[0] the LSB, as the logic's q port takes it."""
    return int.from_bytes(np.packbits(np.asarray(q, dtype=np.uint8)[::-1], bitorder="big").tobytes(), "big") >> (
        (-len(q)) % 8)


# Logic

class Prbs:
    """The dither generator: a 15-bit LFSR (x^15 + x^14 + 1) stepped on every FREF_B edge."""

    def __init__(self, state=PRBS_SEED, enable=True):
        self.state, self.enable = state & PRBS_MASK, enable

    def step(self):
        bit = int(self.enable) & (self.state >> 14)
        self.state = ((self.state << 1) | (((self.state >> 14) ^ (self.state >> 13)) & 1)) & PRBS_MASK
        return bit

    @staticmethod
    def state_of(bits):
        """The state on the first edge of a run of dither bits, read from an enabled generator's output.

        Each bit is the state's top bit, and the state shifts left, so 15 bits give the state and the rest
        must follow from it."""
        bits = [int(bit) for bit in bits]
        if len(bits) < 15:
            raise ValueError(f"{len(bits)} dither bits, at least 15 are needed to find the state")
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError("dither bits must be 0 or 1")
        state = 0
        for bit in bits[:15]:
            state = (state << 1) | bit
        if state == 0:
            raise ValueError("15 zero dither bits: the generator is off or stuck")
        generator = Prbs(state)
        if [generator.step() for _ in bits] != bits:
            raise ValueError("the dither bits follow no state of the generator")
        return state


class Modulator:
    """First-order sigma-delta modulator on the fine code with 12 fractional bits."""

    def __init__(self, accumulator=0):
        self.accumulator = accumulator

    def step(self, word):
        """Integer code for a fine word of 8.12 bits."""
        total = self.accumulator + (word & ((1 << FRACTION_BITS) - 1))
        self.accumulator = total & ((1 << FRACTION_BITS) - 1)
        return min((word >> FRACTION_BITS) + (total >> FRACTION_BITS), FINE_CODES - 1)


def fine_word(code):
    return int(math.floor(code * (1 << FRACTION_BITS)))


@dataclass
class Sample:
    taps: int
    edges: int


@dataclass
class Result:
    n: int
    locked: bool = False
    cal_fail: str = ""
    lock_cycle: int = -1
    coarse: int = -1
    fine: float = float("nan")
    kdco: float = float("nan")
    tv: float = float("nan")
    searched: dict = field(default_factory=dict)
    normalizations: list = field(default_factory=list)

    @property
    def lock_us(self):
        return self.lock_cycle * REFERENCE_PERIOD * 1e6


class Loop:
    """The logic's data path and sequencer, one FREF_B edge per cycle(), run on a plant.

    e, the phase error in UI, is the count change against N less the change of the TDC reading over TV,
    summed from the first valid sample. It is positive when the DCO leads, and a positive e raises F.
    """

    def __init__(self, plant, dither=True, prbs_state=PRBS_SEED, kp=KP, ki=KI):
        self.plant, self.n = plant, plant.n
        self.kp, self.ki = kp, ki
        self.prbs = Prbs(prbs_state, dither)
        self.modulator = Modulator()
        self.run_before = False
        self.previous = None
        self.cycles = 0
        self.tv = NOMINAL_TV
        self.kdco = None
        self.late = 0.0
        self.history = []

    # one FREF_B edge
    def cycle(self, run, coarse, word):
        """Register the codes on this edge, take its capture, and return the sample (None if not valid)."""
        # The modulator steps on RUN as registered on the previous edge, so the edge that raises RUN still
        # registers the integer part of F.
        code = self.modulator.step(word) if self.run_before else word >> FRACTION_BITS
        capture = self.plant.edge(run, coarse, code, self.prbs.step(), self.late)
        self.cycles += 1
        valid = run and self.run_before
        self.run_before = bool(run)
        self.history.append((capture.time, capture.phase, code, capture.taps))
        if not valid:
            self.previous = None
            return None
        return Sample(decode_taps(capture.q), measure.decode_count(capture.cnt, self.n))

    def steps(self, sample):
        """Count change against N and TDC change since the last valid sample, None on the first."""
        previous, self.previous = self.previous, sample
        if previous is None:
            return None
        span = COUNT_SPAN * self.n
        count = (sample.edges - previous.edges - self.n + span // 2) % span - span // 2
        return count, sample.taps - previous.taps

    # open-loop drift
    def drift(self, coarse, fine, restart):
        """Phase drift in UI per cycle at fixed codes, positive when the DCO runs fast, and the wraps seen.

        The drift is the count change against N less the reading's change over TV. The wraps give TV: a
        cycle whose count step differs from the most common one by w moves the reading by w x TV more than
        the others, so each such cycle adds (extra reading step) x w and w^2 to the returned sums. The
        measurement is extended by 16 cycles at a time, up to 64, until two such cycles have been seen.
        """
        word = fine << FRACTION_BITS
        if restart:
            for _ in range(RESTART_CYCLES):
                self.cycle(False, coarse, word)
        for _ in range(WAIT_CYCLES + (2 if restart else 0)):
            sample = self.cycle(True, coarse, word)
            if sample is not None:
                self.steps(sample)
        counts, readings = [], []
        for _ in range(DRIFT_BLOCKS):
            for _ in range(DRIFT_CYCLES):
                count, reading = self.steps(self.cycle(True, coarse, word))
                counts.append(count)
                readings.append(reading)
            wraps = wrap_sums(counts, readings)
            if wraps[2] >= 2:
                break
        tv = wraps[0] / wraps[1] if wraps[1] else self.tv
        return (sum(counts) - sum(readings) / tv) / len(counts), wraps

    # cold start
    def cold_start(self):
        """Band search, normalization and lock from an idle start. Returns a Result; raises nothing."""
        result = Result(self.n)
        try:
            self._calibrate(result)
            self._close(result)
        except CalibrationFailed as failure:
            result.cal_fail = str(failure)
        return result

    def _search(self, result):
        coarse = 0
        for bit in (8, 4, 2, 1):
            trial = coarse | bit
            result.searched[trial] = self._search_step(trial)
            if result.searched[trial] > 0:
                coarse = trial
        if coarse not in result.searched:
            result.searched[coarse] = self._search_step(coarse)
        if result.searched[coarse] <= 0:
            raise CalibrationFailed(f"the DCO is slower than the target at K = {coarse}, F = {SEARCH_CODE}")
        return coarse

    def _search_step(self, coarse):
        speed, wraps = self.drift(coarse, SEARCH_CODE, True)
        if wraps[1]:
            self.tv = wraps[0] / wraps[1]
        return speed

    def _normalize(self, coarse, speed_at_search, result):
        nominal = self.n * NOMINAL_STEP / (self.plant.reference_period / self.n)
        centre = SEARCH_CODE + speed_at_search / nominal
        for _ in range(NORMALIZATION_PASSES):
            centre = int(round(min(max(centre, NORMALIZATION_OFFSET), FINE_CODES - 1 - NORMALIZATION_OFFSET)))
            fast, wraps_fast = self.drift(coarse, centre - NORMALIZATION_OFFSET, False)
            slow, wraps_slow = self.drift(coarse, centre + NORMALIZATION_OFFSET, False)
            if wraps_fast[1] + wraps_slow[1]:
                self.tv = (wraps_fast[0] + wraps_slow[0]) / (wraps_fast[1] + wraps_slow[1])
            else:
                raise CalibrationFailed(f"no wrap of the TDC reading at K = {coarse}, F = {centre} +- "
                                        f"{NORMALIZATION_OFFSET}, so TV is unknown")
            kdco = (fast - slow) / (2 * NORMALIZATION_OFFSET)
            step = kdco * self.plant.reference_period / self.n ** 2
            if not KDCO_STEP_WINDOW[0] <= step <= KDCO_STEP_WINDOW[1]:
                raise CalibrationFailed(f"KDCO {kdco:.4g} UI per cycle per code at K = {coarse} is a fine step of "
                                        f"{step * 1e12:.3f} ps, outside its window")
            code = centre + (fast + slow) / 2 / kdco
            result.normalizations.append((coarse, centre, kdco, self.tv, code))
            if abs(code - centre) <= NORMALIZATION_OFFSET / 2:
                break
            centre = code
        if not TV_WINDOW[0] <= self.tv <= TV_WINDOW[1]:
            raise CalibrationFailed(f"TV {self.tv:.1f} taps lies outside its window")
        self.kdco = kdco
        return code

    def _calibrate(self, result):
        coarse = self._search(result)
        code = self._normalize(coarse, result.searched[coarse], result)

        # one coarse step toward the middle when F lands near an end
        if code < END_MARGIN or code > FINE_CODES - 1 - END_MARGIN:
            step = 1 if code > FINE_CODES - 1 - END_MARGIN else -1
            if 0 <= coarse + step < COARSE_CODES:
                coarse += step
                speed, tv = self.drift(coarse, SEARCH_CODE, True)
                result.searched[coarse] = speed
                code = self._normalize(coarse, speed, result)
        if not 0 <= code <= FINE_CODES - 1:
            raise CalibrationFailed(f"the target needs F = {code:.1f} at K = {coarse}, beyond the fine range")
        result.coarse, result.fine, result.kdco, result.tv = coarse, code, self.kdco, self.tv

    # closed loop
    def close(self, coarse, fine, kdco, tv):
        """Close the loop at preset codes: the integrator starts at fine, and the phase reference is zeroed."""
        self.coarse, self.preset, self.kdco, self.tv = coarse, fine, kdco, tv
        self.integral = 0.0
        self.e = 0.0
        self.error = None
        self.primed = False

    def track(self, run=True):
        """One closed-loop cycle. Returns the phase error of this edge's sample in UI, or None."""
        word = self._filter(self.error) if self.error is not None else fine_word(self.preset)
        sample = self.cycle(run, self.coarse, word)
        if sample is None:
            self.primed = False
            self.error = None
            return None
        steps = self.steps(sample)
        if not self.primed:
            self.primed = True
            self.e = 0.0
        else:
            count, reading = steps
            self.e += count - reading / self.tv
        self.error = self.e
        return self.e

    def _filter(self, e):
        integral = self.integral + self.ki * e
        code = self.preset + (self.kp * e + integral) / self.kdco
        # The integrator holds while F sits at a rail and e pushes it further.
        if not ((code > FINE_CODES - 1 and e > 0) or (code < 0 and e < 0)):
            self.integral = integral
        return fine_word(min(max(code, 0.0), FINE_CODES - 1))

    def _close(self, result):
        self.close(result.coarse, result.fine, result.kdco, result.tv)
        inside = 0
        for _ in range(LOCK_LIMIT):
            e = self.track()
            inside = inside + 1 if e is not None and abs(e) < LOCK_WINDOW else 0
            if inside == LOCK_CYCLES:
                result.locked = True
                result.lock_cycle = self.cycles
                return
        raise CalibrationFailed(f"no lock within {LOCK_LIMIT} cycles of closing the loop")


def wrap_sums(counts, readings):
    """(sum of extra reading step x w, sum of w^2, cycles) over the cycles whose count step is off by w."""
    values, seen = np.unique(counts, return_counts=True)
    usual = values[np.argmax(seen)]
    plain = [reading for count, reading in zip(counts, readings) if count == usual]
    mean = sum(plain) / len(plain)
    extra = squares = cycles = 0
    for count, reading in zip(counts, readings):
        if count != usual:
            extra += (reading - mean) * (count - usual)
            squares += (count - usual) ** 2
            cycles += 1
    return extra, squares, cycles


# z-domain figures

def open_loop(z, gain=1.0, kp=KP, ki=KI):
    """(Kp + Ki/(1 - z^-1)) z^-2 / (1 - z^-1), times the ratio of true to normalized loop gain."""
    zi = 1 / z
    return gain * (kp + ki / (1 - zi)) * zi ** 2 / (1 - zi)


def closed_loop(frequency, gain=1.0, kp=KP, ki=KI, reference_period=REFERENCE_PERIOD):
    """Reference-to-DCO phase transfer at frequency in Hz."""
    z = np.exp(2j * np.pi * np.asarray(frequency) * reference_period)
    loop = open_loop(z, gain, kp, ki)
    return loop / (1 + loop)


def bandwidth(gain=1.0, kp=KP, ki=KI, reference_period=REFERENCE_PERIOD):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed loop."""
    grid = np.geomspace(1e4, 0.5 / reference_period, 20000)
    magnitude = np.abs(closed_loop(grid, gain, kp, ki, reference_period))
    peaking = 20 * np.log10(magnitude.max())
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError(f"the closed loop never falls 3 dB below 25 MHz (gain {gain:.3g})")
    i = below[0]
    # straight on a log axis between the grid points
    a, b = magnitude[i - 1], magnitude[i]
    share = (a - 1 / math.sqrt(2)) / (a - b)
    return float(grid[i - 1] * (grid[i] / grid[i - 1]) ** share), float(peaking)


def loop_gain(table, plant, result):
    """True over normalized loop gain at the acquired code: measured KDCO and TV against the logic's."""
    target = plant.reference_period / plant.n
    kdco = plant.n * table.step(result.coarse, result.fine) / target
    tv = target / plant.tap
    return (kdco / result.kdco) * (tv / result.tv)


# runs

def cold_start(table, tap, n, dither=True, dither_step=None, prbs_state=PRBS_SEED, taps=TAPS):
    """Cold start on a fresh plant. Returns (Result, Loop); Result.lock_us is the time from start to lock."""
    plant = Plant(table, tap, n, dither_step, taps)
    loop = Loop(plant, dither, prbs_state)
    return loop.cold_start(), loop


def output_phase(loop, cycles):
    """DCO phase against the reference in seconds at each of the next FREF edges, in closed loop."""
    plant = loop.plant
    target = plant.reference_period / plant.n
    start = loop.cycles
    values = np.empty(cycles)
    for i in range(cycles):
        loop.track()
        time, phase = loop.history[-1][:2]
        values[i] = (phase - plant.n * (start + i)) * target
    return values


def quantization_jitter(loop, cycles=1 << 14, settle=200):
    """Integrated jitter in seconds rms over 10 kHz to 25 MHz from the quantizers alone, locked loop.

    The DCO carries no device noise here, so this is the TDC, dither and modulator part only.
    """
    output_phase(loop, settle)
    phase = output_phase(loop, cycles)
    rate = 1 / loop.plant.reference_period
    frequency, density = periodogram(phase - phase.mean(), rate, window="hann", detrend="linear")
    band = (frequency >= JITTER_BAND[0]) & (frequency <= JITTER_BAND[1])
    if np.count_nonzero(band) < 10:
        raise ValueError(f"{cycles} cycles resolve too few bins between 10 kHz and 25 MHz")
    return float(math.sqrt(np.sum(density[band]) * (frequency[1] - frequency[0])))


@dataclass
class StepResponse:
    response: np.ndarray   # DCO delay after the step in seconds, one entry a FREF edge from k0 + 2
    settle_cycles: float   # last entry into 10 % of the step, in cycles after edge k0 + 2
    overshoot: float       # fraction of the step
    errors: list           # logic's phase error in UI at each edge from k0 + 1


def relock_response(table, tap, n, coarse, fine, kdco, tv, dither_step=None, dither=True, prbs_state=PRBS_SEED,
                    step=1e-9, cycles=16, standby=2, taps=TAPS):
    """Relock start of the loop bench on the model.

    The ring is stopped with the codes kept (coarse, fine with its fraction, the logic's kdco and tv).
    RUN rises on edge k0 = standby, the first valid sample is edge k0 + 1, and every FREF edge from k0 + 2
    comes step seconds late. The run ends cycles edges past the step. The response at each edge from k0 + 2
    is the step less the DCO's phase move since edge k0 + 1, as the loop bench takes it from CLK_OUT.
    prbs_state is the dither LFSR's state on edge k0, because the clock of the dither is gated in standby.
    """
    plant = Plant(table, tap, n, dither_step, taps)
    loop = Loop(plant, dither, prbs_state)
    loop.close(coarse, fine, kdco, tv)
    target = plant.reference_period / n
    for _ in range(standby):
        loop.track(run=False)
    loop.prbs.state = prbs_state
    errors, phases = [], []
    for index in range(cycles + 3):
        loop.late = step if index >= 2 else 0.0
        errors.append(loop.track())
        phases.append(loop.history[-1][1] - n * index)
    response = step - (np.array(phases[2:]) - phases[1]) * target
    settle, overshoot = measure.step_response(response, step)
    return StepResponse(response, settle, overshoot, errors[1:])


ANCHOR_PROBE = 0.5e-12


def anchored_relock_response(measured, table, *args, **kwargs):
    """The relock start of relock_response on a table shifted so that the DCO drifts as measured before
    the loop acts. Returns (StepResponse, offset in seconds a period).

    measured is the response of the run to match, one entry a FREF edge from k0 + 2. With the two cycles
    of latency the codes first move for the cycle after edge k0 + 3, so the drift up to that edge
    (entry 1) comes from the DCO's period at the start alone and is linear in the offset.
    """
    measured = np.asarray(measured, dtype=float)
    if len(measured) < 2 or not np.all(np.isfinite(measured[:2])):
        raise ValueError("the measured response needs its first two entries to anchor the model")
    plain = relock_response(table, *args, **kwargs)
    probe = relock_response(table.shifted(ANCHOR_PROBE), *args, **kwargs)
    slope = (probe.response[1] - plain.response[1]) / ANCHOR_PROBE
    if not abs(slope) > 0:
        raise ValueError("the model's drift before the loop acts does not depend on the DCO period")
    offset = (measured[1] - plain.response[1]) / slope
    return relock_response(table.shifted(offset), *args, **kwargs), offset
