import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from bomvey_measure import fit, ranges
from bomvey_measure.rawfile import RawFileError, read_raw
from bomvey_measure.response import at_frequency
from bomvey_measure.spectrum import harmonic_analysis

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "bomvey.osdi"

RANGES = ("h", "m", "l")
PICK = {"h": 0, "m": 1, "l": 2}
LEVELS = (-0.8, 0.0, 0.8)

# fit bands, chosen below the poles that each fitted form leaves out
PORT_BAND = 30e6
MIRROR_BAND = 3e6
X_PORT_BAND = 1e6
SHUNT_BAND = 10e6
OUTPUT_BAND = 30e6
NOISE_BAND = (1e3, 300e3)

# switched sections, the sections that each range switches on, and the x levels where
# the swing fits are made
SECTIONS = ("m", "l")
SWITCHED_ON = {"h": (), "m": ("m",), "l": ("m", "l")}
SWING = np.linspace(-0.4, 0.4, 41)
X_ORDER = 5


# log lines that void a run: errors, ignored netlist lines, aborted analyses
FAILURE_SIGNS = ("error", "fatal", "ignored", "too small", "aborted",
                 "singular", "interrupted")


class BenchError(Exception):
    """A simulation failed or gave no usable output."""


def write_deck(name, folder, includes=(), params=None):
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0]] + [f".include {path}" for path in includes]
    for line in lines[1:]:
        if line.startswith(".control") and params:
            deck += [f".param {key}={value}" for key, value in params.items()]
        if line.startswith(".include ") and "/" in line:
            line = f".include {ROOT / line.split(None, 1)[1]}"
        deck.append(line)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run(name, folder, includes=(), params=None, log=None):
    deck = write_deck(name, folder, includes, params)
    log = folder / f"{log or name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name],
                            cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines()
              if any(sign in line.lower() for sign in FAILURE_SIGNS)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{folder.name}/{deck.name} failed: "
                         + (failed[0] if failed else f"exit {result.returncode}"))
    return text


def raw(folder, name, count):
    plots = read_raw(folder / name)
    if len(plots) != count:
        raise BenchError(f"{name} holds {len(plots)} plots, not {count}")
    return plots


def echoed(text, name):
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise BenchError(f"no line '{name} = number' in the log")


def table():
    """Bias and full scale of the judged ranges, from benches/ranges.spice."""
    rows = ranges.read()
    missing = [name for name in RANGES if name not in rows]
    if missing:
        raise BenchError(f"the range table lacks {' '.join(missing)}")
    return {name: rows[name] for name in RANGES}


def transistor_dut(folder):
    (folder / "dut.spice").write_text(
        ".subckt dut vdd vss y x z vrefy vmid ibias range_h range_m en\n"
        "Xcore vdd vdd vss y y x z z vrefy vmid ibias range_h range_m en"
        " rtap_m ctap_m rtap_l ctap_l core\n"
        "Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l vss network\n"
        ".ends dut\n")


def model_dut(folder, params):
    card = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    (folder / "dut.spice").write_text(
        ".subckt dut vdd vss y x z vrefy vmid ibias range_h range_m en\n"
        "N1 vdd vss y x z vrefy vmid ibias range_h range_m en conveyor\n"
        ".ends dut\n"
        f".model conveyor bomvey {card}\n")
    # benches/fixture.spice includes its table by a path from the project root
    (folder / ".spiceinit").write_text(f"set sourcepath = ( {ROOT} )\nosdi {OSDI}\n")


def thd_run(folder, includes, suffix, range_name, f0, amplitude, supply=None):
    """Harmonics of z at one range, frequency and amplitude."""
    params = dict(supply or {})
    params.update({"pick": PICK[range_name], "f0": f0,
                   "amplitude": amplitude, "settle": max(3e-6, 2/f0)})
    run("thd", folder, includes, params, log=f"thd_{suffix}")
    (folder / "thd.raw").rename(folder / f"thd_{suffix}.raw")
    plot = raw(folder, f"thd_{suffix}.raw", 1)[0]
    return harmonic_analysis(plot.scale.real, plot.vector("vout").real, f0, 10)


# transistors

