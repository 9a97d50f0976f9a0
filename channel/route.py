import argparse
import io
import subprocess
import tempfile
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf as rf
from scipy import optimize

SPEED_OF_LIGHT = 299792458.0
COPPER_RESISTIVITY = 1.72e-8
VACUUM_PERMEABILITY = 4e-7 * np.pi
PORT_IMPEDANCE = 50.0
PAD_CAPACITANCE = 200e-15
SECTION_LENGTH = 1e-3
FIT_FREQUENCY = 1e9
LADDER_BAND = (10e6, 5e9)
DEBYE_SPAN = (1e3, 1e12)
CHANNEL_FOLDER = Path(__file__).resolve().parent

BIT_TIME = 500e-12
PULSE_AMPLITUDE = 0.5
PULSE_DELAY = 100e-12
PULSE_EDGE = 20e-12
PULSE_WIDTH = 500e-12
PULSE_STEP = 1e-12
PULSE_STOP = 4e-9
FFT_WINDOW = 32e-9


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class CrossSection:
    name: str
    length: float
    target_db: float
    width: float
    thickness: float
    eps_eff: float
    tan_delta: float
    z_odd: float
    k_inductive: float
    k_capacitive: float
    skin: float = 0.0

    @property
    def sections(self):
        return int(round(self.length / SECTION_LENGTH))

    @property
    def resistance_dc(self):
        return COPPER_RESISTIVITY / (self.width * self.thickness)

    @property
    def skin_onset(self):
        """frequency at which the skin depth is half the strip's thickness"""
        return skin_frequency(self.thickness / 2)

    @property
    def odd_inductance(self):
        return self.z_odd * np.sqrt(self.eps_eff) / SPEED_OF_LIGHT

    @property
    def odd_capacitance(self):
        return np.sqrt(self.eps_eff) / (self.z_odd * SPEED_OF_LIGHT)

    @property
    def self_inductance(self):
        return self.odd_inductance / (1 - self.k_inductive)

    @property
    def mutual_inductance(self):
        return self.k_inductive * self.self_inductance

    @property
    def ground_capacitance(self):
        return self.odd_capacitance * (1 - self.k_capacitive) / (1 + self.k_capacitive)

    @property
    def mutual_capacitance(self):
        return self.k_capacitive * self.ground_capacitance / (1 - self.k_capacitive)

    def internal_impedance(self, frequency):
        """strip impedance a metre: Rdc below the skin onset, growing as Rs sqrt(f) above it"""
        # The current fills the strip until the skin depth falls to half its thickness, so
        # the resistance holds at Rdc up to the onset. x coth(x) of a slab with current on
        # both faces has that shape and its own internal reactance, so the line stays causal.
        ratio = np.sqrt(np.asarray(frequency, dtype=float) / self.skin_onset)

        # series form near 0 Hz, where x / tanh(x) is 0 / 0
        small = ratio < 1e-3
        x = (1 + 1j) * np.where(small, 1.0, ratio)
        slab = np.where(small, 1 + 2j * ratio**2 / 3, x / np.tanh(x))
        return self.resistance_dc + self.skin * np.sqrt(self.skin_onset) * (slab - 1)

    def series_impedance(self, frequency):
        """Z matrix a metre"""
        omega = 2 * np.pi * frequency
        inductance = np.array([[self.self_inductance, self.mutual_inductance],
                               [self.mutual_inductance, self.self_inductance]])
        return (self.internal_impedance(frequency)[:, None, None] * np.eye(2)
                + 1j * omega[:, None, None] * inductance)

    def shunt_admittance(self, frequency):
        """Y matrix a metre, G = omega C tan(delta) at 1 GHz"""
        omega = 2 * np.pi * frequency
        capacitance = np.array([
            [self.ground_capacitance + self.mutual_capacitance, -self.mutual_capacitance],
            [-self.mutual_capacitance, self.ground_capacitance + self.mutual_capacitance]])
        permittivity = dielectric_ratio(frequency, self.tan_delta)
        return 1j * omega[:, None, None] * permittivity[:, None, None] * capacitance


