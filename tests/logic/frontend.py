"""Stand-in for the analog slice around rx_logic: pulse, lines, samplers, rx_demux's beats."""

import numpy as np

from annexq.logicfront import demux_beats, trip_moves
from annexq.prbs import prbs7, symbols_from_bits

CODES_A_UI = 32
LSB_MV = 4.0
TRIM_STEP_MV = 7.5
CG_STEP_MV = 2.0
PRE_WIDTH = 0.55
# Post-cursor widths of boost settings 0 to 3, in UI. The highest setting over-equalises, as rx_ctle
# does on the long channel at ss, so the best setting is not the last one scanned.
POST_WIDTH = (1.0, 0.88, 0.8, 0.85)
# the shortest tail leaves the least ISI, so its eye opens widest
BEST_BOOST = int(np.argmin(POST_WIDTH))
LINES = ("T2", "T1", "T0", "E")


def signed(value, bits):
    """Sign-magnitude port (top bit the sign) to an integer."""
    magnitude = value & ((1 << (bits - 1)) - 1)
    return -magnitude if value >> (bits - 1) else magnitude


def trip_moves_mv(trims):
    """How far each sampler's trip rises with its trim, in mV."""
    return trip_moves(trims, TRIM_STEP_MV)


def line_signed(value, bits=7):
    """A line DAC port to its code: the top bit is set for a positive code, as rx_lvl reads it."""
    magnitude = value & ((1 << (bits - 1)) - 1)
    return magnitude if value >> (bits - 1) else -magnitude


def binary_from_gray(value):
    code = 0
    while value:
        code ^= value
        value >>= 1
    return code


def pulse(t, boost, widths=None):
    width = np.where(t < 0, PRE_WIDTH, (widths or POST_WIDTH)[boost])
    return np.exp(-(t / width) ** 2)


def lock_phase(boost, widths=None):
    """Phase (UI from the peak) where the pre- and post-cursor balance."""
    width = (widths or POST_WIDTH)[boost]
    return (width - PRE_WIDTH) / (width + PRE_WIDTH)