def fit_transistors(folder, header, netlist, rows):
    includes = (header, netlist)
    transistor_dut(folder)
    params, spans = {}, {}

    # static transfer, offsets
    run("core_dc", folder, includes)
    for name, plot in zip(RANGES, raw(folder, "core_dc.raw", len(RANGES))):
        current_in = plot.vector("i(vport)").real
        current_x = -plot.vector("i(vclamp)").real
        transfer = fit.transfer_polynomial(current_in, current_x, rows[name]["bias"])
        sweep = plot.scale.real
        y_offset = plot.vector("v(port)").real - plot.vector("v(vrefy)").real
        z_offset = plot.vector("v(z)").real - plot.vector("v(vmid)").real
        params.update({
            f"beta_{name}": transfer["beta"], f"k2_{name}": transfer["k2"],
            f"k3_{name}": transfer["k3"], f"ix_{name}": -transfer["offset"],
            f"vy_{name}": float(np.interp(0, sweep, y_offset)),
            f"vz_{name}": float(np.interp(0, sweep, z_offset)),
            f"ib_{name}": rows[name]["bias"]})

    # y port, mirror pole and x port at three bias currents
    run("core_ac", folder, includes)
    plots = iter(raw(folder, "core_ac.raw", 2*len(LEVELS)*len(RANGES)))
    for name in RANGES:
        ports, poles, conductances, capacitances = [], [], [], []
        for level in LEVELS:
            at_y, at_x = next(plots), next(plots)
            freq = at_y.scale.real
            # vrefy moves with the current through its 100 Ohm feed, and y with it
            impedance = (at_y.vector("v(port)") - at_y.vector("v(vrefy)"))/at_y.vector("i(vport)")
            port = fit.y_port(freq, impedance, PORT_BAND)
            ports.append(port)

            # the current through M1 is the port current less that of C_Y, which
            # the fit puts across the port
            across = at_y.vector("v(port)") - at_y.vector("v(vrefy)")
            m1 = at_y.vector("i(vport)") - 2j*math.pi*freq*port[3]*across
            _, pole = fit.first_order(freq, -at_y.vector("i(vclamp)")/m1, MIRROR_BAND)
            poles.append(pole)

            conductance, capacitance = fit.shunt(
                freq, -at_x.vector("i(vclamp)"), X_PORT_BAND)
            conductances.append(conductance)
            capacitances.append(capacitance)

        shift = np.array(LEVELS)*rows[name]["full_scale"]/rows[name]["bias"]
        share = 1 - shift
        ly, ny = fit.power_law(share, [port[1] for port in ports])
        fm, km = fit.linear_shift(shift, poles)
        rx, nx = fit.power_law(share, [1/g for g in conductances])
        resistance, _, parallel, capacitance = ports[LEVELS.index(0.0)]
        params.update({
            f"gm_{name}": 1/parallel, f"ny_{name}": ny,
            f"ay_{name}": parallel/resistance, f"fy_{name}": parallel/(2*math.pi*ly),
            f"cy_{name}": capacitance, f"fm_{name}": fm, f"km_{name}": km,
            f"rx_{name}": rx, f"nx_{name}": nx,
            f"cx_{name}": capacitances[LEVELS.index(0.0)]})

    # buffer
    run("buffer_ac", folder, includes)
    plots = iter(raw(folder, "buffer_ac.raw", 2*len(RANGES)))
    for name in RANGES:
        driven, loaded = next(plots), next(plots)
        freq = driven.scale.real
        gain = driven.vector("v(z)")/driven.vector("v(x)")
        level = np.abs(gain)
        band = freq[np.argmax(level < level[0]/math.sqrt(2))]
        alpha, tb, tc, tz = fit.two_pole(freq, gain, band)
        rz, lz, rq = fit.lossy_series(freq, loaded.vector("v(z)"), OUTPUT_BAND)
        params.update({f"alpha_{name}": alpha, f"tb_{name}": tb, f"tc_{name}": tc,
                       f"tz_{name}": tz,
                       f"rz_{name}": rz, f"lz_{name}": lz, f"rq_{name}": rq})

    # gain network alone, the section capacitors from range L where both taps sit at vmid
    # the tap of an off section moves with x, so its load counts at x
    run("network_ac", folder, includes)
    plots = dict(zip(RANGES, raw(folder, "network_ac.raw", len(RANGES))))
    for section in SECTIONS:
        params[f"cs_{section}"] = fit.capacitance(
            plots["l"].scale.real, plots["l"].vector(f"i(vctap_{section})"), SHUNT_BAND)
    for name, plot in plots.items():
        off = [section for section in SECTIONS if section not in SWITCHED_ON[name]]
        admittance = -plot.vector("i(vx)") - sum(plot.vector(f"i(vctap_{section})")
                                                 for section in off)
        conductance, capacitance = fit.shunt(plot.scale.real, admittance, SHUNT_BAND)
        params.update({f"rn_{name}": 1/conductance,
                       f"cn_{name}": capacitance - sum(params[f"cs_{section}"]
                                                       for section in SWITCHED_ON[name])})

    # charge at x across the swing, and the section switches, fitted in range L where both are on
    # an on section's tap is held 5 mV above vmid, so its switch carries a current of its own
    run("x_swing", folder, includes)
    for name, plot in zip(RANGES, raw(folder, "x_swing.raw", len(RANGES))):
        time = plot.scale.real
        swing = plot.vector("v(x)").real - plot.vector("v(vmid)").real
        current = -plot.vector("i(vclamp)").real
        if name == "l":
            for section in SECTIONS:
                across = plot.vector(f"v(ctap_{section})").real - plot.vector("v(vmid)").real
                conductance = fit.ramp_conductance(
                    time, swing, across, -plot.vector(f"i(vtap_{section})").real, SWING)
                if np.any(conductance <= 0):
                    raise BenchError(f"the section {section} switch does not conduct")
                params[f"gs_{section}"] = float(np.mean(conductance))
                spans[section] = (float(conductance.min()), float(conductance.max()))
        terms = swing_capacitance(time, swing, current)
        params.update({f"cx{order}_{name}": float(terms[order])
                       for order in range(1, X_ORDER + 1)})
    params["xspan"] = float(SWING[-1])

    # input noise
    run("noise", folder, includes)
    spectra = noise_spectra(folder)
    for name in RANGES:
        freq, density = spectra[name]
        white, corner = fit.noise_corner(freq, density**2, *NOISE_BAND)
        params.update({f"sw_{name}": white, f"fc_{name}": corner})

    # quiescent current
    text = run("power", folder, includes)
    params.update({f"iq_{name}": echoed(text, f"quiescent_{name}") for name in RANGES})
    return params, spans


