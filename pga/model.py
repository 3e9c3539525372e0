# ==============================================================================
# model.py -- gain, distortion and noise model of the driver
# ==============================================================================
"""Behavioural model of jewelstep_pga, built from block simulations.

Every quantity is differential: a port voltage is v(p) - v(n), and a port
current is (i(p) - i(n)) / 2 flowing into the block.  At the output node the
array, the load and the PA share one voltage Vo, so

    Gm(k) Vg + (Yarray(k) + Yload + Ypa) Vo = 0
    S21(k) = 2 Vo / Vs = -2 Hg Gm(k) / Ytotal(k)

with Hg = Vg / Vs the input network's transfer into the array's gates through
the tap of the coarse state, so the tap's loss is cascaded ahead of the
array.  Cell i of n(i) unit fingers carries the share w(i) = n(i) / N of the
array's transconductance and of its admittance in its own state, and the
extracted wiring capacitance Cw of the output nets is added once:

    Gm(k)     = sum over i of w(i) Gm[s(i)]
    Yarray(k) = j w Cw + sum over i of w(i) (Y[s(i)] - j w Cw)

where s(i) is on for i <= k.  The large-signal parts are odd polynomials
fitted to the DC surfaces of the array, i(vi, vo), and of the load, i(vo).
Their linear terms are dropped, since the AC admittances already hold them,
and the rest enters the output balance through its describing function at
the carrier.  The envelope of a two-tone or modulated signal is then solved
sample by sample, which neglects memory at the envelope's rates.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pga import MeasurementError
from pga.ngspice_data import read_wrdata
from pga.rf import adjacent_steps, dbm_from_amplitude, p1db_output_dbm

BOLTZMANN    = 1.380649e-23
NOISE_KELVIN = 290.0
CENTRE_HZ    = 2.0e9
SOURCE_OHM   = 100.0
LOAD_OHM     = 100.0
LOAD_FARAD   = 200e-15
METER_OHM    = 1.0
STEP_DB      = 1.5
CODES        = range(18)
FIT_ORDER    = 11
PHASES       = 32
TONE_GATE_V  = 0.01

# coarse states and the gain map
COARSE       = (0, 1, 2)
COARSE_DB    = 13.5
COARSE_CODES = (9, 17)
TOP_DB       = 12.0
LEVELS       = ([(0, code) for code in range(9, 18)] + [(1, code) for code in range(9, 18)]
                + [(2, code) for code in CODES])


class ModelError(MeasurementError):
    """A characterisation that the model cannot use."""


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

@dataclass
class Characterisation:
    """Block figures at one corner, each an array over frequency."""

    frequency: np.ndarray
    input_gate: np.ndarray         # Hg of state 0, gate voltage over source EMF
    input_pin: np.ndarray          # pin voltage over source EMF
    gm: dict                       # state -> short-circuit transconductance
    admittance: dict               # state -> array output admittance
    load: np.ndarray               # load and sense output admittance
    wiring_farad: float            # extracted capacitance of the output nets
    fingers: list                  # unit fingers of each cell
    gate_noise: float = 0.0        # V^2/Hz at the gates at 2 GHz, source noiseless
    array_noise: dict = None       # state -> A^2/Hz short-circuit at 2 GHz
    load_noise: float = 0.0        # A^2/Hz short-circuit at 2 GHz
    array_surface: dict = None     # state -> rows of (vi, vo, i)
    load_curve: np.ndarray = None      # rows of (vo, i)
    tap_gate: dict = None          # coarse state -> Hg through its tap


def _read(directory, name, columns):
    return read_wrdata(Path(directory) / name, scale="frequency", columns=columns)


def _meter_admittance(data):
    """Output admittance from an output-driven run, with the gates held."""
    return data["io"] / data["vo"]


def _noise_at_centre(directory, name):
    data = read_wrdata(Path(directory) / name, scale="frequency", columns=("onoise_spectrum",))
    return float(np.interp(CENTRE_HZ, data["frequency"], data["onoise_spectrum"]))


def short_circuit_noise(voltage_density, admittance):
    """Noise current density of a block read through the two 1 ohm meters.

    The meters load the port with 2 ohm in differential terms, so the port
    voltage is -2 R (In + Y Vo).
    """
    return voltage_density * abs(1 + 2 * METER_OHM * admittance) / (2 * METER_OHM)


def read_characterisation(directory, fingers, wiring_farad, large_signal=True):
    """Read the model decks' files from directory; any gap is a ModelError."""
    try:
        transfer = _read(directory, "input_transfer_tap0.txt", ("vgate", "vpin"))
        frequency = transfer["frequency"]
        tap_gate = {0: transfer["vgate"]}
        for state in COARSE[1:]:
            name = f"input_transfer_tap{state}.txt"
            data = _read(directory, name, ("vgate",))
            if not np.allclose(data["frequency"], frequency, rtol=1e-9):
                raise ModelError(f"{name}: frequencies differ from input_transfer_tap0.txt")
            tap_gate[state] = data["vgate"]
        gm, admittance = {}, {}
        for state in (1, 0):
            output = _read(directory, f"array_output_state{state}.txt", ("vg", "vo", "io"))
            drive = _read(directory, f"array_drive_state{state}.txt", ("vg", "vo", "io"))
            for data, what in ((output, "output"), (drive, "drive")):
                if not np.allclose(data["frequency"], frequency, rtol=1e-9):
                    raise ModelError(f"array_{what}_state{state}.txt: frequencies differ from input_transfer_tap0.txt")
            admittance[state] = _meter_admittance(output)
            gm[state] = (drive["io"] - admittance[state] * drive["vo"]) / drive["vg"]
        load_data = _read(directory, "load_output.txt", ("vo", "io"))
        if not np.allclose(load_data["frequency"], frequency, rtol=1e-9):
            raise ModelError("load_output.txt: frequencies differ from input_transfer_tap0.txt")
        load = _meter_admittance(load_data)

        centre = int(np.argmin(abs(frequency - CENTRE_HZ)))
        if abs(frequency[centre] - CENTRE_HZ) > 1.0:
            raise ModelError(f"no frequency point at {CENTRE_HZ:g} Hz")
        gate_noise = _noise_at_centre(directory, "input_noise.txt") ** 2
        array_noise = {
            state: short_circuit_noise(_noise_at_centre(directory, f"array_noise_state{state}.txt"),
                                       admittance[state][centre]) ** 2
            for state in (1, 0)
        }
        load_noise = short_circuit_noise(_noise_at_centre(directory, "load_noise.txt"),
                                         load[centre]) ** 2

        surface = curve = None
        if large_signal:
            surface = {}
            for state in (1, 0):
                table = read_wrdata(Path(directory) / f"array_dc_state{state}.txt",
                                    columns=("vi", "vo", "io"), monotonic=False)
                surface[state] = np.column_stack([table["vi"], table["vo"], table["io"]])
            table = read_wrdata(Path(directory) / "load_dc.txt", columns=("vo", "io"), monotonic=False)
            curve = np.column_stack([table["vo"], table["io"]])
    except ModelError:
        raise
    except MeasurementError as error:
        raise ModelError(f"characterisation in {directory}: {error}") from None

    if len(fingers) != len(CODES) or min(fingers) < 1:
        raise ModelError(f"finger counts {fingers} do not give one positive count a cell")
    return Characterisation(frequency=frequency, input_gate=transfer["vgate"],
                            input_pin=transfer["vpin"], gm=gm, admittance=admittance,
                            load=load, wiring_farad=wiring_farad, fingers=list(fingers),
                            gate_noise=gate_noise, array_noise=array_noise,
                            load_noise=load_noise, array_surface=surface,
                            load_curve=curve, tap_gate=tap_gate)


