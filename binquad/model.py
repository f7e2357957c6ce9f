# ------------------------------------------------------------------
# model.py   chain transfer, third-order products and input noise
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np

# in-band tones of the im3 bench, and the output level of each
F1, F2 = 1.0e6, 1.2e6
WINDOW = 5e-6
TONE_PEAK = 0.3

# blocker of the sweeps and of the agreement bench's blocker point
BLOCKER_F = 20e6

# Every quantity is differential, with the per-side element values of the
# half circuit: v_in at the Gm cell's pins, i into the TIA's virtual grounds,
# v_t across the TIA outputs (tp, tn), v_o across the filter outputs.


# ==================================================================
# Block figures
# ==================================================================

@dataclass
class Amplifier:
    """Single-pole fit of an OTA in its stage, A = a0 / (1 + j f a0 / gbw)."""
    a0: float
    gbw: float

    def gain(self, frequency):
        return self.a0 / (1 + 1j * np.asarray(frequency) * self.a0 / self.gbw)


@dataclass
class Admittance:
    """Conductance and capacitance of a node, differential half circuit."""
    g: float
    c: float

    def at(self, frequency):
        return self.g + 2j * math.pi * np.asarray(frequency) * self.c

    def plus(self, other):
        return Admittance(g=self.g + other.g, c=self.c + other.c)


@dataclass
class Capacitor:
    """A bank as its complex capacitance Y / (j omega) over frequency.

    A bank is kept as measured rather than as C with a series resistance,
    because C1 in the wide mode at fast_hot looks like 124 ohm in series at
    1 MHz (about 1 ohm at typ), and that RC put the model's wide corner 7 %
    low at 10 MHz.
    """
    frequency: np.ndarray
    capacitance: np.ndarray

    @classmethod
    def ideal(cls, value):
        return cls(frequency=np.array([1.0, 1e12]), capacitance=np.array([value, value], complex))

    @property
    def c(self):
        return float(self.at(1e6).real)

    def at(self, frequency):
        position = np.log(np.asarray(frequency, dtype=float))
        scale = np.log(self.frequency)
        return (np.interp(position, scale, self.capacitance.real)
                + 1j * np.interp(position, scale, self.capacitance.imag))

    def admittance(self, frequency):
        return 2j * math.pi * np.asarray(frequency) * self.at(frequency)

    def scaled(self, factor):
        return Capacitor(frequency=self.frequency, capacitance=self.capacitance * factor)


@dataclass
class Cubic:
    """Third-order coefficient at the lower and upper product of the tones."""
    low: complex
    high: complex
    level: float = 1.0

    @property
    def mean(self):
        return (self.low + self.high) / 2


@dataclass
class Blocker:
    """A block's response to a 20 MHz blocker beside full-scale tones.

    level is the blocker's peak at the block's reference point (the Gm cell's
    pins, the TIA's outputs), change the relative change of the tones there,
    and cubic the in-band cubic measured with the blocker present.
    """
    level: float
    change: complex
    cubic: Cubic


@dataclass
class Elements:
    r_f: float
    r_1: float
    r_2: float
    r_3: float
    c_f: dict
    c_1: dict
    c_2: dict


@dataclass
class GmCell:
    """Gm and its output admittance, cubics in band by level and out of band,
    noise currents at the virtual grounds (A/rtHz), the TIA amplifier's
    input noise (V/rtHz), the blocker responses of the cell and of the TIA
    that it drives, and the cell's own noise against level (V/rtHz)."""
    gm: complex
    output: Admittance
    cubic: dict
    noise: dict
    ota_noise: float
    blocker: Blocker = None
    tia_blocker: Blocker = None
    noise_level: dict = field(default_factory=dict)


@dataclass
class Stage:
    """Amplifier fit, node admittances and cubic by mode, output noise
    densities (V/rtHz) and output range (V differential peak)."""
    amplifier: dict
    nodes: dict
    cubic: dict
    noise: dict = field(default_factory=dict)
    output_range: float = math.inf
    blocker: Blocker = None


@dataclass
class Blocks:
    corner: str
    elements: Elements
    gm: GmCell
    tia: Stage
    biquad: Stage


def products(f1=F1, f2=F2):
    return 2 * f1 - f2, 2 * f2 - f1


def under_blocker(blocker, cubic, level):
    """Tone factor and cubic of a block at a blocker of the given peak.

    Both the change of the tones and that of the cubic are taken to grow
    with the square of the blocker, as third- and fifth-order terms do, from
    the block's one measured level. Beyond that level they are extrapolated.
    """
    if blocker is None or level == 0:
        return 1.0, cubic
    share = (level / blocker.level) ** 2
    return (1 + blocker.change * share,
            Cubic(low=cubic.low + (blocker.cubic.low - cubic.low) * share,
                  high=cubic.high + (blocker.cubic.high - cubic.high) * share))


