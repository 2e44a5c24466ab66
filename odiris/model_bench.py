"""Block runs that set the model's parameters at one corner, and the model's figures.

Run by signoff as a command bench at every corner, with the corner's models
in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from odiris import model, spice
from odiris.calibration import Bench, CalibrationError
from odiris.edges import crossings

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_FILE = "model_parameters.json"
WORKERS = 2             # ngspice processes at a time
CODE = 16               # trim code of the comparator runs
LAST_CODE = 31

# fits: frequency range, and the order of each section (zeros, poles, zeros at the origin)
FIT_LOW, FIT_HIGH = 5e6, 5e9
FIT_CHECK_HIGH = 2e9    # the fit must hold within FIT_LIMIT up to here
FIT_LIMIT = 0.05
# Each section is fitted at every order listed for it, and the fit with the smallest error is kept.
# Three zeros and five poles missed the gc-on front end, delay match included, by 5.3% at one
# crossed corner.
ORDERS = {"front_end": [(3, 5, 0), (4, 6, 0)], "differentiator": [(1, 3, 1)], "preamp": [(1, 4, 0)]}

# noise band; below it the noise moves the trip between pulses like an offset
NOISE_LOW, NOISE_HIGH = 1e4, 1e10

# comparator runs: select-output peaks of the pulse that drives the shaper
PEAKS = [5e-3, 10e-3, 20e-3, 45e-3, 100e-3]
CHARACTER_START = 1e-9
CHARACTER_STOP = 7.5e-9

# whole-circuit runs: pulse start, and run length after it for the crossing and for the stop
PULSE_START = 3e-9
CROSSING_SPAN = 3.5e-9
STOP_SPAN = 5.5e-9
TOP = {"gc_off": 20e-6, "gc_on": 200e-6}    # largest pulse of each setting

SMALL_SIGNAL_DECK = """\
Model: front end, differentiator and preamp in small signal, gain control {setting}
.include {header}
.include {netlist}
.include {root}/cells/odiris.spice
.include {root}/benches/harness.sp

* BOARD
Vsupply vdd_source 0 {{vdd}}
Iref 0 iref 50u
Vgc gc_source 0 {gc}
Vrearm rearm_source 0 {{vdd}}
Vcal cal_source 0 0
{trim}
Varm_th arm_th_source 0 0.2
Ipd 0 pd dc 0 ac 1

.control
save xdut.selp xdut.seln xdut.trimp xdut.trimn xdut.xtiming.s3p xdut.xtiming.s3n
ac dec 20 1meg 10g
wrdata {ac} v(xdut.selp,xdut.seln) v(xdut.trimp,xdut.trimn) v(xdut.xtiming.s3p,xdut.xtiming.s3n)
* The save list would leave .noise with nothing to write.
delete all
noise v(xdut.xtiming.s3p,xdut.xtiming.s3n) Ipd dec 10 {noise_low} {noise_high}
setplot noise1
wrdata {noise} onoise_spectrum
.endc
.end
"""

CIRCUIT_DECK = """\
Model: whole circuit for one pulse of {amplitude} A, gain control {setting}, trim code {code}
.include {header}
.include {netlist}
.include {root}/cells/odiris.spice
.include {root}/benches/harness.sp

* BOARD
* Steady from the operating point; rearm falls 2 ns ahead of the pulse.
Vsupply vdd_source 0 {{vdd}}
Iref 0 iref 50u
Vgc gc_source 0 {gc}
Vrearm rearm_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)
Vcal cal_source 0 0
{trim}
Varm_th arm_th_source 0 0.2
Ipd 0 pd pwl({pulse})

.control
save v(stop) v(xdut.trimp) v(xdut.trimn)
tran 20p {stop} 0 20p
wrdata {data} v(xdut.trimp,xdut.trimn) v(stop)
.endc
.end
"""

COMPARATOR_DECK = """\
Model: shaper, timing comparator and stop latch for one pulse
.include {header}
.include {netlist}

* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Rtia ib_tia 0 10k
Rrep ib_rep 0 10k
Rarm ib_arm 0 10k

* TRIP AT THE GAIN-STAGE INPUT
* The DC trip of this code is applied between the references, so the comparator rests at its trip
* and the pulse alone decides.
Vdif dif 0 {trip}
Erp refp vref dif 0 0.5
Ern refn vref dif 0 -0.5