def wiring_capacitance(netlist_text, subckt="gm_array", nets=("outp", "outn")):
    """Differential capacitance of the output nets' extracted wiring.

    A capacitor between the two outputs counts whole, and one from either
    output to any other net counts half, as seen between the outputs.
    """
    inside, total, found = False, 0.0, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside, found = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c") or len(words) < 4:
            continue
        value = _spice_number(words[3])
        ends = {words[1], words[2]}
        if ends == set(nets):
            total += value
        elif ends & set(nets):
            total += value / 2
    if not found:
        raise ModelError(f"the netlist holds no subcircuit {subckt}")
    return total


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower().split("=")[-1]
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise ModelError(f"capacitor value '{text}' is not a number") from None


# ------------------------------------------------------------------------------
# Small-signal gain
# ------------------------------------------------------------------------------

def shares(fingers):
    total = sum(fingers)
    return np.array(fingers, dtype=float) / total


def code_states(code):
    return np.array([cell <= code for cell in CODES])


def array_terms(model, code):
    """Gm(k) and Yarray(k) over frequency."""
    weight = shares(model.fingers)
    enabled = code_states(code)
    wiring = 2j * math.pi * model.frequency * model.wiring_farad
    on, off = weight[enabled].sum(), weight[~enabled].sum()
    gm = on * model.gm[1] + off * model.gm[0]
    admittance = wiring + on * (model.admittance[1] - wiring) + off * (model.admittance[0] - wiring)
    return gm, admittance