ROUTES = {
    "long": CrossSection(name="route_long", length=30e-3, target_db=-7.0,
                         width=2.5e-6, thickness=16e-6, eps_eff=3.0, tan_delta=0.012,
                         z_odd=50.0, k_inductive=0.10, k_capacitive=0.07),
    "short": CrossSection(name="route_short", length=4e-3, target_db=-2.0,
                          width=1e-6, thickness=6e-6, eps_eff=3.2, tan_delta=0.008,
                          z_odd=50.0, k_inductive=0.10, k_capacitive=0.08),
}


def skin_depth(frequency):
    return np.sqrt(COPPER_RESISTIVITY / (np.pi * frequency * VACUUM_PERMEABILITY))


def skin_frequency(depth):
    return COPPER_RESISTIVITY / (np.pi * VACUUM_PERMEABILITY * depth**2)


def dielectric_ratio(frequency, tan_delta):
    """wideband Debye permittivity over its value at 1 GHz, loss tangent tan_delta there"""
    low, high = DEBYE_SPAN

    def shape(f):
        return np.log10((high + 1j * f) / (low + 1j * f)) / np.log10(high / low)

    reference = shape(FIT_FREQUENCY)
    spread = -tan_delta / reference.imag
    infinite = 1 - spread * reference.real
    return infinite + spread * shape(np.asarray(frequency, dtype=float))


# line as a four-port

def line_admittance(section, frequency):
    """Y matrix of the coupled line, ports inp inn outp outn, by modal decomposition"""
    series = section.series_impedance(frequency)
    shunt = section.shunt_admittance(frequency)
    eigenvalues, modes = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(eigenvalues)

    # coth and csch from exp(-gamma l), which stays finite on a long lossy line
    decay = np.exp(-gamma * section.length)
    coth = (1 + decay**2) / (1 - decay**2)
    csch = 2 * decay / (1 - decay**2)

    modes_inverse = np.linalg.inv(modes)
    characteristic = np.linalg.solve(series, modes * gamma[:, None, :]) @ modes_inverse
    near = characteristic @ (modes * coth[:, None, :]) @ modes_inverse
    across = characteristic @ (modes * csch[:, None, :]) @ modes_inverse
    return np.block([[near, -across], [-across, near]])


def pad_admittance(frequency):
    return 2j * np.pi * frequency[:, None, None] * PAD_CAPACITANCE * np.eye(4)


def network(section, frequency, pads=True):
    admittance = line_admittance(section, frequency)
    if pads:
        admittance = admittance + pad_admittance(frequency)
    scattering = rf.network.y2s(admittance, z0=PORT_IMPEDANCE)
    return rf.Network(frequency=rf.Frequency.from_f(frequency, unit="Hz"),
                      s=scattering, z0=PORT_IMPEDANCE, name=section.name)


def sdd21(section, frequency, pads=True):
    """differential transfer between the pairs (inp, inn) and (outp, outn)"""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    mixed = network(section, frequency, pads)
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def db(value):
    return 20 * np.log10(np.abs(value))


# skin coefficient

def fit_skin(section):
    """Rs that puts the line's SDD21 at 1 GHz on its target, to four digits"""
    def error(skin):
        trial = replace(section, skin=skin)
        return db(sdd21(trial, FIT_FREQUENCY, pads=False))[0] - section.target_db

    skin = optimize.brentq(error, 0.0, 1.0, xtol=1e-15, rtol=1e-13)
    return float(f"{skin:.4g}")


@lru_cache(maxsize=None)
def fitted(route):
    section = ROUTES[route]
    return replace(section, skin=fit_skin(section))


# ladder branch fits

def fit_frequencies():
    return np.geomspace(LADDER_BAND[0], 1.2 * LADDER_BAND[1], 80)


def least_squares_complex(matrix, target, weight):
    rows = np.concatenate([matrix.real * weight[0], matrix.imag * weight[1]])
    values = np.concatenate([target.real * weight[0], target.imag * weight[1]])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    error = matrix @ solution - target
    return solution, error.real * weight[0] + 1j * error.imag * weight[1]