* SELECT OUTPUT
* The front-end model's own pulse shape, differential around 0.6 V through 100 Ohm a side, about
* the select's on-resistance.
Vpulse pulse 0 pwl({pulse})
Vcm cm 0 0.6
Esp sp cm pulse 0 0.5
Esn sn cm pulse 0 -0.5
Rsp sp inp 100
Rsn sn inn 100

* CONTROLS
{trim}
Rcal 0 cal 1k
Varmed armed_source 0 {{vdd}}
Rarmed armed_source arm 1k
Vrearm rearm_source 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0)
Rrearm rearm_source rearm 1k

* DEVICES UNDER TEST
Xshaper inp inn refp refn trimp trimn cal shp shn ib_shp vdd 0 shaper
Xtiming shp shn trim0 trim1 trim2 trim3 trim4 cal trimp trimn crossing ib_tc vdd 0 timing_comparator
Xlatch arm crossing rearm cal stop vdd 0 stop_latch
XCw_shp shp 0 cparasitic c=8f
XCw_shn shn 0 cparasitic c=8f
XCw_trimp trimp 0 cparasitic c=8f
XCw_trimn trimn 0 cparasitic c=8f
XCw_crossing crossing 0 cparasitic c=10f
Ccrossing crossing 0 50f
Cstop stop 0 1p