def pa_admittance(frequency):
    return 1 / LOAD_OHM + 2j * math.pi * frequency * LOAD_FARAD


def total_admittance(model, code):
    gm, admittance = array_terms(model, code)
    return gm, admittance + model.load + pa_admittance(model.frequency)


def s21(model, code, state=0):
    """Model S21 of a code in a coarse state over the characterised frequencies."""
    gm, total = total_admittance(model, code)
    return -2 * model.tap_gate[state] * gm / total


def at_centre(model, values):
    index = int(np.argmin(abs(model.frequency - CENTRE_HZ)))
    return values[index]


def gains_db(model):
    return {code: 20 * math.log10(abs(at_centre(model, s21(model, code)))) for code in CODES}


def level_gains_db(model):
    """Gain at the centre of every level of the gain map, by (state, code)."""
    return {(state, code): 20 * math.log10(abs(at_centre(model, s21(model, code, state))))
            for state, code in LEVELS}


def nominal_level_db(state, code):
    return TOP_DB - STEP_DB * (CODES[-1] - code) - COARSE_DB * state


def coarse_gain_error_db(model, reference_gains):
    """Largest gap to the transistors over codes 9 and 17 of states 1 and 2."""
    wanted = [(state, code) for state in COARSE[1:] for code in COARSE_CODES]
    missing = [level for level in wanted if level not in reference_gains]
    if missing:
        raise ModelError(f"reference gain missing for state and code {missing}")
    gaps = []
    for state, code in wanted:
        gain = 20 * math.log10(abs(at_centre(model, s21(model, code, state))))
        gaps.append(abs(gain - reference_gains[(state, code)]))
    return max(gaps)


def step_errors_db(model):
    return [(code, step - STEP_DB) for code, step in adjacent_steps(gains_db(model), CODES)]


def gain_error_db(model_gains, reference_gains):
    """Largest gap between two dicts of code -> gain in dB, with its code."""
    missing = sorted(set(CODES) - set(reference_gains))
    if missing:
        raise ModelError(f"reference gain missing for code(s) {missing}")
    gaps = [(abs(model_gains[code] - reference_gains[code]), code) for code in CODES]
    return max(gaps)


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def noise_figure_db(model, code):
    """Standard noise figure, the 100 ohm source at 290 K and the PA's resistor noiseless."""
    gm, total = total_admittance(model, code)
    gm, total = at_centre(model, gm), at_centre(model, total)
    gate = at_centre(model, model.input_gate)
    weight = shares(model.fingers)
    enabled = code_states(code)
    source = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHM * abs(gate) ** 2
    array = weight[enabled].sum() * model.array_noise[1] + weight[~enabled].sum() * model.array_noise[0]
    current = abs(gm) ** 2 * (model.gate_noise + source) + array + model.load_noise
    return 10 * math.log10(current / (abs(gm) ** 2 * source))


# ------------------------------------------------------------------------------
# Large-signal curves
# ------------------------------------------------------------------------------

def odd_terms(order):
    return [(a, total - a) for total in range(1, order + 1, 2) for a in range(total + 1)]