def skin_branches(section, corners):
    """L0 and (R, L) branches at fixed corners fitted to the strip's impedance, with R0 = Rdc"""
    frequency = fit_frequencies()
    omega = 2 * np.pi * frequency
    target = section.internal_impedance(frequency) - section.resistance_dc
    columns = [1j * omega] + [(1j * frequency / corner) / (1 + 1j * frequency / corner)
                              for corner in corners]
    solution, error = least_squares_complex(np.stack(columns, axis=1), target, (1.0, 1.0))
    inductance = section.self_inductance + solution[0]
    branches = [(resistance, resistance / (2 * np.pi * corner))
                for resistance, corner in zip(solution[1:], corners)]
    return inductance, branches, error


def dielectric_branches(tan_delta, corners):
    """C fractions of a Debye sum at fixed corners fitted to the wideband Debye permittivity"""
    frequency = fit_frequencies()
    target = dielectric_ratio(frequency, tan_delta)
    columns = [np.ones_like(target)] + [1 / (1 + 1j * frequency / corner) for corner in corners]
    solution, error = least_squares_complex(np.stack(columns, axis=1), target,
                                            (1.0, 1.0 / tan_delta))
    branches = [(fraction, 1 / (2 * np.pi * corner))
                for fraction, corner in zip(solution[1:], corners)]
    return solution[0], branches, error


def best_corners(residual, count):
    """corners by least squares, rounded to two digits so the linear fit behind them repeats exactly"""
    def stacked(logs):
        error = residual(np.exp(logs))
        return np.concatenate([error.real, error.imag])

    start = np.log(np.geomspace(LADDER_BAND[0], LADDER_BAND[1], count))
    bounds = (np.log(LADDER_BAND[0] / 10), np.log(LADDER_BAND[1] * 10))
    result = optimize.least_squares(stacked, start, bounds=bounds,
                                    ftol=1e-14, xtol=1e-14, gtol=1e-14)
    return sorted(float(f"{corner:.2g}") for corner in np.exp(result.x))


def skin_fit(section, count=4):
    corners = best_corners(lambda corners: skin_branches(section, corners)[2], count)
    return skin_branches(section, corners)


def dielectric_fit(section, count=4):
    """corners spread evenly on a log scale, as the wideband Debye loss is flat"""
    corners = np.geomspace(LADDER_BAND[0], LADDER_BAND[1], count)
    return dielectric_branches(section.tan_delta, corners)


# ladder netlist

def value(number):
    return f"{number:.5g}"


def rotation(shares, period):
    """group of each place, taken in turn, and the scale that gives every group an equal part"""
    shares = np.asarray(shares, dtype=float)
    groups = np.arange(shares.size) % period
    totals = np.bincount(groups, weights=shares, minlength=period)
    return groups, shares * shares.sum() / totals[groups]


def ladder(route):
    """1 mm pi sections with coupled L and C, skin and dielectric branches"""
    section = fitted(route)
    inductance, skin, _ = skin_fit(section)
    fraction, debye, _ = dielectric_fit(section)
    coupling = section.mutual_inductance / inductance
    count = section.sections
    step = SECTION_LENGTH

    def node(wire, index):
        if index == 0:
            return f"in{wire}"
        if index == count:
            return f"out{wire}"
        return f"{wire}{index}"

    # Each section takes every other skin corner and each node one dielectric corner in
    # turn, scaled so the whole line holds every corner once. The rotation repeats within
    # 4 mm, far below a wavelength at 5 GHz, so the line sees the full fit.
    skin_groups, skin_scale = rotation(np.ones(count), 2)
    shares = np.ones(count + 1)
    shares[[0, -1]] = 0.5
    debye_groups, debye_scale = rotation(shares, len(debye))

    def series(index):
        rows = [f"* section {index}"]
        branches = skin[skin_groups[index - 1]::2]
        scale = skin_scale[index - 1]
        for wire in ("p", "n"):
            name = f"{wire}{index}"
            rows += [f"r{name} {node(wire, index - 1)} {name}r {value(section.resistance_dc * step)}",
                     f"l{name} {name}r {name}l {value(inductance * step)}"]
            inner = [f"{name}l", f"{name}a", node(wire, index)]
            for letter, (resistance, branch_inductance), left, right in zip(
                    "ab", branches, inner, inner[1:]):
                rows += [f"r{name}{letter} {left} {right} {value(scale * resistance * step)}",
                         f"l{name}{letter} {left} {right} {value(scale * branch_inductance * step)}"]
        rows.append(f"k{index} lp{index} ln{index} {value(coupling)}")
        return rows

    def shunt(index):
        rows = []
        part, tau = debye[debye_groups[index]]
        for name, left, right, capacitance in (
                (f"p{index}", node("p", index), "0", section.ground_capacitance),
                (f"n{index}", node("n", index), "0", section.ground_capacitance),
                (f"m{index}", node("p", index), node("n", index), section.mutual_capacitance)):
            branch = debye_scale[index] * part * capacitance * step
            rows += [f"c{name} {left} {right} {value(shares[index] * fraction * capacitance * step)}",
                     f"r{name}d {left} {name}d {value(tau / branch)}",
                     f"c{name}d {name}d {right} {value(branch)}"]
        return rows

    lines = [f"* {section.name} ladder, generated by channel/route.py",
             f".subckt {section.name} inp inn outp outn"]
    lines += [f"cpad{port} {port} 0 {value(PAD_CAPACITANCE)}"
              for port in ("inp", "inn", "outp", "outn")]
    lines += shunt(0)
    for index in range(1, count + 1):
        lines += series(index) + shunt(index)
    lines.append(f".ends {section.name}")
    return "\n".join(lines) + "\n"


