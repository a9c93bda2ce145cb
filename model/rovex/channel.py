# ------------------------------------------------------------------
# channel.py  RLGC channel line, S-parameters and pulse response
# ------------------------------------------------------------------
import argparse
import ast
import operator
import re
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[2]
PARAM_FILE = ROOT / "channel" / "rlgc.param"
PORT_IMPEDANCE = 50.0
PAD_CAPACITANCE = 200e-15
BIT_TIME = 100e-12
EDGE_TIME = 25e-12

# ==================================================================
# parameter file
# ==================================================================

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class ParamError(ValueError):
    pass


def spice_number(match):
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa + (exponent or ""))
    return repr(value * SCALE.get((suffix or "").lower(), 1.0))


def evaluate(text, known):
    """Value of a SPICE expression over numbers and earlier parameters."""
    source = NUMBER.sub(spice_number, text.strip().strip("{}").strip("'"))

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in known:
            return known[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ParamError(f"cannot evaluate '{text}'")

    try:
        return walk(ast.parse(source, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ParamError(f"cannot evaluate '{text}': {error}") from None


def read_params(path=PARAM_FILE):
    """All .param values of a file, in SI units, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no RLGC file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith(".param"):
            raise ParamError(f"{path.name}:{number}: not a .param line")
        body = line[len(".param"):].strip()
        pairs = ASSIGNMENT.findall(body)
        if not pairs or ASSIGNMENT.sub("", body).strip():
            raise ParamError(f"{path.name}:{number}: garbled .param line")
        for name, text in pairs:
            try:
                params[name.lower()] = evaluate(text, params)
            except ParamError as error:
                raise ParamError(f"{path.name}:{number}: {error}") from None
    return params


def branches(params, resistance, reactive):
    """Numbered branch pairs such as r_skin1, l_skin1."""
    pairs = []
    index = 1
    while f"{resistance}{index}" in params or f"{reactive}{index}" in params:
        try:
            pairs.append((params[f"{resistance}{index}"], params[f"{reactive}{index}"]))
        except KeyError as missing:
            raise ParamError(f"branch {index} lacks {missing}") from None
        index += 1
    return pairs


class Line:
    """Per-metre RLGC of one single-ended line of the differential pair."""

    REQUIRED = ("r_dc", "l_line", "c_line")

    def __init__(self, params):
        missing = [name for name in self.REQUIRED if name not in params]
        if missing:
            raise ParamError(f"RLGC file lacks {', '.join(missing)}")
        self.params = params
        self.r_dc = params["r_dc"]
        self.l = params["l_line"]
        self.c = params["c_line"]
        self.skin = branches(params, "r_skin", "l_skin")
        self.dielectric = branches(params, "g_diel", "c_diel")
        if not self.skin or not self.dielectric:
            raise ParamError("RLGC file needs skin and dielectric branches")
        values = [self.r_dc, self.l, self.c] + [v for pair in self.skin + self.dielectric for v in pair]
        if min(values) <= 0:
            raise ParamError("RLGC values must be positive")

    @classmethod
    def from_file(cls, path=PARAM_FILE):
        return cls(read_params(path))

    def length(self, channel):
        key = f"length_{channel}"
        if key not in self.params:
            raise ParamError(f"RLGC file has no {key}")
        return self.params[key]

    # series impedance, R_dc + jwL + sum of R || L
    def impedance(self, f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.r_dc + jw * self.l
        for r, l in self.skin:
            z = z + r * jw * l / (r + jw * l)
        return z

    def skin_impedance(self, f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        return sum(r * jw * l / (r + jw * l) for r, l in self.skin)

    # shunt admittance, jwC + sum of G-C series
    def admittance(self, f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        y = jw * self.c
        for g, c in self.dielectric:
            y = y + jw * c * g / (g + jw * c)
        return y

    def gamma(self, f):
        return np.sqrt(self.impedance(f) * self.admittance(f))

    def characteristic_impedance(self, f):
        return np.sqrt(self.impedance(f) / self.admittance(f))

    def delay(self, length):
        """High-frequency delay of a length of line."""
        return length * np.sqrt(self.l * self.c)

    def loss_split_db(self, f, length):
        """Conductor and dielectric attenuation in dB at frequency f."""
        z0 = PORT_IMPEDANCE
        conductor = (self.r_dc + self.skin_impedance(f).real) / (2 * z0)
        dielectric = (self.admittance(f).real) * z0 / 2
        return 20 * np.log10(np.e) * length * np.array([conductor, dielectric])


# ==================================================================
# networks
# ==================================================================

# DC is taken at 1 kHz, because the line impedance is singular at zero.
def frequency_grid(f):
    f = np.asarray(f, dtype=float)
    return skrf.Frequency.from_f(np.maximum(f, 1e3), unit="Hz")


def line_network(line, length, f):
    """Single-ended line between 50 ohm ports, which is SDD21 of the pair between 100 ohm ports."""
    grid = frequency_grid(f)
    media = skrf.media.DefinedGammaZ0(grid, z0_port=PORT_IMPEDANCE,
                                      z0=line.characteristic_impedance(grid.f),
                                      gamma=line.gamma(grid.f))
    return media.line(length, unit="m")


def channel_network(channel="6db", f=None, pads=False, line=None):
    line = line or Line.from_file()
    f = np.linspace(0, 20e9, 401) if f is None else f
    network = line_network(line, line.length(channel), f)
    if pads:
        pad = skrf.media.DefinedGammaZ0(frequency_grid(f), z0=PORT_IMPEDANCE).shunt_capacitor(PAD_CAPACITANCE)
        network = pad ** network ** pad
    return network


def loss_db(network):
    return -20 * np.log10(np.abs(network.s[:, 1, 0]))


# ==================================================================
# pulse response
# ==================================================================

def pulse_spectrum(f, bit_time=BIT_TIME, edge=EDGE_TIME, start=0.0):
    """Unit trapezoid whose 50 % points are bit_time apart, rising from start."""
    centre = start + edge / 2 + bit_time / 2
    return bit_time * np.sinc(f * bit_time) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(channel="6db", pads=True, line=None, bit_time=BIT_TIME, edge=EDGE_TIME,
                   start=0.0, window=20e-9, f_max=100e9, step=1e-12):
    """Far-end differential voltage per volt launched into a matched load."""
    if f_max > 0.5 / step:
        raise ValueError("f_max lies above the Nyquist frequency of the time step")
    f_step = 1 / window
    f = np.arange(0, f_max + f_step / 2, f_step)
    s21 = channel_network(channel, f, pads=pads, line=line).s[:, 1, 0]
    s21[0] = s21[0].real

    # zero above f_max, up to the Nyquist frequency of the step
    points = int(round(window / step))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[: len(f)] = s21 * pulse_spectrum(f, bit_time, edge, start)
    wave = np.fft.irfft(spectrum, n=points) / step
    time = np.arange(points) * step
    return time, wave


def cursors(time, wave, bit_time=BIT_TIME, before=3, after=80):
    """Main cursor at the peak, and the sum of the other cursors' magnitudes."""
    peak = int(np.argmax(wave))
    samples = np.interp(time[peak] + bit_time * np.arange(-before, after), time, wave, left=0.0, right=0.0)
    main = samples[before]
    return main, np.sum(np.abs(samples)) - abs(main)


def pulse_mismatch(time, wave, reference_time, reference_wave, span=(0.0, 2e-9)):
    """Largest difference between two pulse responses over a span."""
    grid = np.arange(span[0], span[1], 1e-12)
    return np.max(np.abs(np.interp(grid, time, wave) - np.interp(grid, reference_time, reference_wave)))


# ==================================================================
# loss plot
# ==================================================================

def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    line = Line.from_file()
    f = np.linspace(0, 20e9, 401)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for channel, colour in (("6db", "tab:red"), ("2db", "tab:blue")):
        name = channel.replace("db", " dB")
        axes.plot(f / 1e9, -loss_db(channel_network(channel, f, line=line)), colour, label=f"{name} line")
        axes.plot(f / 1e9, -loss_db(channel_network(channel, f, pads=True, line=line)), colour,
                  linestyle="--", label=f"{name} with 200 fF pads")
    axes.axvline(5, color="grey", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="channel loss and pulse response")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "channel_loss.png"))
    arguments = parser.parse_args()

    line = Line.from_file()
    for channel in ("6db", "2db"):
        length = line.length(channel)
        bare = loss_db(channel_network(channel, [5e9], line=line))[0]
        conductor, dielectric = line.loss_split_db(5e9, length)
        main_cursor, isi = cursors(*pulse_response(channel, line=line))
        print(f"loss_{channel}_db = {bare:.3f}")
        print(f"conductor_{channel}_db = {conductor:.3f}")
        print(f"dielectric_{channel}_db = {dielectric:.3f}")
        print(f"delay_{channel}_ps = {line.delay(length) * 1e12:.1f}")
        print(f"main_cursor_{channel} = {main_cursor:.4f}")
        print(f"isi_{channel} = {isi:.4f}")
    plot_loss(arguments.plot)


if __name__ == "__main__":
    main()