# ==================================================================
# Stage equations
# ==================================================================

def feedback_admittance(elements, mode, frequency):
    """Y_f = 1 / R_f + Y(C_f), the TIA's feedback network."""
    return 1 / elements.r_f + elements.c_f[mode].admittance(frequency)


def tia_terms(elements, mode, amplifier, node, frequency):
    """Transimpedance and error gain of the TIA.

    With A the amplifier's gain, Z_f its feedback and Y_x what else loads
    the virtual ground, KCL there and v_t = A (e - v_g) give

        v_t = (-Z_f i + N e) / (1 + N / A),    N = 1 + Z_f Y_x

    for an input current i and an error e at the amplifier's input.
    """
    impedance = 1 / feedback_admittance(elements, mode, frequency)
    gain = amplifier.gain(frequency)
    noise_gain = 1 + impedance * node.at(frequency)
    loss = 1 + noise_gain / gain
    return -impedance / loss, noise_gain / loss


def tia_error_gain(elements, mode, amplifier, node, frequency):
    return tia_terms(elements, mode, amplifier, node, frequency)[1]


def biquad_matrix(elements, mode, amplifier, nodes, frequency):
    """Nodal equations of the Rauch biquad for unknowns (v_x, v_g, v_o).

    node X:     G1 (v_in - v_x) + G3 (v_o - v_x) + G2 (v_g - v_x) = (Y_C1 + Y_X) v_x
    node g:     G2 (v_x - v_g) + Y_C2 (v_o - v_g) = Y_g v_g
    amplifier:  v_o = A (e - v_g)
    """
    g1, g2, g3 = 1 / elements.r_1, 1 / elements.r_2, 1 / elements.r_3
    y1 = elements.c_1[mode].admittance(frequency)
    y2 = elements.c_2[mode].admittance(frequency)
    yx, yg = nodes["x"].at(frequency), nodes["g"].at(frequency)
    gain = amplifier.gain(frequency)
    one = np.ones_like(y1)
    matrix = np.stack([
        np.stack([-(g1 + g2 + g3 + y1 + yx), g2 * one, g3 * one], -1),
        np.stack([g2 * one, -(g2 + y2 + yg), y2], -1),
        np.stack([0 * one, gain * one, one], -1)], -2)
    return matrix, g1, gain


def biquad_solve(elements, mode, amplifier, nodes, frequency, source, error):
    """(v_x, v_g, v_o) for an input source and an amplifier error, both differential."""
    frequency = np.asarray(frequency, dtype=float)
    matrix, g1, gain = biquad_matrix(elements, mode, amplifier, nodes, frequency)
    drive = np.stack([-g1 * source * np.ones_like(gain), np.zeros_like(gain), gain * error], -1)
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return solution[..., 0], solution[..., 1], solution[..., 2]


def biquad_transfer(elements, mode, amplifier, nodes, frequency):
    return biquad_solve(elements, mode, amplifier, nodes, frequency, 1.0, 0.0)[2]


def biquad_error_gain(elements, mode, amplifier, nodes, frequency):
    return biquad_solve(elements, mode, amplifier, nodes, frequency, 0.0, 1.0)[2]


def biquad_admittances(elements, mode, frequency, source, x, ground, out):
    """Y_X and Y_g of the biquad's nodes from its measured node voltages (KCL)."""
    g1, g2, g3 = 1 / elements.r_1, 1 / elements.r_2, 1 / elements.r_3
    y1 = elements.c_1[mode].admittance(frequency)
    y2 = elements.c_2[mode].admittance(frequency)
    node_x = (g1 * (source - x) + g3 * (out - x) + g2 * (ground - x) - y1 * x) / x
    node_g = (g2 * (x - ground) + y2 * (out - ground)) / ground
    return node_x, node_g


# ==================================================================
# Chain
# ==================================================================