@dataclass
class OddSurface:
    """i(x, y) as an odd polynomial; the linear terms are kept apart."""

    terms: list
    coefficients: np.ndarray
    scale: tuple

    def value(self, x, y, nonlinear_only=True):
        u, v = x / self.scale[0], y / self.scale[1]
        result = np.zeros(np.broadcast(u, v).shape)
        for (a, b), coefficient in zip(self.terms, self.coefficients):
            if nonlinear_only and a + b == 1:
                continue
            result = result + coefficient * u ** a * v ** b
        return result

    def linear(self):
        found = dict(zip(self.terms, self.coefficients))
        return found.get((1, 0), 0.0) / self.scale[0], found.get((0, 1), 0.0) / self.scale[1]


def fit_surface(x, y, current, order=FIT_ORDER, scale=None):
    """Least-squares odd polynomial of i over (x, y), y may be all zero."""
    x, y, current = (np.asarray(item, dtype=float) for item in (x, y, current))
    if x.size < 8 or not (x.shape == y.shape == current.shape):
        raise ModelError("a DC curve needs at least 8 points of equal length")
    if not np.all(np.isfinite(np.concatenate([x, y, current]))):
        raise ModelError("a DC curve holds values that are not finite")
    one_dimensional = np.ptp(y) == 0
    if scale is None:
        scale = (max(np.max(abs(x)), 1e-12), 1.0 if one_dimensional else max(np.max(abs(y)), 1e-12))
    terms = [(a, b) for a, b in odd_terms(order) if not (one_dimensional and b)]
    u, v = x / scale[0], y / scale[1]
    matrix = np.column_stack([u ** a * v ** b for a, b in terms])
    coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    return OddSurface(terms=terms, coefficients=coefficients, scale=scale)


def blend(surfaces, weights):
    """Weighted sum of surfaces fitted on the same terms and scale."""
    first = surfaces[0]
    for other in surfaces[1:]:
        if other.terms != first.terms or other.scale != first.scale:
            raise ModelError("surfaces fitted on different terms cannot be summed")
    coefficients = sum(weight * surface.coefficients for weight, surface in zip(weights, surfaces))
    return OddSurface(terms=first.terms, coefficients=coefficients, scale=first.scale)


def describing_function(surface, first, second=None):
    """Carrier component of i(Re(X e^jt), Re(Y e^jt)) for phasor arrays X, Y."""
    first = np.asarray(first, dtype=complex)
    second = np.zeros_like(first) if second is None else np.asarray(second, dtype=complex)
    phase = np.exp(2j * math.pi * np.arange(PHASES) / PHASES)
    x = np.real(first[..., None] * phase)
    y = np.real(second[..., None] * phase)
    current = surface.value(x, y)
    return 2 / PHASES * np.sum(current * np.conj(phase), axis=-1)


# ------------------------------------------------------------------------------
# Output balance at the carrier
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    """Code 17 at the carrier: linear terms and the fitted curves."""

    gm: complex
    total: complex
    gate: complex
    pin: complex
    array: OddSurface
    load: OddSurface

    def residual(self, gate_voltage, output):
        return (self.gm * gate_voltage + self.total * output
                + describing_function(self.array, gate_voltage, output)
                + describing_function(self.load, output))

    def solve(self, source, iterations=60):
        """Output phasors for source EMF phasors.

        Fails if a sample will not settle or leaves the span of the DC curves,
        where the polynomials no longer hold.
        """
        source = np.atleast_1d(np.asarray(source, dtype=complex))
        gate = self.gate * source
        if np.max(abs(gate)) > self.array.scale[0]:
            raise ModelError(f"gate swing {np.max(abs(gate)):.3f} V is beyond the characterised "
                             f"{self.array.scale[0]:.3f} V")
        output = -self.gm * gate / self.total
        size = max(np.max(abs(self.gm * gate / self.total)), 1e-9)
        for _ in range(iterations):
            residual = self.residual(gate, output)
            step = 1e-6 * size
            d_real = (self.residual(gate, output + step) - residual) / step
            d_imag = (self.residual(gate, output + 1j * step) - residual) / step
            # Newton on the real and imaginary parts of the output
            a, b = d_real.real, d_imag.real
            c, d = d_real.imag, d_imag.imag
            determinant = a * d - b * c
            if np.any(determinant == 0):
                raise ModelError("output balance has a singular Jacobian")
            delta_real = (d * residual.real - b * residual.imag) / determinant
            delta_imag = (-c * residual.real + a * residual.imag) / determinant
            output = output - (delta_real + 1j * delta_imag)
            if np.max(abs(delta_real + 1j * delta_imag)) < 1e-9 * size:
                if np.max(abs(output)) > min(self.array.scale[1], self.load.scale[0]):
                    raise ModelError(f"output swing {np.max(abs(output)):.3f} V is beyond the "
                                     "characterised span")
                return output
        raise ModelError("output balance did not settle in the Newton iterations")