class FrontEnd:
    def __init__(self, seed=1, amplitude_mv=55.0, ppm=0.0, line_offsets_mv=None, line_steps_mv=None,
                 sampler_offsets_mv=None, sampler_sigma_mv=8.0, cg_offset_mv=0.0, noise_mv=1.5,
                 jitter_ui_pp=0.0, jitter_words=0, jitter_from=0, post_widths=None, gains=None):
        self.post_widths = tuple(post_widths or POST_WIDTH)
        self.gains = tuple(gains or [1.0] * len(self.post_widths))
        if len(self.gains) != len(self.post_widths):
            raise ValueError("FrontEnd: need one gain for each post-cursor width")
        self.rng = np.random.default_rng(seed)
        self.amplitude = amplitude_mv
        self.ppm = ppm
        self.line_offsets = {line: 0.0 for line in LINES}
        self.line_offsets.update(line_offsets_mv or {})
        # each line's DAC step, LSB_MV unless given
        self.line_steps = {line: LSB_MV for line in LINES}
        self.line_steps.update(line_steps_mv or {})
        unknown = (set(self.line_offsets) | set(self.line_steps)) - set(LINES)
        if unknown:
            raise ValueError(f"FrontEnd: no line named {', '.join(sorted(unknown))}")
        if sampler_offsets_mv is None:
            sampler_offsets_mv = self.rng.normal(0.0, sampler_sigma_mv, 14)
        self.sampler_offsets = np.asarray(sampler_offsets_mv, dtype=float)
        self.cg_offset = cg_offset_mv
        self.noise = noise_mv
        self.jitter_ui_pp = jitter_ui_pp
        self.jitter_words = jitter_words
        self.jitter_from = jitter_from
        self.drift = 0.0
        self.levels = symbols_from_bits(prbs7(254 * 8))[:127]
        self.sample = 0
        self.unwrapped = 0
        self.previous_code = 0
        self.main_phase = 0.0
        self.phase_codes = 0.0

    def threshold_mv(self, line, code):
        """A line's threshold at a code, through its own DAC step and offset, sampler offsets aside."""
        return self.line_steps[line] * code + self.line_offsets[line]

    def cursor_mv(self, phase, boost):
        """Main cursor of one level step sampled phase UI after the peak."""
        return self.amplitude * self.gains[boost] * pulse(np.array([phase]), boost, self.post_widths)[0]

    def level_mv(self, boost, cg_trim):
        """Main cursor of one level step at the lock phase, and the common offset."""
        return self.cursor_mv(lock_phase(boost, self.post_widths), boost), \
            self.cg_offset + CG_STEP_MV * cg_trim

    def top_opening_mv(self, boost):
        """Top sub-eye of the pattern at the lock phase, noise aside: lowest +3 less highest +1."""
        phase = lock_phase(boost, self.post_widths)
        y = sum(np.roll(self.levels, j) * pulse(np.array([phase + j]), boost, self.post_widths)[0]
                for j in range(-2, 3))
        y = self.amplitude * self.gains[boost] * y
        return float(y[self.levels == 3].min() - y[self.levels == 1].max())

    @property
    def best_boost(self):
        return int(np.argmax([self.top_opening_mv(boost) for boost in range(len(self.post_widths))]))

    def phase(self, count):
        """Sampling phase against the data, in UI, of the next count samples."""
        n = self.sample + np.arange(count)
        theta = self.unwrapped / CODES_A_UI - self.ppm * 1e-6 * n - self.drift
        if self.jitter_ui_pp:
            since = np.maximum(n - self.jitter_from, 0)
            theta = theta - self.jitter_ui_pp / 2 * np.sin(2 * np.pi * since / (32 * self.jitter_words))
        return n, theta

    def start_jitter(self, ui_pp, words):
        """Sinusoidal jitter from the next sample on, starting at zero phase."""
        self.jitter_ui_pp, self.jitter_words, self.jitter_from = ui_pp, words, self.sample

    def change_ppm(self, ppm):
        """A new frequency offset from the next sample on, with the phase kept."""
        self.drift += (self.ppm - ppm) * 1e-6 * self.sample
        self.ppm = ppm

    def word(self, pi_code, codes, trims, boost, cal, cg_trim):
        """Four beats of rx_demux for one word, with the outputs that rx_logic presents now."""
        step = (pi_code - self.previous_code + 32) % 64 - 32
        self.unwrapped += step
        self.previous_code = pi_code

        moves = trip_moves_mv(trims)
        n, theta = self.phase(32)
        self.phase_codes = CODES_A_UI * float(np.mean(theta))
        if cal:
            y = np.zeros(32)
            self.main_phase = 0.0
        else:
            centre = np.round(n + theta).astype(int)
            y = np.zeros(32)
            for j in range(-2, 3):
                m = centre + j
                y += self.levels[m % 127] * pulse(n + theta - m, boost, self.post_widths)
            y = self.amplitude * self.gains[boost] * y + self.cg_offset + CG_STEP_MV * cg_trim
            self.main_phase = float(np.mean(n + theta - centre))
        y = y + self.rng.normal(0.0, self.noise, 32)
        self.sample += 32

        # samplers: 0..3 T2, 4..7 T1, 8..11 T0 by phase, 12 and 13 E on phases 0 and 2
        phase = np.arange(32) % 4
        decide = {}
        for index, line in enumerate(("T2", "T1", "T0")):
            sampler = 4 * index + phase
            threshold = self.threshold_mv(line, codes[line])
            decide[line] = y - threshold - self.sampler_offsets[sampler] - moves[sampler] > 0
        even = np.arange(0, 32, 2)
        sampler = np.where(phase[even] == 0, 12, 13)
        threshold = self.threshold_mv("E", codes["E"])
        error = y[even] - threshold - self.sampler_offsets[sampler] - moves[sampler] > 0

        return demux_beats(decide["T1"], decide["T0"] & ~decide["T2"], error)