class Chain:
    """The filter at one corner and mode, from its block figures."""

    def __init__(self, blocks, mode, rc_factor=1.0):
        self.blocks = blocks
        self.mode = mode
        self.elements = scaled(blocks.elements, rc_factor)
        self.gm = blocks.gm.gm
        self.tia_amplifier = blocks.tia.amplifier[mode]
        self.tia_node = blocks.tia.nodes[mode].plus(blocks.gm.output)
        self.biquad_amplifier = blocks.biquad.amplifier[mode]
        self.biquad_nodes = blocks.biquad.nodes[mode]

    def stage_gains(self, frequency):
        """Input to the TIA's outputs and to the filter's outputs."""
        transimpedance, _ = self.tia(frequency)
        biquad, _ = self.biquad(frequency)
        tia = self.gm * transimpedance
        return {"tia": tia, "out": tia * -biquad}

    def ranges(self):
        return {"tia": self.blocks.tia.output_range, "out": self.blocks.biquad.output_range}

    def clip_level(self, frequencies, fixed=None):
        """Input level in dBVp of equal tones at frequencies where the first stage clips.

        A stage clips once the peaks of its tones add up to its output range.
        fixed holds the peak that other tones already take at each stage.
        """
        gains = self.stage_gains(np.asarray(frequencies, dtype=float))
        levels = []
        for stage, limit in self.ranges().items():
            room = limit - (fixed or {}).get(stage, 0.0)
            if room <= 0:
                return -math.inf
            levels.append(room / np.sum(np.abs(gains[stage])))
        return db(min(levels))

    def clipped(self, stages):
        """Stages whose tones add up to more than their output range."""
        return [stage for stage, limit in self.ranges().items()
                if np.sum(np.abs(stages[stage])) > limit]

    def tia(self, frequency):
        return tia_terms(self.elements, self.mode, self.tia_amplifier, self.tia_node, frequency)

    def biquad(self, frequency):
        transfer = biquad_transfer(self.elements, self.mode, self.biquad_amplifier,
                                   self.biquad_nodes, frequency)
        error = biquad_error_gain(self.elements, self.mode, self.biquad_amplifier,
                                  self.biquad_nodes, frequency)
        return transfer, error

    def transfer(self, frequency):
        """v_o / v_in; the biquad takes the TIA's outputs crossed."""
        transimpedance, _ = self.tia(frequency)
        biquad, _ = self.biquad(frequency)
        return self.gm * transimpedance * -biquad

    # ---------------------------------------------------------------
    # two tones
    # ---------------------------------------------------------------

    def two_tone(self, f1, f2, v1, v2, gm_cubic="inband", blocker=0.0):
        """Output tones and third-order products of input phasors v1 at f1, v2 at f2.

        Each cubic k x^3 puts (3/4) k x1^2 conj(x2) at 2 f1 - f2 and
        (3/4) k x2^2 conj(x1) at 2 f2 - f1, where x1 and x2 are the tones
        at the place of that cubic. Each product reaches the output through
        the chain from where it arises, and the products add as phasors.

        blocker is the peak of a BLOCKER_F tone at the input. It changes the
        Gm cell's and the TIA's tones and cubics as their block benches
        measured. The biquad's response to it is left out, because the
        blocker reaches the biquad's output 30 dB or more under the tones.
        """
        cubic_gm = self.blocks.gm.cubic[gm_cubic]
        cubic_tia = self.blocks.tia.cubic[self.mode]
        cubic_biquad = self.blocks.biquad.cubic[self.mode]
        frequency = np.array([f1, f2, *products(f1, f2)])
        transimpedance, tia_error = self.tia(frequency)
        biquad, biquad_error = self.biquad(frequency)
        blocker_at_tia = blocker * abs(self.stage_gains(np.array([BLOCKER_F]))["tia"][0])
        gm_factor, cubic_gm = under_blocker(self.blocks.gm.blocker, cubic_gm, blocker)
        tia_factor, cubic_tia = under_blocker(self.blocks.tia.blocker, cubic_tia, blocker_at_tia)

        current = self.gm * gm_factor * np.array([v1, v2])
        tia_out = transimpedance[:2] * current * tia_factor
        out = -biquad[:2] * tia_out

        def product(k, x1, x2):
            return np.array([0.75 * k.low * x1 ** 2 * np.conj(x2),
                             0.75 * k.high * x2 ** 2 * np.conj(x1)])

        terms = {
            "gm": product(cubic_gm, v1, v2) * transimpedance[2:] * -biquad[2:],
            "tia": product(cubic_tia, *tia_out) * tia_error[2:] * -biquad[2:],
            "biquad": product(cubic_biquad, *out) * biquad_error[2:],
        }
        blocker_out = blocker * abs(self.stage_gains(np.array([BLOCKER_F]))["out"][0])
        stages = {"tia": np.append(tia_out, blocker_at_tia), "out": np.append(out, blocker_out),
                  "tia_products": (product(cubic_gm, v1, v2) * transimpedance[2:]
                                   + product(cubic_tia, *tia_out) * tia_error[2:])}
        return out, terms, stages

    def im3(self, f1=F1, f2=F2, peak=TONE_PEAK, blocker=0.0):
        """Worse product against the smaller tone, tones sized for peak at the output.

        With a blocker (peak at the input) the tones keep the input level of
        full scale, and the detail gives their change in dB.
        """
        gain = np.abs(self.transfer(np.array([f1, f2])))
        out, terms, stages = self.two_tone(f1, f2, peak / gain[0], peak / gain[1],
                                           blocker=blocker)
        total = sum(terms.values())
        reference = min(abs(out[0]), abs(out[1]))
        detail = {name: db(max(np.max(np.abs(value)) / reference, 1e-15))
                  for name, value in terms.items()}
        detail["gain_change"] = db(abs(out[0]) / peak)
        detail["tia_peak"] = float(np.sum(np.abs(stages["tia"])))
        detail["out_peak"] = float(np.sum(np.abs(stages["out"])))
        detail["clipped"] = self.clipped(stages)
        detail["at_tia"] = db(np.max(np.abs(stages["tia_products"]))
                              / np.min(np.abs(stages["tia"][:2])))
        return db(np.max(np.abs(total)) / reference), detail

    def intercept(self, f1, f2, level_dbvp):
        """Input intercept of the product at 2 f1 - f2, in dBVp, equal input tones.

        The Gm cell's cubic is the one measured with the oob bench's tones.
        """
        amplitude = 10 ** (level_dbvp / 20)
        out, terms, stages = self.two_tone(f1, f2, amplitude, amplitude, gm_cubic="oob")
        if self.clipped(stages):
            raise ValueError(f"{', '.join(self.clipped(stages))} clips at {level_dbvp:g} dBVp,"
                             " so a cubic intercept does not hold there")
        product = abs(sum(terms.values())[0])
        gain = abs(self.transfer(np.array([abs(2 * f1 - f2)]))[0])
        referred = product / gain
        return (3 * db(amplitude) - db(referred)) / 2

    # ---------------------------------------------------------------
    # sweeps
    # ---------------------------------------------------------------

    def blocker_clip(self, f1=F1, f2=F2, peak=TONE_PEAK):
        """Blocker level in dBVp where a stage clips beside tones of peak at the output."""
        gain = np.abs(self.transfer(np.array([f1, f2])))
        taken = {stage: float(np.sum(np.abs(value * peak / gain)))
                 for stage, value in self.stage_gains(np.array([f1, f2])).items()}
        return self.clip_level([BLOCKER_F], taken)

    def blocker_sweep(self, levels_dbvp):
        """Tone change and IM3 of full-scale tones against the blocker's level."""
        rows = []
        for level in levels_dbvp:
            figure, detail = self.im3(blocker=10 ** (level / 20))
            rows.append({"blocker_dbvp": float(level), "gain_change_db": detail["gain_change"],
                         "im3_dbc": figure, "clipped": bool(detail["clipped"])})
        return rows

    def intercept_sweep(self, frequencies, spacing=2e6, level_dbvp=-30.0):
        """Out-of-band intercept with f2 = 2 f1 - spacing, product at spacing."""
        rows = []
        for f1 in frequencies:
            f2 = 2 * f1 - spacing
            clip = self.clip_level([f1, f2])
            intercept = self.intercept(f1, f2, level_dbvp) if level_dbvp < clip else math.nan
            rows.append({"f1_mhz": f1 / 1e6, "f2_mhz": f2 / 1e6, "iip3_dbvp": intercept,
                         "clip_dbvp": clip})
        return rows

    # ---------------------------------------------------------------
    # noise
    # ---------------------------------------------------------------

    def input_noise(self, frequency=1e6):
        """Input-referred density of each source, V/rtHz, and their root sum of squares."""
        gm = self.blocks.gm
        transfer = abs(self.transfer(np.array([frequency]))[0])
        transimpedance, tia_error = self.tia(np.array([frequency]))
        biquad, _ = self.biquad(np.array([frequency]))
        found = {group: density / abs(self.gm) for group, density in gm.noise.items()}
        found["tia_ota"] = gm.ota_noise * abs(tia_error[0] * biquad[0]) / transfer
        for group, density in self.blocks.biquad.noise.items():
            found[group] = density / transfer
        total = math.sqrt(sum(value ** 2 for value in found.values()))
        return total, found

    # ---------------------------------------------------------------
    # corner
    # ---------------------------------------------------------------

    def corner(self, reference=100e3):
        """-3 dB frequency against the gain at reference."""
        frequency = np.geomspace(reference, 100e6, 4000)
        gain = np.abs(self.transfer(frequency))
        edge = abs(self.transfer(np.array([reference]))[0]) / math.sqrt(2)
        below = np.nonzero(gain < edge)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError("the model's response does not cross -3 dB")
        index = below[0]
        low, high = np.log(frequency[index - 1]), np.log(frequency[index])
        fraction = (gain[index - 1] - edge) / (gain[index - 1] - gain[index])
        return float(np.exp(low + fraction * (high - low)))


def db(ratio):
    return 20 * math.log10(ratio)


def scaled(elements, factor):
    """Elements with every capacitor scaled, which scales each RC product alike."""
    if factor == 1.0:
        return elements

    def bank(values):
        return {mode: value.scaled(factor) for mode, value in values.items()}
    return replace(elements, c_f=bank(elements.c_f), c_1=bank(elements.c_1), c_2=bank(elements.c_2))