def stage_at_code(model, code=17):
    """The output balance of a code; each cell's curve is its share of its state's."""
    if model.array_surface is None or model.load_curve is None:
        raise ModelError("the large-signal curves were not read")
    gm, total = total_admittance(model, code)
    tables = [model.array_surface[state] for state in (1, 0)]
    scale = (max(np.max(abs(table[:, 0])) for table in tables),
             max(np.max(abs(table[:, 1])) for table in tables))
    fitted = [fit_surface(table[:, 0], table[:, 1], table[:, 2], scale=scale) for table in tables]
    weight = shares(model.fingers)
    enabled = code_states(code)
    array = blend(fitted, (weight[enabled].sum(), weight[~enabled].sum()))
    return Stage(gm=at_centre(model, gm), total=at_centre(model, total),
                 gate=at_centre(model, model.input_gate), pin=at_centre(model, model.input_pin),
                 array=array,
                 load=fit_surface(model.load_curve[:, 0], np.zeros(len(model.load_curve)),
                                  model.load_curve[:, 1]))


def power_dbm(amplitude):
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * LOAD_OHM) / 1e-3)


def p1db(stage, start_emf=0.02, step_db=0.25, steps=120):
    """Output P1dB from a stepped single tone; pin is taken at the pins."""
    emf = start_emf * 10 ** (step_db * np.arange(steps) / 20)
    pin, pout = [], []
    output = None
    for level in emf:
        try:
            output = stage.solve(level)[0]
        except ModelError:
            break
        pin.append(dbm_from_amplitude(abs(stage.pin) * level, LOAD_OHM))
        pout.append(dbm_from_amplitude(abs(output), LOAD_OHM))
        if pout[-1] - pin[-1] < pout[0] - pin[0] - 1.5:
            break
    return p1db_output_dbm(pin, pout)


def two_tone(stage, tone_emf, samples=256):
    """Per-tone output and lower and upper third-order products, in dBm."""
    # The record is one beat period, so the bins are half the tone spacing
    # apart, with the tones at +-1 and the third-order products at +-3.
    turn = 2j * math.pi * np.arange(samples) / samples
    envelope = tone_emf * (np.exp(turn) + np.exp(-turn))
    output = stage.solve(envelope)
    spectrum = np.fft.fft(output) / samples
    lower, upper = spectrum[-1], spectrum[1]
    third_lower, third_upper = spectrum[-3], spectrum[3]
    tone = min(power_dbm(lower), power_dbm(upper))
    third = max(power_dbm(third_lower), power_dbm(third_upper))
    return float(tone), float(third)


def oip3_dbm(stage, tone_gate_v=TONE_GATE_V):
    """Output intercept from a two-tone of a given amplitude at the gates."""
    tone, third = two_tone(stage, tone_gate_v / abs(stage.gate))
    return tone + (tone - third) / 2


# ------------------------------------------------------------------------------
# Adjacent-channel power
# ------------------------------------------------------------------------------

SYMBOL_RATE  = 3.84e6
ROLLOFF      = 0.22
OVERSAMPLE   = 8
SYMBOLS      = 2048
CHANNEL_HZ   = 5e6
ACPR_SEED    = 1800
# mean output power: the P1dB row's -3 dBm less 6 dB of back-off
ACPR_OUTPUT_DBM = -3.0 - 6.0


