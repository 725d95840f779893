import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
CODES = ("00", "01", "10", "11")
NOMINAL_CODE = "01"


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


@dataclass(frozen=True)
class Pair:
    """Adaptation pair: i = I+ tanh(v / 2nU_T) for v = OUT - FG above zero, I- below.

    I+ and I- move with FG - VREF (R12): they are tabulated at a few offsets and
    interpolated in their logarithm, held at the ends of the table."""

    positive_a: float
    negative_a: float
    slope_factor: float
    offsets_v: tuple = (0.0,)
    positive_table_a: tuple = ()
    negative_table_a: tuple = ()

    def _table(self, table, at_zero, fg_minus_vref):
        if not table:
            return at_zero * np.ones_like(np.asarray(fg_minus_vref, dtype=float))
        return np.exp(np.interp(fg_minus_vref, self.offsets_v, np.log(table)))

    def saturation(self, fg_minus_vref=0.0):
        return (self._table(self.positive_table_a, self.positive_a, fg_minus_vref),
                self._table(self.negative_table_a, self.negative_a, fg_minus_vref))

    def current(self, v, u_t, fg_minus_vref=0.0):
        """Current from OUT into FG."""
        positive, negative = self.saturation(fg_minus_vref)
        v = np.asarray(v, dtype=float)
        swing = np.tanh(v / (2 * self.slope_factor * u_t))
        return np.where(v >= 0, positive, negative) * swing

    def conductance(self, u_t):
        """Small-signal conductance at v = 0, the mean of the two sides."""
        return (self.positive_a + self.negative_a) / 2 / (2 * self.slope_factor * u_t)


@dataclass(frozen=True)
class Parameters:
    temperature_c: float
    vdd: float
    # feedback network on FG
    c1: float
    c2: float
    c_fg: float
    # first stage into X, second stage into OUT, Miller branch from X to OUT
    gm1: float
    go1: float
    c_x: float
    gm2: float
    go2: float
    c_out: float
    cc: float
    rz: float
    # poles of the two transconductances (mirror, class-AB control)
    input_pole_hz: float = math.inf
    output_pole_hz: float = math.inf
    # adaptation pair at every code, leakage into FG with OUT at FG
    pairs: dict = field(default_factory=dict)
    leakage_a: float = 0.0
    # amplifier input noise S_v = white (1 + corner / f), pair current noise, white
    noise_white_v2: float = 0.0
    noise_corner_hz: float = 0.0
    pair_noise_a2: float = 0.0
    # FG - VREF that the amplifier holds, its input offset
    offset_v: float = 0.0
    # OUT's limits with the loop open
    out_low_v: float = 0.0
    out_high_v: float = 0.0
    # bench load
    load_c: float = 5e-12
    load_g: float = 1e-6
    # input filter ahead of C1: IN, R1, shunt C, R2, shunt C at C1; zero puts IN on C1
    r_first: float = 0.0
    c_first: float = 0.0
    r_second: float = 0.0
    c_second: float = 0.0

    @property
    def u_t(self):
        return thermal_voltage(self.temperature_c)

    def pair(self, code=NOMINAL_CODE):
        return self.pairs[code]

    def as_dict(self):
        values = asdict(self)
        values["pairs"] = {code: asdict(pair) for code, pair in self.pairs.items()}
        return values

    @classmethod
    def from_dict(cls, values):
        values = dict(values)
        values["pairs"] = {code: Pair(**{name: tuple(value) if isinstance(value, list) else value
                                     for name, value in pair.items()})
                       for code, pair in values["pairs"].items()}
        return cls(**values)


def miller_admittance(p, s):
    return s * p.cc / (1 + s * p.cc * p.rz)


def first_stage(p, s):
    return p.gm1 / (1 + s / (2 * math.pi * p.input_pole_hz))


def second_stage(p, s):
    return p.gm2 / (1 + s / (2 * math.pi * p.output_pole_hz))


def input_filter(p, s):
    """The filter seen from C1: its open-circuit ratio to IN and its source impedance."""
    first = p.r_first / (1 + s * p.r_first * p.c_first)
    second = 1 + s * p.c_second * (first + p.r_second)
    return 1 / ((1 + s * p.r_first * p.c_first) * second), (first + p.r_second) / second