def swing_capacitance(time, swing, current):
    """Polynomial terms of the capacitance at x over SWING, from the current into x."""
    capacitance, _ = fit.ramp_capacitance(time, swing, current, SWING)
    return np.polynomial.polynomial.polyfit(SWING, capacitance, X_ORDER)


def noise_spectra(folder):
    plots = raw(folder, "noise.raw", 2*len(RANGES))
    spectra = {}
    for name, plot in zip(RANGES, plots[0::2]):
        spectra[name] = (plot.scale.real, plot.vector("inoise_spectrum").real)
    return spectra


def transimpedance(folder):
    result = {}
    for name, plot in zip(RANGES, raw(folder, "transfer.raw", len(RANGES))):
        freq = plot.scale.real
        result[name] = (freq, plot.vector("v(z)") - plot.vector("v(vmid)"))
    return result


def magnitude_db_at(freq, response, f):
    return at_frequency(freq, 20*np.log10(np.abs(response)), f)


def integrated_noise(freq, density, low, high):
    keep = (freq >= low*0.999) & (freq <= high*1.001)
    if freq[keep][0] > low*1.001 or freq[keep][-1] < high*0.999:
        raise BenchError("the noise sweep does not span the integration band")
    return math.sqrt(np.trapezoid(density[keep]**2, freq[keep]))


def dynamic_range(folder, spectra, supply, full):
    noise = integrated_noise(*spectra["h"], 10e3, 1e6)
    limit = -40.0
    if thd_run(folder, (), "dr_full", "h", 100e3, full, supply).thd_dbc <= limit:
        largest = full
    else:
        low, high = 0.0, full
        for step in range(8):
            middle = 0.5*(low + high)
            if thd_run(folder, (), f"dr_{step}", "h", 100e3, middle, supply).thd_dbc <= limit:
                low = middle
            else:
                high = middle
        largest = low
    if largest <= 0:
        raise BenchError("no input amplitude meets -40 dBc at 100 kHz")
    return 20*math.log10(largest/math.sqrt(2)/noise), largest, noise


def network_capacitance(params, name):
    """The network's capacitance at x, with the sections that the range switches on."""
    return params[f"cn_{name}"] + sum(params[f"cs_{section}"] for section in SWITCHED_ON[name])


def x_capacitance_span(params, name):
    """How far the capacitance at x moves across the fitted swing."""
    terms = [params[f"cx_{name}"]] + [params[f"cx{order}_{name}"]
                                      for order in range(1, X_ORDER + 1)]
    capacitance = np.polynomial.polynomial.polyval(SWING, terms)
    return float(np.ptp(capacitance))


def switched(params, spans, section):
    """The section figures that the datasheet quotes, with the switch resistance at the
    ends of its spread across the x swing."""
    lowest, highest = spans[section]
    return {f"section_capacitance_{section}_pf": params[f"cs_{section}"]*1e12,
            f"switch_resistance_{section}_ohm": 1/params[f"gs_{section}"],
            f"switch_resistance_{section}_highest_ohm": 1/lowest,
            f"switch_resistance_{section}_lowest_ohm": 1/highest}