.control
save trimp trimn crossing stop
tran 10p {stop} 0 10p
wrdata {data} v(trimp,trimn) v(crossing) v(stop)
.endc
.end
"""


class BenchError(RuntimeError):
    """A block run whose result cannot set a parameter."""


def trim_sources(code):
    """Trim pins of the harness, which adds their 1 kOhm."""
    return "\n".join(f"Vtrim{bit} trim{bit}_source 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(5))


def comparator_trims(code, vdd):
    lines = []
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit}_source 0 {vdd if code >> bit & 1 else 0.0}")
        lines.append(f"Rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def read_wrdata(path, count, width):
    """Columns of a wrdata file of count vectors, width columns each (2 real, 3 complex)."""
    path = Path(path)
    if not path.is_file():
        raise spice.OutputError(f"{path}: no such file")
    if not path.read_text().strip():
        raise spice.OutputError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise spice.OutputError(f"{path}: {problem}")
    if data.shape[0] < 2 or data.shape[1] != width * count or not np.all(np.isfinite(data)):
        raise spice.OutputError(f"{path}: expected {width * count} finite columns, got shape {data.shape}")
    return data


# FITS

def fit_section(frequency, response, zeros, poles, origin, iterations=30):
    """Rational fit by Sanathanan-Koerner iteration, returned as model parameters.

    The fit is made with s in units of 2 pi GHz, which keeps the normal
    equations well conditioned, and converted back to Hz. A pole that lands
    in the right half-plane, out beyond the fitted band, is mirrored into the
    left half-plane and the numerator fitted again, as in vector fitting.
    """
    s = 2j * np.pi * frequency / 1e9
    target = response / s ** origin
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-target * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([(target / weight).real, (target / weight).imag]),
                                       rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))

    pole_roots = np.roots(denominator[::-1])
    if np.any(pole_roots.real >= 0):
        pole_roots = np.where(pole_roots.real >= 0, -pole_roots.conj(), pole_roots)
        denominator = np.real(np.poly(pole_roots)[::-1] / np.prod(-pole_roots))
        scaled = target * np.polyval(denominator[::-1], s)
        matrix = np.array([s ** k for k in range(zeros + 1)]).T
        numerator, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                        np.concatenate([scaled.real, scaled.imag]), rcond=None)
    zero_roots = np.roots(numerator[::-1]) * 1e9 / (2 * np.pi)
    pole_roots = pole_roots * 1e9 / (2 * np.pi)
    return {"gain": float(numerator[0] / 1e9 ** origin), "origin": origin,
            "zeros_hz": [[float(z.real), float(z.imag)] for z in zero_roots],
            "poles_hz": [[float(p.real), float(p.imag)] for p in pole_roots]}


def fit_error(section_table, frequency, response):
    section = model.parse_section(section_table, "fit")
    inside = frequency <= FIT_CHECK_HIGH
    return float(np.max(np.abs(section.response(frequency[inside]) / response[inside] - 1)))


def best_fit(frequency, response, orders):
    """The fit with the smallest error over the orders given, and that error."""
    best = None
    for zeros, poles, origin in orders:
        try:
            table = fit_section(frequency, response, zeros, poles, origin)
            error = fit_error(table, frequency, response)
        except model.ParameterError:
            continue
        if best is None or error < best[1]:
            best = (table, error)
    if best is None:
        raise BenchError("no order gave a usable fit")
    return best


def fit(name, frequency, response):
    inside = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    return best_fit(frequency[inside], response[inside], ORDERS[name])


# BLOCK RUNS

class Runs:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]

    def small_signal(self, setting):
        """AC from the photodiode to the select, the gain-stage input and the preamp, and .noise."""
        name = f"model_small_signal_{setting}"
        deck = SMALL_SIGNAL_DECK.format(
            setting="on" if setting == "gc_on" else "off", header=self.header, netlist=self.netlist,
            root=ROOT, gc="{vdd}" if setting == "gc_on" else "0", trim=trim_sources(CODE),
            ac=f"{name}_ac.dat", noise=f"{name}_noise.dat", noise_low=NOISE_LOW, noise_high=NOISE_HIGH)
        spice.run(deck, self.folder, name)
        ac = read_wrdata(self.folder / f"{name}_ac.dat", 3, 3)
        noise = read_wrdata(self.folder / f"{name}_noise.dat", 1, 2)
        frequency = ac[:, 0]
        select, gain_input, preamp = (ac[:, 3 * k + 1] + 1j * ac[:, 3 * k + 2] for k in range(3))
        return {"frequency": frequency, "select": select, "gain_input": gain_input, "preamp": preamp,
                "noise_frequency": noise[:, 0], "noise_density": noise[:, 1]}

    def circuit(self, name, setting, amplitude, code, span):
        """Whole circuit through one pulse: time from the pulse's start, gain-stage input, stop."""
        corners = [0.0, model.RISE, model.RISE + model.FLAT, 2 * model.RISE + model.FLAT]
        pulse = "0 0 " + " ".join(f"{(PULSE_START + t) * 1e9:.4f}n {level:.6g}"
                                  for t, level in zip(corners, [0.0, amplitude, amplitude, 0.0]))
        deck = CIRCUIT_DECK.format(
            amplitude=f"{amplitude:g}", setting="on" if setting == "gc_on" else "off", code=code,
            header=self.header, netlist=self.netlist, root=ROOT, gc="{vdd}" if setting == "gc_on" else "0",
            trim=trim_sources(code), pulse=pulse, stop=f"{(PULSE_START + span) * 1e9:.2f}n", data=f"{name}.dat")
        spice.run(deck, self.folder, name)
        data = read_wrdata(self.folder / f"{name}.dat", 2, 2)
        return data[:, 0] - PULSE_START, data[:, 1], data[:, 3]

    def compression(self, setting, linear):
        """Extra delay of the gain-stage input's zero crossing over the linear model, per ampere.

        linear is the model's own zero crossing for the largest pulse of the setting.
        """
        amplitude = TOP[setting]
        time, gain_input, _ = self.circuit(f"model_large_{setting}", setting, amplitude, CODE, CROSSING_SPAN)
        after = time >= 0
        signal = gain_input - np.interp(0.0, time, gain_input)
        try:
            crossing, _ = model.falling_crossing(time[after], signal[after], 0.0)
        except model.ModelError as problem:
            raise BenchError(f"large pulse with {setting}: {problem}")
        return (crossing - linear) / amplitude

    def trips(self, codes, subfolder):
        folder = self.folder / subfolder
        folder.mkdir(exist_ok=True)
        bench = Bench(folder, self.vdd)
        return {code: bench.trip(code, False) for code in codes}

    def comparator(self, index, peak, shape_time, shape, trip):
        """Gain-stage input crossing, its slope, the comparator delay and the latch delay for one pulse."""
        name = f"model_comparator_{index}"
        wave = peak * shape / np.max(shape)
        points = " ".join(f"{(t + CHARACTER_START) * 1e9:.4f}n {v:.6g}" for t, v in zip(shape_time, wave))
        deck = COMPARATOR_DECK.format(header=self.header, netlist=self.netlist, trip=f"{trip:.9g}",
                                      pulse=f"0 0 {points}", trim=comparator_trims(CODE, self.vdd),
                                      stop=f"{CHARACTER_STOP * 1e9:.1f}n", data=f"{name}.dat")
        spice.run(deck, self.folder, name)
        data = read_wrdata(self.folder / f"{name}.dat", 3, 2)
        time, gain_input, crossing, stop = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        signal = gain_input - np.interp(CHARACTER_START, time, gain_input)
        after = time >= CHARACTER_START
        try:
            at, slope = model.falling_crossing(time[after], signal[after], 0.0)
        except model.ModelError as problem:
            raise BenchError(f"comparator run at {peak * 1e3:.1f} mV: {problem}")
        half = self.vdd / 2
        falls = [t for t in crossings(time, crossing, half, "fall") if t > at - 0.5e-9]
        rises = [t for t in crossings(time, stop, half, "rise") if t > CHARACTER_START]
        if not falls or len(rises) != 1:
            raise BenchError(f"comparator run at {peak * 1e3:.1f} mV: {len(falls)} falls of crossing after the "
                             f"zero crossing and {len(rises)} stop edges, expected one each")
        return {"peak": peak, "slope": slope, "delay": falls[0] - at, "latch": rises[0] - falls[0]}