def filter_noise_density(p, frequency):
    """The filter's thermal noise referred to IN, V^2/Hz: R2's passes the first section's
    pole in reverse."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    density = 4 * BOLTZMANN * (p.temperature_c + KELVIN)
    return density * (p.r_first + p.r_second * np.abs(1 + s * p.r_first * p.c_first) ** 2)


def _network(p, s, pair_g):
    """Nodal admittance of FG, X and OUT, and the column driven by IN."""
    feedback = s * p.c2 + pair_g
    miller = miller_admittance(p, s)
    out_self = p.go2 + p.load_g + s * (p.c_out + p.load_c)
    # C1 in series with the filter's source impedance
    ratio, source = input_filter(p, s)
    coupling = s * p.c1 / (1 + s * p.c1 * source)
    matrix = np.zeros(s.shape + (3, 3), dtype=complex)

    # FG: C1 to the filter's output, C2 and the pair to OUT, C_FG to ground
    matrix[..., 0, 0] = coupling + s * p.c_fg + feedback
    matrix[..., 0, 2] = -feedback

    # X: the first stage puts gm1 (VREF - FG) into X
    matrix[..., 1, 0] = first_stage(p, s)
    matrix[..., 1, 1] = p.go1 + s * p.c_x + miller
    matrix[..., 1, 2] = -miller

    # OUT: the second stage puts gm2 v(X) into OUT
    matrix[..., 2, 0] = -feedback
    matrix[..., 2, 1] = -second_stage(p, s) - miller
    matrix[..., 2, 2] = out_self + miller + feedback

    drive = np.zeros(s.shape + (3,), dtype=complex)
    drive[..., 0] = coupling * ratio
    return matrix, drive


def _solve(matrix, drive):
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def transfer(p, frequency, code=NOMINAL_CODE):
    """v(OUT) / v(IN)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    matrix, drive = _network(p, s, p.pair(code).conductance(p.u_t))
    return _solve(matrix, drive)[..., 2]


def amplifier_gain(p, frequency):
    """Open-loop v(OUT) / v(FG) of the two stages with the bench load."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    miller = miller_admittance(p, s)
    gm1, gm2 = first_stage(p, s), second_stage(p, s)
    x_self = p.go1 + s * p.c_x + miller
    out_self = p.go2 + p.load_g + s * (p.c_out + p.load_c) + miller
    # X: x_self v_x - miller v_out = -gm1 v_fg; OUT: (gm2 + miller) v_x = out_self v_out
    return -gm1 * (gm2 + miller) / (x_self * out_self - miller * (gm2 + miller))


def noise_transfers(p, frequency, code=NOMINAL_CODE):
    """OUT per amplifier input noise voltage, and per noise current into FG."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    matrix, _ = _network(p, s, p.pair(code).conductance(p.u_t))

    # a voltage e in series with VREF: the first stage puts gm1 e into X
    voltage = np.zeros(s.shape + (3,), dtype=complex)
    voltage[..., 1] = first_stage(p, s)
    current = np.zeros(s.shape + (3,), dtype=complex)
    current[..., 0] = 1.0
    return _solve(matrix, voltage)[..., 2], _solve(matrix, current)[..., 2]


def input_noise_density(p, frequency, code=NOMINAL_CODE):
    """Input-referred noise at IN, V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    voltage_gain, current_gain = noise_transfers(p, frequency, code)
    amplifier = p.noise_white_v2 * (1 + p.noise_corner_hz / frequency)
    output = np.abs(voltage_gain) ** 2 * amplifier + np.abs(current_gain) ** 2 * p.pair_noise_a2
    return np.sqrt(output / np.abs(transfer(p, frequency, code)) ** 2
                   + filter_noise_density(p, frequency))


def input_noise_rms(p, low_hz=100.0, high_hz=10e3, code=NOMINAL_CODE, points=400):
    frequency = np.geomspace(low_hz, high_hz, points)
    density = input_noise_density(p, frequency, code)
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def lower_edge_estimate(p, code=NOMINAL_CODE):
    """f_L = I_a / (4 pi n U_T C2), the pair's conductance against C2."""
    return p.pair(code).conductance(p.u_t) / (2 * math.pi * p.c2)


def without_filter(p):
    """The C4 alone, IN straight onto C1."""
    return replace(p, r_first=0.0, c_first=0.0, r_second=0.0, c_second=0.0)


def with_code_scale(p, scale):
    """Every code's saturation currents times scale."""
    pairs = {code: replace(pair, positive_a=pair.positive_a * scale,
                           negative_a=pair.negative_a * scale)
             for code, pair in p.pairs.items()}
    return replace(p, pairs=pairs)


def open_loop_gain(p):
    return abs(p.gm1 * p.gm2) / (p.go1 * (p.go2 + p.load_g))


def gain_bandwidth_hz(p):
    return abs(p.gm1) / (2 * math.pi * p.cc)


def slope_limit(p, code=NOMINAL_CODE):
    """Fastest input slope, V/s, that the pair can follow without OUT leaving the loop."""
    pair = p.pair(code)
    return min(pair.positive_a, pair.negative_a) / p.c1


