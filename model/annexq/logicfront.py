"""The slice as rx_logic sees it, built from the model: fitted lines, line DACs, samplers and clock phases."""

import functools
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from annexq import offcal, prbs, statmodel
from annexq.frontfit import FULL_SCALE, line_offsets
from annexq.lane import TRIM_STEP, UI
from annexq.statmodel import ModelError, Response

CODES = 64
WORD_SYMBOLS = 32
LINE_NAMES = ("T2", "T1", "T0")
DAC_LINES = LINE_NAMES + ("E",)
E_PHASES = (0, 2)
PATTERN = np.tile(prbs.lane_pattern(), 3)


@dataclass
class Boost:
    """One boost's fitted code-0 line, its level at rest, and each code's offset from code 0, codes -63 to 63.

    pattern_offset holds the offsets while the pattern runs, rest_offset
    those with the line held at rest.
    """
    response: Response
    reference: float
    rest: float
    pattern_offset: np.ndarray
    rest_offset: np.ndarray


@dataclass
class Model:
    boosts: list
    probe_codes: np.ndarray
    probe_edges: np.ndarray
    phase_ui: np.ndarray
    aperture: float
    sensitivity: float
    jitter_ui: float = statmodel.RJ_UI
    # Each line DAC's step over the table's, and its offset in volts at the line (raising its
    # threshold). rx_lvl's table holds one instance, so a lane leaves them at 1 and 0.
    step_scales: dict = None
    line_offsets: dict = None

    def __post_init__(self):
        scales, offsets = self.step_scales or {}, self.line_offsets or {}
        unknown = (set(scales) | set(offsets)) - set(DAC_LINES)
        if unknown:
            raise ModelError(f"the model has no line named {', '.join(sorted(unknown))}")
        self.step_scales = {name: float(scales.get(name, 1.0)) for name in DAC_LINES}
        self.line_offsets = {name: float(offsets.get(name, 0.0)) for name in DAC_LINES}
        if min(self.step_scales.values()) <= 0:
            raise ModelError(f"a line DAC's step scale must be positive: {self.step_scales}")

    def edge(self, code):
        """ck0's rising edge at a PI code, modulo two UI, from the probes' measured edges.

        The probes are unwrapped over the 64 codes, which span two UI, and
        the edge between them is interpolated linearly. code may be
        fractional and lie outside 0..63.
        """
        codes = np.asarray(self.probe_codes, dtype=float)
        order = np.argsort(codes)
        codes = codes[order]
        phase = np.unwrap(np.asarray(self.probe_edges)[order] / (2 * UI) * 2 * np.pi) / (2 * np.pi) * 2 * UI
        turns, within = np.divmod(np.asarray(code, dtype=float), CODES)
        estimate = np.interp(within, np.append(codes, codes[0] + CODES), np.append(phase, phase[0] + 2 * UI))
        return estimate + turns * 2 * UI

    def instant(self, code):
        """Where ck0's samplers decide at a PI code: the edge plus the aperture."""
        return self.edge(code) + self.aperture

    def save(self, path):
        boosts = []
        for boost in self.boosts:
            response = boost.response
            boosts.append({"offsets_ui": response.offsets_ui.tolist(), "taps": np.asarray(response.taps).tolist(),
                           "cursors": response.cursors.tolist(), "constant": response.constant.tolist(),
                           "square": response.square.tolist(), "cube": response.cube.tolist(),
                           "symbols": np.asarray(response.symbols).tolist(), "reference": boost.reference,
                           "rest": boost.rest, "pattern_offset": boost.pattern_offset.tolist(),
                           "rest_offset": boost.rest_offset.tolist()})
        Path(path).write_text(json.dumps({
            "boosts": boosts, "probe_codes": np.asarray(self.probe_codes).tolist(),
            "probe_edges": np.asarray(self.probe_edges).tolist(), "phase_ui": np.asarray(self.phase_ui).tolist(),
            "aperture": self.aperture, "sensitivity": self.sensitivity, "jitter_ui": self.jitter_ui,
            "step_scales": self.step_scales, "line_offsets": self.line_offsets}))

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        boosts = []
        for item in data["boosts"]:
            offsets = np.asarray(item["offsets_ui"])
            response = Response(offsets, np.asarray(item["taps"]), np.asarray(item["cursors"]),
                                np.asarray(item["constant"]), np.asarray(item["square"]), np.asarray(item["cube"]),
                                np.zeros((offsets.size, 1)), np.asarray(item["symbols"]))
            boosts.append(Boost(response, item["reference"], item["rest"], np.asarray(item["pattern_offset"]),
                                np.asarray(item["rest_offset"])))
        return cls(boosts, np.asarray(data["probe_codes"]), np.asarray(data["probe_edges"]),
                   np.asarray(data["phase_ui"]), data["aperture"], data["sensitivity"], data["jitter_ui"],
                   data["step_scales"], data["line_offsets"])


def boost_from_fit(fit, sweeps):
    """A Boost from a front-end fit and the rx_lvl sweeps, with its lines placed as the model bench places them.

    While the pattern runs, a code moves the line by its mean offset from
    code 0 over one period of the fitted line (frontfit.line_offsets). At rest
    (the transfer of a zero CTLE output) the same mean is taken at that one level.
    """
    rest = float(fit.transfer(0.0))
    return Boost(fit.response, fit.reference, rest, line_offsets(fit, sweeps), line_offsets(fit, sweeps, [rest]))