def shape_of_select(section_table):
    """Select-output pulse of the gc-off front-end fit, on a 20 ps grid, from the pulse's start."""
    section = model.parse_section(section_table, "front_end.gc_off")
    time = model.time_grid()
    value = model.respond(section, time, model.photodiode_pulse(time, 1.0))
    pick = slice(0, int(5.5e-9 / model.STEP), 20)
    return time[pick], value[pick]


def integrated_noise(frequency, density):
    inside = (frequency >= NOISE_LOW) & (frequency <= NOISE_HIGH)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def measure(folder, vdd, corner):
    """Every block run and fit, gathered into the parameter table."""
    runs = Runs(folder, vdd)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        small = {setting: pool.submit(runs.small_signal, setting) for setting in model.SETTINGS}
        trip_code = pool.submit(runs.trips, [CODE], "trip_code")
        trip_ends = pool.submit(runs.trips, [0, LAST_CODE], "trip_ends")
        small = {setting: job.result() for setting, job in small.items()}
        trips = {**trip_code.result(), **trip_ends.result()}

    table = {"corner": corner, "front_end": {}, "noise_v": {}}
    errors = {}
    for setting in model.SETTINGS:
        data = small[setting]
        table["front_end"][setting], errors[f"front_end_{setting}"] = fit(
            "front_end", data["frequency"], data["select"])
        table["noise_v"][setting] = integrated_noise(data["noise_frequency"], data["noise_density"])
    data = small["gc_off"]
    table["differentiator"], errors["differentiator"] = fit(
        "differentiator", data["frequency"], data["gain_input"] / data["select"])
    table["preamp"], errors["preamp"] = fit("preamp", data["frequency"], data["preamp"] / data["gain_input"])
    for name, error in errors.items():
        if error > FIT_LIMIT:
            raise BenchError(f"the {name} fit is off by {error * 100:.1f}% below {FIT_CHECK_HIGH / 1e9:g} GHz")
    table["lsb_v"] = (trips[LAST_CODE] - trips[0]) / LAST_CODE

    differentiator = model.parse_section(table["differentiator"], "differentiator")
    linear = {}
    for setting in model.SETTINGS:
        front_end = model.parse_section(table["front_end"][setting], setting)
        time, value = model.differentiated_pulse(front_end, differentiator, TOP[setting])
        linear[setting], _ = model.falling_crossing(time, value, 0.0)

    shape_time, shape = shape_of_select(table["front_end"]["gc_off"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        large = {setting: pool.submit(runs.compression, setting, linear[setting]) for setting in model.SETTINGS}
        jobs = [pool.submit(runs.comparator, index, peak, shape_time, shape, trips[CODE])
                for index, peak in enumerate(PEAKS)]
        points = sorted((job.result() for job in jobs), key=lambda point: point["slope"])
        table["compression_s_per_a"] = {setting: job.result() for setting, job in large.items()}
    table["comparator"] = {"slope_v_per_s": [point["slope"] for point in points],
                           "delay_s": [point["delay"] for point in points]}
    latches = [point["latch"] for point in points]
    table["latch_delay_s"] = float(np.mean(latches))
    extras = {"errors": errors, "trips": trips, "points": points, "latch_spread": max(latches) - min(latches),
              "small": small}
    return table, extras


# REPORT

def residuals(lsb):
    return {"pos": lsb / 2, "neg": -lsb / 2}


def write_noise_csv(path, small):
    lines = ["setting,frequency_hz,density_v_per_rthz"]
    for setting, data in small.items():
        for frequency, density in zip(data["noise_frequency"], data["noise_density"]):
            lines.append(f"{setting},{frequency:.6g},{density:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(parameters, extras, folder):
    lines = []
    for name, error in extras["errors"].items():
        lines.append(f"fit_error_{name}_pct = {error * 100:.2f}")
    for setting in model.SETTINGS:
        section = parameters.front_end[setting]
        poles = ", ".join(f"{abs(p) / 2 / np.pi / 1e6:.0f} MHz Q {abs(p) / (-2 * p.real):.2f}"
                          for p in section.poles if p.imag >= 0)
        lines.append(f"zt_{setting}_ohm = {section.gain:.1f}")
        lines.append(f"front end {setting}: poles {poles}")
    differentiator = parameters.differentiator
    lines.append(f"differentiator_rc_ns = {differentiator.gain * 1e9:.4f}")
    lines.append(f"differentiator_tau_ns = {1e9 / abs(differentiator.poles).min():.4f}")
    lines.append(f"differentiator_gain = {model.high_frequency_gain(differentiator):.4f}")
    lines.append(f"preamp_gain = {parameters.preamp.gain:.2f}")
    for setting in model.SETTINGS:
        lines.append(f"compression_{setting}_ps = "
                     f"{parameters.compression[setting] * TOP[setting] * 1e12:.1f}")
    lines.append(f"lsb_mv = {parameters.lsb * 1e3:.4f}")
    for code, trip in sorted(extras["trips"].items()):
        lines.append(f"trip at code {code}: {trip * 1e3:.4f} mV")
    for point in extras["points"]:
        lines.append(f"comparator at {point['peak'] * 1e3:.0f} mV: slope {point['slope'] * 1e-6:.2f} mV/ns, "
                     f"delay {point['delay'] * 1e12:.1f} ps, latch {point['latch'] * 1e12:.1f} ps")
    lines.append(f"latch_delay_ps = {parameters.latch_delay * 1e12:.1f}")
    lines.append(f"latch_spread_ps = {extras['latch_spread'] * 1e12:.1f}")
    for setting in model.SETTINGS:
        lines.append(f"noise_{setting}_mv = {parameters.noise[setting] * 1e3:.4f}")

    walks = {}
    for sign, residual in residuals(parameters.lsb).items():
        stops = model.run_cases(parameters, residual)
        for stop in stops:
            lines.append(f"stop_{stop.name}_{sign}_ps = {stop.stop * 1e12:.1f}")
            lines.append(f"slope_{stop.name}_{sign}_mv_per_ns = {stop.slope * 1e-6:.3f}")
        walks[sign] = model.walk(stops)
        lines.append(f"walk_{sign}_ps = {walks[sign] * 1e12:.1f}")
    lines.append(f"walk_ps = {max(walks.values()) * 1e12:.1f}")
    lines.append(f"slope_min_mv_per_ns = {min(s.slope for s in model.run_cases(parameters, 0.0)) * 1e-6:.3f}")
    for setting in model.SETTINGS:
        lines.append(f"jitter_{setting}_ps = {model.jitter(parameters, setting) * 1e12:.2f}")
    lines.append("note: the jitter is an estimate from .noise densities and the edge slope, because ngspice "
                 "devices are silent in a transient")

    rows = model.walk_curve(parameters, residuals(parameters.lsb).values())
    model.write_walk_curve(Path(folder) / "model_walk.csv", rows)
    write_noise_csv(Path(folder) / "model_noise.csv", extras["small"])
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        table, extras = measure(folder, vdd, corner)
        path = folder / PARAMETER_FILE
        path.write_text(json.dumps(table, indent=1) + "\n")
        parameters = model.load(path)
        lines = report(parameters, extras, folder)
    except (spice.SimulationError, spice.OutputError, CalibrationError, BenchError,
            model.ParameterError, model.ModelError) as problem:
        print(f"error: {problem}")
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
