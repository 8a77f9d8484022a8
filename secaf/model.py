"""Behavioural model of the SECAF channel, after the Sallen-Key Low Pass Filter Design Routine.

Each biquad is the unity-gain Sallen-Key section of the routine's Derivation, with a source
follower of gain G and output impedance (1 + s/omega_g)/gm in place of the op-amp. The response
is the routine's feedthrough transfer function A1(s), with G in its numerator and damping and the
follower's gate capacitance in omega_g.
"""
import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from secaf import banks

BOLTZMANN = 1.380649e-23
NOISE_BAND = (10e3, 2e6)

# trim bank: fixed part and binary unit, as fractions of the nominal capacitance
FIXED_FRACTION = 0.72
UNIT_FRACTION = 0.047


# 16-code tables of the banks, biquad2's from its extraction (make bank-law), and the nominal values
BANK_TABLE = Path(__file__).resolve().parent.parent / "netlist" / "bank_law.csv"
NOMINAL_TABLE = Path(__file__).resolve().parent.parent / "netlist" / "trim_banks.csv"
NOMINAL_CODE = 6

# section capacitor to the banks that make it (biquad1's half banks in parallel, as in the narrow
# mode) and to its table columns, both sides of a drawn bank averaged
SECTION_BANKS = {
    ("first", "c1"): (["secaf_trim_bank_c1q1a", "secaf_trim_bank_c1q1b"], ["c1q1"]),
    ("first", "c2"): (["secaf_trim_bank_c2q1a", "secaf_trim_bank_c2q1b"], ["c2q1"]),
    ("second", "c1"): (["secaf_trim_bank_c1q2"], ["c1q2_p", "c1q2_n"]),
    ("second", "c2"): (["secaf_trim_bank_c2q2"], ["c2q2_p", "c2q2_n"]),
}


def kelvin(temp_c):
    return temp_c + 273.15


def bank_scale(code):
    """Capacitance of a trim bank at `code`, relative to its nominal value."""
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return FIXED_FRACTION + UNIT_FRACTION * code


class BankLaw:
    """Each section capacitor against the code, relative to its bank's nominal value.

    A table entry may hold fixed capacitance that is not the bank's (the follower's gate on
    biquad2's y), so only its steps are taken: the capacitor at `code` is the designed one at the
    nominal code plus the table's change from there.
    """

    def __init__(self, tables, nominal_pf):
        self.scales = {}
        for key, (parts, columns) in SECTION_BANKS.items():
            missing = [column for column in columns if column not in tables]
            missing += [bank for bank in parts if bank not in nominal_pf]
            if missing:
                raise ValueError(f"bank law lacks {' '.join(missing)}")
            nominal = sum(nominal_pf[bank] for bank in parts) * 1e-12
            table = np.mean([tables[column] for column in columns], axis=0)
            self.scales[key] = bank_scale(NOMINAL_CODE) + (table - table[NOMINAL_CODE]) / nominal

    @classmethod
    def from_files(cls, table=BANK_TABLE, nominal=NOMINAL_TABLE):
        return cls(banks.read_table(table), banks.nominal_values(nominal))

    def mean_scale(self, code):
        """Geometric mean of the four section capacitors' scales, which sets the corner frequency."""
        return float(np.prod([scale[int(code)] for scale in self.scales.values()]) ** (1 / len(self.scales)))

    def ratio(self, section, capacitor, code, reference):
        for value in (code, reference):
            if not 0 <= value <= 15 or int(value) != value:
                raise ValueError(f"trim code {value} is outside 0 to 15")
        scale = self.scales[(section, capacitor)]
        return scale[int(code)] / scale[int(reference)]


_drawn_law = None


def drawn_law():
    """The committed bank law, read once."""
    global _drawn_law
    if _drawn_law is None:
        _drawn_law = BankLaw.from_files()
    return _drawn_law


def integrate_band(freq, density, band=NOISE_BAND):
    """Square root of the density integrated over the band, trapezoids on the given points."""
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("fewer than two frequency points inside the noise band")
    return math.sqrt(np.trapezoid(density[inside], freq[inside]))


def band_points(band=NOISE_BAND, per_decade=200):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(per_decade * decades) + 1)