def quoted(params, name):
    """The fitted parameters that the datasheet quotes, in its units."""
    gm, fy = params[f"gm_{name}"], params[f"fy_{name}"]
    return {
        f"beta_{name}": params[f"beta_{name}"],
        f"k2_{name}": params[f"k2_{name}"],
        f"k3_{name}": params[f"k3_{name}"],
        f"mirror_pole_{name}_mhz": params[f"fm_{name}"]/1e6,
        f"mirror_pole_shift_{name}": params[f"km_{name}"],
        f"y_resistance_{name}_ohm": 1/(gm*params[f"ay_{name}"]),
        f"y_inductance_{name}_uh": 1e6/(gm*2*math.pi*fy),
        f"y_cg_resistance_{name}_ohm": 1/gm,
        f"y_capacitance_{name}_pf": params[f"cy_{name}"]*1e12,
        f"y_gm_exponent_{name}": params[f"ny_{name}"],
        f"x_resistance_{name}_mohm": params[f"rx_{name}"]/1e6,
        f"x_capacitance_{name}_pf": params[f"cx_{name}"]*1e12,
        f"network_resistance_{name}_kohm": params[f"rn_{name}"]/1e3,
        f"network_capacitance_{name}_pf": network_capacitance(params, name)*1e12,
        f"x_capacitance_span_{name}_pf": x_capacitance_span(params, name)*1e12,
        f"buffer_gain_{name}": params[f"alpha_{name}"],
        f"z_resistance_{name}_ohm": params[f"rz_{name}"],
        f"z_inductance_{name}_uh": params[f"lz_{name}"]*1e6,
        f"z_loss_{name}_ohm": params[f"rq_{name}"],
        f"noise_white_{name}_parthz": math.sqrt(params[f"sw_{name}"])*1e12,
        f"noise_corner_{name}_khz": params[f"fc_{name}"]/1e3,
        f"quiescent_{name}_ua": params[f"iq_{name}"]*1e6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing; run make model")
    rows = table()

    transistors = folder / "transistors"
    behaviour = folder / "model"
    transistors.mkdir(exist_ok=True)
    behaviour.mkdir(exist_ok=True)

    params, spans = fit_transistors(transistors, header, netlist, rows)
    (folder / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")

    # transistors and model through the same decks
    run("transfer", transistors, (header, netlist))
    model_dut(behaviour, params)
    supply = {"vdd": vdd}
    run("transfer", behaviour, params=supply)
    run("noise", behaviour, params=supply)
    measured = transimpedance(transistors)
    modelled = transimpedance(behaviour)

    figures = {}
    for name in RANGES:
        error = (magnitude_db_at(*modelled[name], 100e3)
                 - magnitude_db_at(*measured[name], 100e3))
        figures[f"transimpedance_error_{name}_db"] = error
        figures[f"transimpedance_{name}_kohm"] = 10**(magnitude_db_at(*measured[name], 100e3)/20)/1e3
    figures["transimpedance_error_db"] = abs(figures.pop("transimpedance_error_h_db"))

    for name in RANGES:
        amplitude = 0.8*rows[name]["full_scale"]
        views = {
            "transistors": thd_run(transistors, (header, netlist), f"1mhz_{name}", name,
                                   1e6, amplitude),
            "model": thd_run(behaviour, (), f"1mhz_{name}", name, 1e6, amplitude, supply)}
        for view, harmonics in views.items():
            figures[f"thd_1mhz_{name}_{view}_dbc"] = harmonics.thd_dbc
            figures[f"thd_1mhz_{name}_{view}_hd2_dbc"] = harmonics.dbc[0]
            figures[f"thd_1mhz_{name}_{view}_hd3_dbc"] = harmonics.dbc[1]
        figures[f"thd_1mhz_{name}_difference_db"] = (views["model"].thd_dbc
                                                     - views["transistors"].thd_dbc)

    spectra = noise_spectra(behaviour)
    figures["dynamic_range_db"], largest, noise = dynamic_range(
        behaviour, spectra, supply, rows["h"]["full_scale"])
    figures["dynamic_range_input_ua"] = largest*1e6
    figures["noise_10k_1m_na"] = noise*1e9

    for name in RANGES:
        figures.update(quoted(params, name))
    figures["mirror_pole_lowest_mhz"] = min(params[f"fm_{name}"] for name in RANGES)/1e6
    for section in SECTIONS:
        figures.update(switched(params, spans, section))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawFileError, ranges.RangeTableError, fit.FitError, ValueError,
            KeyError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