def ladder_path(route):
    return CHANNEL_FOLDER / f"{route}.sp"


def write_ladders():
    for route in ROUTES:
        ladder_path(route).write_text(ladder(route))


# ngspice runs

def run_ngspice(deck, folder):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    for marker in ("error", "could not find", "not found"):
        if marker in log.lower():
            raise ChannelError(f"ngspice reported '{marker}'\n{log[-2000:]}")
    return log


def read_wrdata(path, names):
    """columns of an ngspice wrdata file written with wr_vecnames, checked against names"""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise ChannelError(f"{path} header is not {names}")
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as failure:
        raise ChannelError(f"{path} holds a value that is not a number") from failure
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise ChannelError(f"{path} does not hold {len(names)} columns of data")
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path} holds a value that is not finite")
    return table.T


def testbench(route, ladder_file, source, analysis):
    section = ROUTES[route]
    return "\n".join([
        f"{section.name} with 50 ohm terminations",
        f".include {Path(ladder_file).resolve()}",
        f"vsp sp 0 {source[0]}",
        f"vsn sn 0 {source[1]}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"xroute inp inn outp outn {section.name}",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        analysis,
        "let vd = v(outp) - v(outn)",
        "wrdata result.txt vd",
        ".endc",
        ".end",
        ""])


def ladder_ac(route, ladder_file=None, sweep="dec 20"):
    """ladder SDD21 from ngspice: +/-1 V through 50 ohm makes v(outp) - v(outn) equal SDD21"""
    ladder_file = ladder_file or ladder_path(route)
    low, high = LADDER_BAND
    deck = testbench(route, ladder_file, ("dc 0 ac 1", "dc 0 ac 1 180"),
                     f"ac {sweep} {low:g} {high:g}")
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(deck, folder)
        frequency, real, imaginary = read_wrdata(Path(folder) / "result.txt",
                                                 ["frequency", "vd", "vd"])
    if not (np.isclose(frequency[0], low) and np.isclose(frequency[-1], high)):
        raise ChannelError("ngspice .ac does not span the ladder band")
    return frequency, real + 1j * imaginary


def pulse_source(time, sign=1):
    corners = PULSE_DELAY + np.array([0, PULSE_EDGE, PULSE_WIDTH, PULSE_WIDTH + PULSE_EDGE])
    return sign * PULSE_AMPLITUDE * np.interp(time, corners, [0, 1, 1, 0])


def pulse_spice(sign):
    flat = PULSE_WIDTH - PULSE_EDGE
    return (f"pulse(0 {sign * PULSE_AMPLITUDE:g} {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
            f"{flat:g} 1)")