class Section:
    """One side of a Sallen-Key biquad with its source follower.

    r1, r2, c1, c2 are the section's parts (r1 includes whatever source resistance drives it),
    gm and gain the follower's transconductance and gain, cg its gate-source capacitance, which
    lifts its output impedance by about 1 + cg/c2 at high frequency, vn_white and vn_corner_hz the
    follower's input noise (white density and flicker corner), k3 its third-order
    coefficient (1/V^2), and cx a capacitance from x to ground, which only biquad1's parked half
    banks put there in the wide mode.
    """

    def __init__(self, r1, r2, c1, c2, gm, gain, cg=0.0, vn_white=0.0, vn_corner_hz=0.0, k3=0.0, cx=0.0):
        for name, value in (("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2), ("gain", gain)):
            if not value > 0 or not math.isfinite(value):
                raise ValueError(f"section {name} must be positive and finite, not {value}")
        # gm = inf is an ideal amplifier
        if not gm > 0:
            raise ValueError(f"section gm must be positive, not {gm}")
        for name, value in (("cg", cg), ("cx", cx)):
            if not value >= 0:
                raise ValueError(f"section {name} must not be negative, not {value}")
        self.r1, self.r2, self.c1, self.c2 = r1, r2, c1, c2
        self.gm, self.gain, self.cg, self.cx = gm, gain, cg, cx
        self.vn_white, self.vn_corner_hz, self.k3 = vn_white, vn_corner_hz, k3

    def _copy(self, **changes):
        fields = {name: getattr(self, name) for name in SECTION_FIELDS}
        fields.update(changes)
        return Section(**fields)

    def scaled(self, scale, c2_scale=None):
        """The same section with its capacitors scaled, as a trim code does."""
        c2_scale = scale if c2_scale is None else c2_scale
        return self._copy(c1=self.c1 * scale, c2=self.c2 * c2_scale)

    def with_resistors(self, r1, r2):
        """The same section with other resistors, as biquad2's mode switches leave it."""
        return self._copy(r1=r1, r2=r2)

    def with_parked(self, at_x, at_y):
        """The same section with capacitance to ground added at x and at y, as biquad1's parked
        half banks add it in the wide mode."""
        return self._copy(cx=self.cx + at_x, c2=self.c2 + at_y)

    # design quantities

    @property
    def omega0(self):
        return 1.0 / math.sqrt(self.r1 * self.r2 * self.c1 * self.c2)

    @property
    def f0(self):
        return self.omega0 / (2 * math.pi)

    @property
    def omega1(self):
        return 1.0 / (self.r1 * self.c1)

    @property
    def a(self):
        return self.gm * self.r1

    @property
    def damping(self):
        """1/(Q omega0): (R1 + R2) C2 + (1 - G) R1 C1 + C1/gm."""
        return (self.r1 + self.r2) * self.c2 + (1 - self.gain) * self.r1 * self.c1 + self.c1 / self.gm

    @property
    def q_ideal(self):
        """Q of the same parts with an ideal unity-gain amplifier."""
        return 1.0 / (self.omega0 * (self.r1 + self.r2) * self.c2)

    @property
    def floor(self):
        """Stopband floor 1/(gm R1)."""
        return 1.0 / self.a

    @property
    def notch_hz(self):
        """Notch of the feedthrough, f0 sqrt(A G)."""
        return self.f0 * math.sqrt(self.a * self.gain)

    # nodal equations

    def _matrix(self):
        """KCL at x, y and the output as polynomials in s (coefficients of s^0, s^1).

        The follower is o = G (y + vn) + (currents into o)/gm; C1 runs from x to o, cg from
        y to o and cx from x to ground. With cg = cx = 0 this is the routine's Derivation with the
        follower of A1(s).
        """
        g1, g2, follower = 1 / self.r1, 1 / self.r2, 1 / self.gm
        return [
            [[g1 + g2, self.c1 + self.cx], [-g2, 0.0], [0.0, -self.c1]],
            [[-g2, 0.0], [g2, self.c2 + self.cg], [0.0, -self.cg]],
            [[0.0, -self.c1 * follower], [-self.gain, -self.cg * follower],
             [1.0, (self.c1 + self.cg) * follower]],
        ]

    def _solve(self, freq, sources):
        """Node voltages x, y, o for right-hand sides given per node, at each frequency."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        matrix = np.array([[entry[0] + entry[1] * s for entry in row] for row in self._matrix()])
        matrix = np.moveaxis(matrix, -1, 0)
        rhs = np.moveaxis(np.array([source(s) * np.ones_like(s) for source in sources]), -1, 0)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def _output(self, freq, sources, node=2):
        solved = self._solve(freq, sources)[:, node]
        return solved if np.ndim(freq) else solved[0]

    def response(self, freq):
        """Output over input: A1(s), the floor and notch of the feedthrough included."""
        return self._output(freq, [lambda s: 1 / self.r1, lambda s: 0, lambda s: 0])

    def r2_transfer(self, freq):
        """Output over a noise voltage in series with R2."""
        return self._output(freq, [lambda s: 1 / self.r2, lambda s: -1 / self.r2, lambda s: 0])

    def follower_transfer(self, freq):
        """Output over a noise voltage at the follower's gate."""
        return self._output(freq, [lambda s: 0, lambda s: 0, lambda s: self.gain])

    def gate_transfer(self, freq):
        """Follower gate over input, where the follower's distortion is made."""
        return self._output(freq, [lambda s: 1 / self.r1, lambda s: 0, lambda s: 0], node=1)

    def a1(self, freq):
        """The routine's closed form of A1(s), with G in its numerator and damping; cg and cx are left out."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        den = 1 + s * self.damping - s * self.c1 / self.gm + s ** 2 / self.omega0 ** 2
        feedthrough = s / (self.a * self.omega1)
        return (self.gain + (1 + s * self.omega1 / self.omega0 ** 2) * feedthrough) / \
            ((1 + s * (self.r1 + self.r2) * self.c2) * feedthrough + den)

    # poles and zeros

    def _determinant(self, replace=None):
        entries = [[np.array(entry[::-1], dtype=float) for entry in row] for row in self._matrix()]
        if replace is not None:
            column, values = replace
            for row, value in enumerate(values):
                entries[row][column] = np.array([value], dtype=float)
        m = entries
        terms = [
            np.polymul(m[0][0], np.polysub(np.polymul(m[1][1], m[2][2]), np.polymul(m[1][2], m[2][1]))),
            -np.polymul(m[0][1], np.polysub(np.polymul(m[1][0], m[2][2]), np.polymul(m[1][2], m[2][0]))),
            np.polymul(m[0][2], np.polysub(np.polymul(m[1][0], m[2][1]), np.polymul(m[1][1], m[2][0]))),
        ]
        total = np.polyadd(np.polyadd(terms[0], terms[1]), terms[2])
        return np.trim_zeros(total, "f")

    def poles(self):
        return np.roots(self._determinant())

    def zeros(self):
        """Zeros of the response, by Cramer's rule on the output column."""
        numerator = self._determinant(replace=(2, [1 / self.r1, 0.0, 0.0]))
        numerator = numerator[np.abs(numerator) > 1e-30 * np.max(np.abs(numerator))] if numerator.size else numerator
        return np.roots(numerator) if numerator.size > 1 else np.array([])

    def _pair(self):
        pair = sorted(self.poles(), key=abs)[:2]
        if len(pair) < 2:
            raise ValueError("the section has fewer than two poles")
        return pair

    @property
    def pole_hz(self):
        """Natural frequency of the dominant pole pair."""
        first, second = self._pair()
        return math.sqrt(abs(first * second)) / (2 * math.pi)

    @property
    def q(self):
        """Q of the dominant pole pair, which the follower's 1/gm and G lower from q_ideal."""
        first, second = self._pair()
        return math.sqrt(abs(first * second)) / -(first + second).real

    def lowpass(self, freq):
        """The routine's general low-pass H_LPF(s, G, omega0, Q), with no zeros."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        omega = 2 * math.pi * self.pole_hz
        return self.gain / ((s / omega) ** 2 + s / (omega * self.q) + 1)

    # noise, single-ended, V^2/Hz at the section output

    def follower_noise(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.vn_white ** 2 * (1 + self.vn_corner_hz / freq)

    def resistor_noise_density(self, freq, temp_c):
        """4kT R1 through A1 and 4kT R2 through its own transfer."""
        four_kt = 4 * BOLTZMANN * kelvin(temp_c)
        return (four_kt * self.r1 * np.abs(self.response(freq)) ** 2
                + four_kt * self.r2 * np.abs(self.r2_transfer(freq)) ** 2)

    def noise_density(self, freq, temp_c):
        """Each source through its own transfer: R1 through A1, R2 and the follower through theirs."""
        return (self.resistor_noise_density(freq, temp_c)
                + self.follower_noise(freq) * np.abs(self.follower_transfer(freq)) ** 2)

    def worksheet_noise_density(self, freq, temp_c):
        """The routine's estimate: 4kT(R1 + R2) + Vn^2 through the low-pass shape."""
        four_kt = 4 * BOLTZMANN * kelvin(temp_c)
        return (four_kt * (self.r1 + self.r2) + self.follower_noise(freq)) * np.abs(self.lowpass(freq)) ** 2


class Buffer:
    """Follower into its load: a gain with one pole, its noise referred to its input."""

    def __init__(self, gain, pole_hz, vn_white=0.0, vn_corner_hz=0.0, k3=0.0):
        if not gain > 0 or not pole_hz > 0:
            raise ValueError(f"buffer gain and pole must be positive, not {gain} and {pole_hz}")
        self.gain, self.pole_hz = gain, pole_hz
        self.vn_white, self.vn_corner_hz, self.k3 = vn_white, vn_corner_hz, k3

    def response(self, freq):
        return self.gain / (1 + 1j * np.asarray(freq, dtype=float) / self.pole_hz)

    def noise_density(self, freq, temp_c=None):
        freq = np.asarray(freq, dtype=float)
        return self.vn_white ** 2 * (1 + self.vn_corner_hz / freq) * np.abs(self.response(freq)) ** 2


class Channel:
    """Biquad1, biquad2 and the buffer in cascade, one side; differential figures add both sides."""

    def __init__(self, first, second, buffer, code):
        self.first, self.second, self.buffer, self.code = first, second, buffer, code

    def at_code(self, code, rc_scale=1.0, law=None):
        """The channel at another trim code, each capacitor on its bank's law, every RC product
        also scaled by rc_scale."""
        law = drawn_law() if law is None else law

        def section(name):
            return getattr(self, name).scaled(
                rc_scale * law.ratio(name, "c1", code, self.code),
                rc_scale * law.ratio(name, "c2", code, self.code))

        return Channel(section("first"), section("second"), self.buffer, code)

    def wide(self, first_c1_share, first_c2_share, second_r1, second_r2, parked_x=0.0, parked_y=0.0):
        """The channel with `wide` high: biquad1 keeps the given share of each capacitor, its
        half banks that stay connected, and carries what its parked half banks hold at x and at y
        as capacitance to ground there; biquad2 runs on the resistors left in circuit."""
        first = self.first.scaled(first_c1_share, first_c2_share).with_parked(parked_x, parked_y)
        second = self.second.with_resistors(second_r1, second_r2)
        return Channel(first, second, self.buffer, self.code)

    def response(self, freq):
        return self.first.response(freq) * self.second.response(freq) * self.buffer.response(freq)

    def rejection_db(self, at):
        """Level at `at` below the level at DC."""
        return -20 * math.log10(abs(self.response(at)) / abs(self.response(1.0)))

    def noise_density(self, freq, temp_c):
        """Differential output density, V^2/Hz: two uncorrelated sides."""
        after_first = np.abs(self.second.response(freq) * self.buffer.response(freq)) ** 2
        after_second = np.abs(self.buffer.response(freq)) ** 2
        side = (self.first.noise_density(freq, temp_c) * after_first
                + self.second.noise_density(freq, temp_c) * after_second
                + self.buffer.noise_density(freq))
        return 2 * side

    def worksheet_noise_density(self, freq, temp_c):
        after_first = np.abs(self.second.lowpass(freq) * self.buffer.response(freq)) ** 2
        after_second = np.abs(self.buffer.response(freq)) ** 2
        side = (self.first.worksheet_noise_density(freq, temp_c) * after_first
                + self.second.worksheet_noise_density(freq, temp_c) * after_second
                + self.buffer.noise_density(freq))
        return 2 * side

    def noise_uv(self, temp_c, worksheet=False):
        freq = band_points()
        density = self.worksheet_noise_density(freq, temp_c) if worksheet else self.noise_density(freq, temp_c)
        return 1e6 * integrate_band(freq, density)

    def im3_dbc(self, level, low=900e3, high=1.7e6):
        """Third-order product at 2 low - high below a tone of the same level at that frequency.

        `level` is each jammer's peak amplitude on one side, as a sine from t = 0. Each follower
        makes (3/4) k3 Y_low^2 conj(Y_high) from the tones Y at its gate, which reaches the output
        like the follower's noise.
        """
        product = 2 * low - high
        if product <= 0:
            raise ValueError("the jammers must put 2 low - high above zero")
        source = -1j * level
        total = 0j
        for made_at, carried in self._im3_paths(low, high, source, product):
            total += made_at * carried
        tone = abs(self.response(product)) * level
        if total == 0:
            return -math.inf
        return 20 * math.log10(abs(total) / tone)

    def _im3_paths(self, low, high, source, product):
        """Per follower: the product it makes from the tones at its gate, and its transfer to the output."""
        first, second, buffer = self.first, self.second, self.buffer
        paths = []
        gates = (source * first.gate_transfer(low), source * first.gate_transfer(high))
        paths.append((third_order(first.k3, *gates),
                      first.follower_transfer(product) * second.response(product) * buffer.response(product)))
        gates = (source * first.response(low) * second.gate_transfer(low),
                 source * first.response(high) * second.gate_transfer(high))
        paths.append((third_order(second.k3, *gates),
                      second.follower_transfer(product) * buffer.response(product)))
        gates = (source * first.response(low) * second.response(low),
                 source * first.response(high) * second.response(high))
        paths.append((third_order(buffer.k3, *gates), buffer.response(product)))
        return paths


def third_order(k3, low, high):
    """Product at 2 low - high of v + k3 v^3, from the complex amplitudes of the two tones."""
    return 0.75 * k3 * low ** 2 * np.conj(high)


# fitted channels, as the model bench writes them for the long records

SECTION_FIELDS = ["r1", "r2", "c1", "c2", "gm", "gain", "cg", "vn_white", "vn_corner_hz", "k3", "cx"]
# fields that a file written before them may lack, with the value that they had then
SECTION_DEFAULTS = {"cx": 0.0}
BUFFER_FIELDS = ["gain", "pole_hz", "vn_white", "vn_corner_hz", "k3"]


def _section(fields):
    values = {**SECTION_DEFAULTS, **fields}
    return Section(**{name: float(values[name]) for name in SECTION_FIELDS})


def save(path, channel, temp_c):
    record = {
        "code": channel.code,
        "temp_c": temp_c,
        "first": {name: getattr(channel.first, name) for name in SECTION_FIELDS},
        "second": {name: getattr(channel.second, name) for name in SECTION_FIELDS},
        "buffer": {name: getattr(channel.buffer, name) for name in BUFFER_FIELDS},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """Channel and fit temperature from a file that `save` wrote; a missing field fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}; the model bench writes it")
    try:
        record = json.loads(path.read_text())
        first, second = (_section(record[side]) for side in ("first", "second"))
        buffer = Buffer(**{name: float(record["buffer"][name]) for name in BUFFER_FIELDS})
        return Channel(first, second, buffer, int(record["code"])), float(record["temp_c"])
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path} is not a fitted channel: {error}") from None


# fits from block simulations

def _log_parameters(values):
    return np.log(np.asarray(values, dtype=float))


def fit_section(freq, response, r1, r2, up_to=30e6):
    """Section whose response matches a simulated block response, its resistors taken as known.

    Fitted: C1, C2, gm, G and cg, by least squares on the complex ratio over 1 kHz to `up_to`,
    each point weighted by its own magnitude. Returns the section and the largest relative error
    left.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < 20:
        raise ValueError("the block response needs matching frequency and value arrays of 20 points or more")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("the block response holds a zero or a non-finite value")
    keep = freq <= up_to
    freq, response = freq[keep], response[keep]

    gain0 = abs(response[0])
    f3 = freq[np.argmin(np.abs(np.abs(response) - gain0 / math.sqrt(2)))]
    capacitance = 1 / (2 * math.pi * f3 * math.sqrt(r1 * r2))
    above = freq > 10 * f3
    floor = max(float(np.min(np.abs(response[above]))) if np.any(above) else 0.02, 1e-3)

    def section(parameters):
        c1, c2, gm, gain, cg = np.exp(parameters)
        return Section(r1, r2, c1, c2, gm, gain, cg)

    def residual(parameters):
        try:
            error = section(parameters).response(freq) / response - 1
        except np.linalg.LinAlgError:
            return np.full(2 * freq.size, 10.0)
        return np.concatenate([error.real, error.imag])

    # capacitors, gm, G and cg kept to physical ranges
    lower = np.log([capacitance / 100, capacitance / 100, 1 / (1e4 * r1), 0.5, capacitance * 1e-4])
    upper = np.log([capacitance * 100, capacitance * 100, 1e4 / r1, 1.2, capacitance * 100])
    start = np.log([capacitance, capacitance, 1 / (floor * r1), min(max(gain0, 0.6), 1.1), capacitance / 10])
    best = None
    for ratio in (0.2, 1.0, 5.0):
        for gate in (0.01, 1.0):
            guess = start + np.log([ratio, 1 / ratio, 1, 1, gate * 10])
            guess = np.clip(guess, lower + 1e-6, upper - 1e-6)
            found = optimize.least_squares(residual, guess, bounds=(lower, upper), method="trf", max_nfev=2000)
            if best is None or found.cost < best.cost:
                best = found
    return section(best.x), float(np.max(np.abs(residual(best.x))))


def fit_buffer(freq, response, up_to=30e6):
    """Gain and pole of the buffer into its load, from its simulated response."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = freq <= up_to
    if keep.sum() < 5 or not np.all(np.isfinite(response)):
        raise ValueError("the buffer response is too short or not finite")
    freq, response = freq[keep], response[keep]

    def residual(parameters):
        gain, pole = np.exp(parameters)
        error = Buffer(gain, pole).response(freq) / response - 1
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, np.log([abs(response[0]), 1e8]), method="lm")
    gain, pole = np.exp(found.x)
    return Buffer(gain, pole)


def fit_follower_noise(freq, measured, known, transfer):
    """White density and flicker corner of a follower's input noise.

    `measured` is the simulated output density of the block, `known` the part that the model
    already carries (resistors and upstream), `transfer` the follower's transfer to that output.
    Solved as a linear least squares in vn^2 and vn^2 fc, each point weighted by its own level.
    """
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(measured, dtype=float)
    gain = np.abs(np.asarray(transfer)) ** 2
    if freq.shape != measured.shape or freq.size < 3 or np.any(~np.isfinite(measured)) or np.any(measured <= 0):
        raise ValueError("the simulated noise density is missing, short or not positive")
    rest = measured - np.asarray(known, dtype=float)
    columns = np.column_stack([gain, gain / freq]) / measured[:, None]
    solution, *_ = np.linalg.lstsq(columns, rest / measured, rcond=None)
    white, flicker = solution
    if white <= 0:
        raise ValueError("the follower's fitted white noise is not positive")
    return math.sqrt(white), max(flicker, 0.0) / white


def fit_k3(product, carried, transfer, gate_low, gate_high):
    """Third-order coefficient of a follower from a two-tone transient.

    `product` is the complex product at the follower's output, `carried` the part that arrived
    from the stages before, `transfer` the follower's transfer at the product frequency and
    gate_low, gate_high the tones at its gate, all on one side.
    """
    basis = transfer * third_order(1.0, gate_low, gate_high)
    if not np.isfinite(basis) or basis == 0:
        raise ValueError("the follower's gate tones or transfer are zero or not finite")
    return float(((product - carried) / basis).real)