def raised_cosine(frequency, rolloff=ROLLOFF, symbol_rate=SYMBOL_RATE):
    """Power response of the root-raised-cosine pair, 1 in the passband."""
    edge_low = (1 - rolloff) * symbol_rate / 2
    edge_high = (1 + rolloff) * symbol_rate / 2
    offset = np.abs(frequency)
    response = np.where(offset <= edge_low, 1.0, 0.0)
    slope = (offset > edge_low) & (offset < edge_high)
    response[slope] = 0.5 * (1 + np.cos(math.pi / (rolloff * symbol_rate) * (offset[slope] - edge_low)))
    return response


def qpsk_envelope(symbols=SYMBOLS, oversample=OVERSAMPLE, seed=ACPR_SEED):
    """Periodic QPSK envelope shaped by a root-raised cosine, unit mean power."""
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, size=(2, symbols)) * 2 - 1
    impulses = np.zeros(symbols * oversample, dtype=complex)
    impulses[::oversample] = (bits[0] + 1j * bits[1]) / math.sqrt(2)
    frequency = np.fft.fftfreq(impulses.size, 1 / (SYMBOL_RATE * oversample))
    shaped = np.fft.ifft(np.fft.fft(impulses) * np.sqrt(raised_cosine(frequency)))
    return shaped / math.sqrt(np.mean(np.abs(shaped) ** 2)), frequency


def channel_powers(envelope, frequency):
    """Main and worst adjacent channel power, each through the channel filter."""
    density = np.abs(np.fft.fft(envelope)) ** 2
    main = np.sum(density * raised_cosine(frequency))
    lower = np.sum(density * raised_cosine(frequency + CHANNEL_HZ))
    upper = np.sum(density * raised_cosine(frequency - CHANNEL_HZ))
    return main, max(lower, upper)


def modulated_output(stage, output_dbm=ACPR_OUTPUT_DBM, symbols=SYMBOLS):
    """Output envelope of the QPSK signal at a mean output power, and its frequencies."""
    shape, frequency = qpsk_envelope(symbols=symbols)
    linear_gain = abs(stage.gm * stage.gate / stage.total)
    target = math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (output_dbm / 10))
    drive = target / linear_gain
    for _ in range(3):
        output = stage.solve(drive * shape)
        drive *= target / math.sqrt(np.mean(np.abs(output) ** 2))
    return stage.solve(drive * shape), frequency


def acpr_dbc(stage, output_dbm=ACPR_OUTPUT_DBM, symbols=SYMBOLS):
    """Worst adjacent-channel ratio at a mean output power."""
    output, frequency = modulated_output(stage, output_dbm, symbols)
    main, adjacent = channel_powers(output, frequency)
    return 10 * math.log10(adjacent / main)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(model, reference_gains, coarse_gains):
    """The model's figures at its corner, in print order.

    reference_gains holds the transistors' state 0 gain by code, and
    coarse_gains theirs in states 1 and 2 by (state, code).
    """
    gains = gains_db(model)
    gap, worst_code = gain_error_db(gains, reference_gains)
    errors = [error for _, error in step_errors_db(model)]
    phases = {code: math.degrees(np.angle(at_centre(model, s21(model, code)))) for code in CODES}
    phase_steps = [abs((phases[code] - phases[code - 1] + 180) % 360 - 180) for code in CODES[1:]]
    stage = stage_at_code(model)
    result = [
        ("gain_error_db", gap),
        ("gain_error_code", float(worst_code)),
        ("step_error_min_db", min(errors)),
        ("step_error_max_db", max(errors)),
        ("phase_step_max_deg", max(phase_steps)),
        ("oip3_dbm", oip3_dbm(stage)),
        ("nf_db", noise_figure_db(model, 17)),
    ]
    for code in CODES:
        result.append((f"gain_code{code:02d}_db", gains[code]))
        result.append((f"reference_code{code:02d}_db", reference_gains[code]))

    # coarse states
    result.append(("coarse_gain_error_db", coarse_gain_error_db(model, coarse_gains)))
    for (state, code), gain in sorted(coarse_gains.items()):
        result.append((f"reference_s{state}_code{code:02d}_db", gain))
    for (state, code), gain in level_gains_db(model).items():
        result.append((f"level_s{state}_code{code:02d}_db", gain))
    return result