def ladder_pulse(route, ladder_file=None, stop=PULSE_STOP, step=PULSE_STEP):
    """differential output for a 500 ps pulse of +/-0.5 V through 50 ohm, on a 1 ps grid"""
    ladder_file = ladder_file or ladder_path(route)
    deck = testbench(route, ladder_file, (pulse_spice(1), pulse_spice(-1)),
                     f"tran {step:g} {stop:g} 0 {step:g}")
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(deck, folder)
        time, output = read_wrdata(Path(folder) / "result.txt", ["time", "vd"])
    if not np.isclose(time[-1], stop) or np.any(np.diff(time) <= 0):
        raise ChannelError("ngspice transient did not reach its stop time")
    grid = np.arange(0, stop + step / 2, step)
    return grid, np.interp(grid, time, output)


# reference pulse from the S-parameters

def fft_pulse(transfer, stop=PULSE_STOP, step=PULSE_STEP, window=FFT_WINDOW):
    """response of transfer(f) to the pulse source, terminated in 50 ohm; the matched
    divider halves the open-circuit differential source"""
    count = int(round(window / step))
    time = np.arange(count) * step
    source = pulse_source(time) - pulse_source(time, sign=-1)
    frequency = np.fft.rfftfreq(count, step)
    response = np.fft.irfft(np.fft.rfft(source) * transfer(frequency) / 2, count)
    keep = time <= stop + step / 2
    return time[keep], response[keep]


def model_transfer(route):
    section = fitted(route)

    def transfer(frequency):
        # the modal solution is singular at 0 Hz, so DC is taken at 1 kHz
        frequency = np.maximum(frequency, 1e3)
        return sdd21(section, frequency)

    return transfer


def settling_bits(transfer, tolerance=0.01, bits=64, step=5e-12):
    """bits from the first edge of a run of equal bits until the output stays within
    tolerance of its DC level, or infinity if it never does within the run"""
    run = int(round(bits * BIT_TIME / step))
    count = 4 * run
    source = (np.arange(count) < run).astype(float)
    frequency = np.fft.rfftfreq(count, step)
    response = np.fft.irfft(np.fft.rfft(source) * transfer(frequency), count)[:run]
    level = np.real(transfer(np.zeros(1)))[0]
    if not level > 0:
        raise ChannelError("transfer has no positive DC level")
    outside = np.flatnonzero(np.abs(response - level) > tolerance * level)
    if outside.size and outside[-1] == run - 1:
        return np.inf
    last = outside[-1] + 1 if outside.size else 0
    return last * step / BIT_TIME


def pulse_figures(time, response):
    """peak, the time of the peak and the delay of the rising 50% crossing after the source's"""
    peak_index = int(np.argmax(response))
    peak = response[peak_index]
    if not peak > 0:
        raise ChannelError("pulse response has no positive peak")
    rising = np.flatnonzero(response[:peak_index + 1] < peak / 2)
    if rising.size == 0:
        raise ChannelError("pulse response starts above half its peak")
    index = rising[-1]
    crossing = time[index] + (peak / 2 - response[index]) / (
        response[index + 1] - response[index]) * (time[index + 1] - time[index])
    return peak, time[peak_index], crossing - (PULSE_DELAY + PULSE_EDGE / 2)


def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    dense = np.geomspace(LADDER_BAND[0], LADDER_BAND[1], 400)
    for route, colour in (("long", "tab:blue"), ("short", "tab:orange")):
        section = fitted(route)
        frequency, transfer = ladder_ac(route, sweep="dec 10")
        axes.semilogx(dense / 1e9, db(sdd21(section, dense)), color=colour,
                      label=f"{section.name}, S-parameters")
        axes.semilogx(frequency / 1e9, db(transfer), "o", color=colour, markersize=4,
                      label=f"{section.name}, ladder .ac")
        axes.axvline(section.skin_onset / 1e9, color=colour, linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (GHz), dotted: skin onset")
    axes.set_ylabel("SDD21 with pads (dB)")
    axes.set_xlim(LADDER_BAND[0] / 1e9, LADDER_BAND[1] / 1e9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()

    # a 64-colour palette keeps the committed figure small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="write the route ladders")
    parser.add_argument("--plot", type=Path, help="also draw SDD21 of both routes to this PNG")
    arguments = parser.parse_args()
    write_ladders()
    if arguments.plot:
        plot_loss(arguments.plot)


if __name__ == "__main__":
    main()