class ModelFrontEnd:
    """rx_demux's beats for each word, with the lines sampled where the PI code puts them on the model.

    The symbols are the lane's PRBS7 pattern, data and clock at the same rate.
    A sampler inside its dead band decides at random. Each trim moves its
    sampler's trip as rx_offcal's port bits move rx_sampler's (trip_moves).
    rx_offcal sweeps every trim, so it would find the flip in either sense, but
    the trims only carry over to the slice in the slice's own sense.
    """

    def __init__(self, model, seed=1):
        self.model = model
        self.rng = np.random.default_rng(seed)
        self.levels = PATTERN
        self.sample = 0
        self.unwrapped = None
        self.previous_code = 0
        self.phase_codes = 0.0
        self.main_phase = 0.0

    def advance(self, pi_code):
        if self.unwrapped is None:
            self.unwrapped = pi_code
        else:
            self.unwrapped += (pi_code - self.previous_code + CODES // 2) % CODES - CODES // 2
        self.previous_code = pi_code
        return self.unwrapped

    def line(self, boost, instants):
        """The code-0 line at absolute instants of the front-end run's frame."""
        fit = self.model.boosts[boost]
        position = (instants - fit.reference) / UI
        symbols = np.floor(position + 0.5).astype(int)
        offsets = position - symbols
        period = prbs.PERIOD
        return fit.response.line(self.levels, symbols % period + period, offsets)

    def decide(self, values):
        """Sampler decisions, random inside the dead band."""
        band = np.abs(values) < self.model.sensitivity
        return np.where(band, self.rng.random(values.shape) < 0.5, values > 0)

    def word(self, pi_code, codes, trims, boost, cal, cg_trim=0):
        """Four beats of rx_demux for one word: T1 as msb, T0 and not T2 as lsb, then E on phases 0 and 2."""
        model = self.model
        unwrapped = self.advance(pi_code)
        n = self.sample + np.arange(WORD_SYMBOLS)
        phase = n % 4
        instants = model.instant(unwrapped) + n * UI + (model.phase_ui[phase] + self.model.jitter_ui
                                                         * self.rng.standard_normal(WORD_SYMBOLS)) * UI
        self.sample += WORD_SYMBOLS
        fit = model.boosts[boost]
        self.phase_codes = float(unwrapped)
        if cal:
            y, offsets = np.full(WORD_SYMBOLS, fit.rest), fit.rest_offset
        else:
            y, offsets = self.line(boost, instants), fit.pattern_offset

        moves = trip_moves(trims)

        def offset(name):
            code = int(np.clip(codes[name], -FULL_SCALE, FULL_SCALE))
            return model.step_scales[name] * offsets[code + FULL_SCALE] - model.line_offsets[name]

        decide = {}
        for index, name in enumerate(LINE_NAMES):
            sampler = 4 * index + phase
            decide[name] = self.decide(y + offset(name) - moves[sampler])
        even = np.arange(0, WORD_SYMBOLS, 2)
        sampler = np.where(phase[even] == E_PHASES[0], 12, 13)
        error = self.decide(y[even] + offset("E") - moves[sampler])

        return demux_beats(decide["T1"], decide["T0"] & ~decide["T2"], error)


def trip_moves(trims, step=TRIM_STEP):
    """How far each sampler's trip rises with its trim, rx_offcal's signed code, through the port's bits."""
    return step * _trip_steps(tuple(trims))


# the trims stay put for thousands of words at a time
@functools.lru_cache(maxsize=64)
def _trip_steps(trims):
    return np.array([offcal.trip_steps(offcal.port_bits(trim)) for trim in trims])


def demux_beats(msb, lsb, error):
    """A word's 32 Gray bit pairs and 16 error decisions as rx_demux's four 20-bit beats."""
    beats = []
    for beat in range(4):
        value = 0
        for j in range(8):
            value |= int(msb[8 * beat + j]) << (2 * j)
            value |= int(lsb[8 * beat + j]) << (2 * j + 1)
        for i in range(4):
            value |= int(error[4 * beat + i]) << (16 + i)
        beats.append(value)
    return beats


def circular_mean_code(codes):
    """Mean of PI codes on the 64-code circle, in 0..64."""
    angles = np.asarray(codes, dtype=float) / CODES * 2 * np.pi
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(mean / (2 * np.pi) * CODES % CODES)


def trained_codes(trace):
    """Codes the logic settled on over the trace's words: PI by circular mean, lines by median, E at dLev."""
    if not trace:
        raise ModelError("the training left no words to read the codes from")
    mean = circular_mean_code([state["pi"] for state in trace])
    lines = {name.lower(): int(np.round(np.median([state[name] for state in trace]))) for name in LINE_NAMES}
    top = [state["E"] for state in trace if not state["at_low"]]
    if not top:
        raise ModelError("E never sat at dLev in the words read")
    lines["e"] = int(np.round(np.median(top)))
    return mean, lines