def filtered_input(p, time, v_in):
    """IN through the filter to C1's plate, started settled, with C1 as its load: the loop
    holds FG still in the band, so C1 loads the filter as a capacitor to ground."""
    v_in = np.asarray(v_in, dtype=float)
    if p.r_first == 0 and p.r_second == 0:
        return v_in
    if min(p.r_first, p.c_first, p.r_second, p.c_second) <= 0:
        raise ValueError("the input filter needs both resistances and capacitances above zero")

    # states: the first shunt's voltage and C1's plate
    first, second = p.r_first * p.c_first, p.r_second * p.c_first
    plate = p.r_second * (p.c_second + p.c1)
    a = [[-1 / first - 1 / second, 1 / second], [1 / plate, -1 / plate]]
    b = [[1 / first], [0.0]]
    time = np.asarray(time, dtype=float)
    _, plate_voltage, _ = signal.lsim((a, b, [[0.0, 1.0]], [[0.0]]), v_in, time - time[0],
                                X0=[v_in[0], v_in[0]])
    return np.asarray(plate_voltage, dtype=float)


def simulate(p, time, v_in, code=NOMINAL_CODE, out_start=None):
    """Large-signal C4 in time: IN reaching C1 through the input filter, the amplifier as one
    pole with OUT limited to its open-loop range, FG's charge moved by the pair and the leakage.

    For mismatch samples, p holds an array of offsets in offset_v and a list of pairs in
    pairs[code]; time is uniform. Returns OUT and FG, one row per time point and one column
    per sample."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("simulate needs a uniform time step")
    v_plate = filtered_input(p, time, v_in)
    pairs = p.pair(code)
    pairs = list(pairs) if isinstance(pairs, (list, tuple)) else [pairs]
    offsets = np.asarray(pairs[0].offsets_v, dtype=float)
    if any(tuple(pair.offsets_v) != tuple(offsets) for pair in pairs):
        raise ValueError("every sample's pair must be tabulated at the same offsets")

    def table(pair, values, at_zero):
        return np.log(values) if values else np.full(len(offsets), math.log(at_zero))

    log_positive = np.array([table(pair, pair.positive_table_a, pair.positive_a) for pair in pairs])
    log_negative = np.array([table(pair, pair.negative_table_a, pair.negative_a) for pair in pairs])
    width = 2 * np.array([pair.slope_factor for pair in pairs]) * p.u_t
    rows = np.arange(len(pairs))

    def saturation(error):
        if len(offsets) == 1:
            return np.exp(log_positive[:, 0]), np.exp(log_negative[:, 0])
        index = np.clip(np.searchsorted(offsets, error) - 1, 0, len(offsets) - 2)
        share = np.clip((error - offsets[index]) / (offsets[index + 1] - offsets[index]), 0, 1)
        return tuple(np.exp(log[rows, index] * (1 - share) + log[rows, index + 1] * share)
                     for log in (log_positive, log_negative))

    vref = p.vdd / 2
    c_total = p.c1 + p.c2 + p.c_fg
    gain = open_loop_gain(p)
    pole = 2 * math.pi * gain_bandwidth_hz(p) / gain
    offset = np.asarray(p.offset_v, dtype=float)

    # start settled: FG at VREF plus the offset, OUT at out_start (default VREF plus offset)
    out = np.broadcast_to(vref + offset if out_start is None else np.asarray(out_start, float),
                          np.broadcast(rows, offset).shape).astype(float).copy()
    fg = vref + offset + 0 * out
    charge = c_total * fg - p.c1 * v_plate[0] - p.c2 * out

    def rates(charge, out, plate):
        fg = (charge + p.c1 * plate + p.c2 * out) / c_total
        error = fg - vref
        v = out - fg
        saturation_pos, saturation_neg = saturation(np.broadcast_to(error, rows.shape))
        into_fg = np.where(v >= 0, saturation_pos, saturation_neg) * np.tanh(v / width)
        into_fg = into_fg + p.leakage_a
        # the charge on FG's plates: the pair's current leaves OUT's side for FG
        d_charge = into_fg
        d_out = -pole * (out - vref + gain * (error - offset))
        return fg, d_charge, d_out

    outs = np.empty((len(time),) + out.shape)
    fgs = np.empty_like(outs)
    for index in range(len(time)):
        fg, d_charge, d_out = rates(charge, out, v_plate[index])
        outs[index], fgs[index] = out, fg
        if index + 1 == len(time):
            break
        # Heun's step, OUT held inside its range
        charge_guess = charge + step * d_charge
        out_guess = np.clip(out + step * d_out, p.out_low_v, p.out_high_v)
        _, d_charge_next, d_out_next = rates(charge_guess, out_guess, v_plate[index + 1])
        charge = charge + step / 2 * (d_charge + d_charge_next)
        out = np.clip(out + step / 2 * (d_out + d_out_next), p.out_low_v, p.out_high_v)
    return outs, fgs
