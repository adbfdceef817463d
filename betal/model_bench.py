"""Model bench: parameters from block runs at the corner, and the centre against transistors."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from betal import model
from betal.measure import MeasurementError, measure_sweep, read_wrdata

RTL = Path("rtl/betal_cal.sv")
TOP = Path("spice/betal_top.spice")
WORKERS = 2

BIAS_POINTS = 6
BIAS_MARGIN = 0.04
# the diode sweep spans the DAC's vbp range with this margin each side, in volts
DIODE_MARGIN = 0.03
DIODE_STEP = 0.002
ADMITTANCE_SWEEP = (151, 0.4e9, 1.9e9)
FILTER_SWEEP = (301, 0.4e9, 1.9e9)
FIT_SPAN = 0.12

# The Q cell's always-on part is two units of its LSB (tail W 10 um against 5 um for q0)
ALWAYS_ON_UNITS = 2


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name}: {settings[name]} not found")
    if not (Path(settings["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit in {settings['SPICE_USERINIT_DIR']}")
    return settings


# Decks

def code_lines(prefix, code, bits, supply):
    return [f"alter v{prefix}{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(bits)]


def pins(supply, dac_code, q_code):
    lines = ["* control pins through 50 ohm, filter mode"]
    for prefix, code, bits in (("d", dac_code, 5), ("q", q_code, 3)):
        for bit in range(bits - 1, -1, -1):
            level = supply * ((code >> bit) & 1)
            lines += [f"v{prefix}{bit} {prefix}{bit}s 0 {level:g}",
                      f"r{prefix}{bit} {prefix}{bit}s {prefix}{bit} 50"]
    lines += ["vcal cal_ens 0 0", "rcal cal_ens cal_en 50",
              "vmute mutes 0 0", "rmute mutes mute 50"]
    return lines


def surroundings(source_ac):
    return [
        "vdd vdd 0 {vdd}",
        "biref vdd iref i=10u*(temper+273.15)/300.15",
        "rref vdd iref 10meg",
        "",
        "* 100 ohm differential source, AC coupled; vip and vin carry the port current",
        f"vsp sp 0 dc 0 ac {source_ac / 2:g}",
        f"vsn sn 0 dc 0 ac {-source_ac / 2:g}",
        "rsp sp cp 50",
        "rsn sn cn 50",
        "ccp cp ip 10n",
        "ccn cn in 10n",
        "vip ip inp 0",
        "vin in inn 0",
        "",
        "* mixer load",
        "clp outp 0 200f",
        "cln outn 0 200f",
    ]


def blocks(dac_reference="iref"):
    # The extracted core is one flat subcircuit whose inner nets are not labelled, so the block
    # decks reach its ports only. We wire the analog blocks as betal_top does (the divider aside,
    # since it draws nothing from the tank) to bring the DAC output vbp out to a node of our own.
    return [
        "* analog blocks as betal_top wires them, vbp brought out",
        f"xcore outp outn d4 d3 d2 d1 d0 q2 q1 q0 cal_en {dac_reference} vbcasp vbcg vbp vdd 0",
        "+ betal_core",
        "xgm inp inn outp outn vcm vbp mute vdd 0 gm",
        "xbias iref isense vbcasp vbcg vcm vdd 0 bias",
        "xsense outp outn cal_en isense tank_clk vdd 0 sense",
    ]


def deck(title, settings, body, control):
    lines = [title,
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}",
             ""] + body + ["", ".control", "set wr_singlescale", "set wr_vecnames"] + control
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def dac_code_deck(settings, supply):
    """vbp with the DAC free, at every code."""
    body = blocks() + [""] + pins(supply, 0, model.NOMINAL_Q_CODE) + [""] + surroundings(0)
    control = []
    for code in range(model.CODES):
        control += code_lines("d", code, 5, supply) + ["op", "let level = v(vbp)",
                                                        f"echo \"vbp_code {code} $&level\""]
    return deck("betal model: DAC output level at every code", settings, body, control)


def dac_diode_deck(settings, supply, low, high):
    """The DAC's output diode alone: vbp forced, DAC sinks off."""
    body = (blocks(dac_reference="0") + ["vforce vbp 0 dc 1"] + [""]
            + pins(supply, 0, model.NOMINAL_Q_CODE) + [""] + surroundings(0))
    control = [f"dc vforce {low:.4f} {high:.4f} {DIODE_STEP}", "let current = i(vforce)",
               "wrdata dac_diode.txt current"]
    return deck("betal model: DAC output diode against vbp", settings, body, control)


def admittance_deck(settings, supply, name, levels):
    """Tank impedance at forced bias levels and every Q code."""
    points, start, stop = ADMITTANCE_SWEEP
    body = (blocks() + ["vforce vbp 0 dc 1", "", "* test current into the tank, tankp to tankn",
                        "itest outn outp dc 0 ac 1", ""]
            + pins(supply, 16, model.NOMINAL_Q_CODE) + [""] + surroundings(0))
    control = []
    for index, level in levels:
        control.append(f"alter vforce dc = {level:.6f}")
        for q_code in range(model.Q_CODES):
            control += code_lines("q", q_code, 3, supply)
            control += [f"ac lin {points} {start:g} {stop:g}", "let zdiff = v(outp) - v(outn)",
                        f"wrdata z_b{index}_q{q_code}.txt zdiff"]
    return deck(f"betal model: tank impedance at forced bias, {name}", settings, body, control)


def filter_deck(settings, supply, name, codes):
    """betal_top as the filter bench runs it, at the given DAC codes and Q code 4."""
    points, start, stop = FILTER_SWEEP
    body = ([f".include {TOP.resolve()}", "",
             "xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0",
             "+ betal_top",
             ""] + pins(supply, 0, model.NOMINAL_Q_CODE) + [""] + surroundings(1))
    control = []
    for code in codes:
        control += code_lines("d", code, 5, supply)
        control += [f"ac lin {points} {start:g} {stop:g}", "let vin = v(inp) - v(inn)",
                    "let vout = v(outp) - v(outn)", "let iin = i(vip)",
                    f"wrdata ac_code{code}.txt vin vout iin"]
    return deck(f"betal model: filter on transistors, {name}", settings, body, control)


def run(folder, name, text):
    """One ngspice run on one thread; any error line voids it."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith("error")
              or "simulation(s) aborted" in line or "singular matrix" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: "
                         f"{errors[0] if errors else 'see ' + log.name}")
    return lines


def run_all(folder, decks):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in decks}
        return {name: future.result() for name, future in futures.items()}


# Block figures

def dac_levels(code_log):
    levels = {}
    for line in code_log:
        words = line.split()
        if len(words) == 3 and words[0] == "vbp_code":
            levels[int(words[1])] = float(words[2])
    if sorted(levels) != list(range(model.CODES)):
        raise BenchError(f"vbp read at {len(levels)} codes, expected {model.CODES}")
    return np.array([levels[code] for code in range(model.CODES)])


def diode_curve(folder):
    sweep, vectors = read_wrdata(folder / "dac_diode.txt", scale="v-sweep")
    if "current" not in vectors:
        raise BenchError("dac_diode.txt: no column current")
    current = vectors["current"]
    if np.any(current <= 0) or np.any(np.diff(current) >= 0):
        raise BenchError("the DAC diode's current is not positive and falling against vbp")
    return sweep, current


def bias_levels(dac, diode):
    """Forced vbp levels that span the DAC's range evenly in current, with a margin."""
    sweep, current = diode
    wanted = np.linspace(dac.min() * (1 - BIAS_MARGIN), dac.max() * (1 + BIAS_MARGIN), BIAS_POINTS)
    # current falls with vbp, so the inverse runs on the reversed curve
    level = PchipInterpolator(np.log(current[::-1]), sweep[::-1])(np.log(wanted))
    return level, diode_current(level, diode)


def diode_current(level, diode):
    # in log current, where a diode curve is nearly straight
    sweep, current = diode
    if np.min(level) < sweep[0] or np.max(level) > sweep[-1]:
        raise BenchError("a vbp level lies outside the diode sweep")
    return np.exp(PchipInterpolator(sweep, np.log(current))(level))


def tank_fit(frequency, impedance):
    """Fit Y = G + jwC + 1/(R + jwL) near the susceptance zero: (G, C, L, R, f0)."""
    w = 2 * np.pi * frequency
    y = 1 / impedance
    crossing = np.flatnonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))
    if crossing.size != 1:
        raise BenchError(f"the tank susceptance crosses zero {crossing.size} times in the sweep")
    f_guess = frequency[crossing[0]]
    for _ in range(3):
        window = np.abs(frequency / f_guess - 1) <= FIT_SPAN
        if window.sum() < 6:
            raise BenchError(f"too few points near {f_guess / 1e6:.0f} MHz for the tank fit")
        ww, yy = w[window], y[window]
        # starting point: B = wC - 1/(wL), losses from the conductance
        scale = 1e9
        (c_scaled, inverse_l_scaled), *_ = np.linalg.lstsq(
            np.column_stack([ww / scale, -scale / ww]), yy.imag, rcond=None)
        start_c, inverse_l = c_scaled / scale, inverse_l_scaled * scale
        if start_c <= 0 or inverse_l <= 0:
            raise BenchError("the tank susceptance does not look like an LC tank")
        start_l = 1 / inverse_l
        start = np.array([max(yy.real.mean(), 1e-6) * 1e3, start_c * 1e12, start_l * 1e9, 1.0])

        def residual(x):
            g, c, l, r = x[0] * 1e-3, x[1] * 1e-12, x[2] * 1e-9, x[3]
            error = (g + 1j * ww * c + 1 / (r + 1j * ww * l) - yy) / np.abs(yy).mean()
            return np.concatenate([error.real, error.imag])

        result = least_squares(residual, start, x_scale="jac")
        if not result.success:
            raise BenchError(f"tank fit failed: {result.message}")
        g, c, l, r = result.x[0] * 1e-3, result.x[1] * 1e-12, result.x[2] * 1e-9, result.x[3]
        if c <= 0 or l <= 0:
            raise BenchError("tank fit gave a capacitance or inductance that is not positive")
        f_guess = model.resonance(l, c, r)
    return g, c, l, r, f_guess


def tank_figures(folder, points):
    figures = {name: [] for name in ("inductance", "series_resistance", "capacitance",
                                     "loss_conductance", "unit_conductance")}
    for index in range(points):
        conductance = []
        for q_code in range(model.Q_CODES):
            frequency, vectors = read_wrdata(folder / f"z_b{index}_q{q_code}.txt")
            if "zdiff" not in vectors:
                raise BenchError(f"z_b{index}_q{q_code}.txt: no column zdiff")
            g, c, l, r, _ = tank_fit(frequency, vectors["zdiff"])
            conductance.append(g)
            if q_code == model.NOMINAL_Q_CODE:
                figures["inductance"].append(l)
                figures["series_resistance"].append(r)
                figures["capacitance"].append(c)
        # the Q cell takes a conductance a unit off the tank's parallel loss
        slope, intercept = np.polyfit(np.arange(model.Q_CODES), conductance, 1)
        unit = -slope
        figures["unit_conductance"].append(unit)
        figures["loss_conductance"].append(intercept + ALWAYS_ON_UNITS * unit)
    return figures


def transistor_sweeps(folder):
    sweeps = []
    for code in range(model.CODES):
        try:
            sweeps.append(measure_sweep(folder / f"ac_code{code}.txt"))
        except MeasurementError as error:
            raise BenchError(str(error)) from None
    return sweeps


def error_pcts(predicted, measured):
    """|model - transistors| / transistors at each code, in per cent."""
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise BenchError(f"{predicted.size} model centres against {measured.size} measured")
    if np.any(measured <= 0) or not np.all(np.isfinite(predicted)):
        raise BenchError("a centre is not a positive frequency")
    return np.abs(predicted - measured) / measured * 100


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        supply = float(settings["SIGNOFF_VDD"])
        offset_ppm, _, target = model.rtl_target(RTL)

        # The DAC's vbp range sets the diode sweep, and the DAC currents the tank runs' bias
        logs = run_all(folder, [
            ("dac_code", dac_code_deck(settings, supply)),
            ("filter_low", filter_deck(settings, supply, "codes 0 to 15", range(16))),
        ])
        level = dac_levels(logs["dac_code"])
        run_all(folder, [
            ("dac_diode", dac_diode_deck(settings, supply, level.min() - DIODE_MARGIN,
                                         level.max() + DIODE_MARGIN)),
            ("filter_high", filter_deck(settings, supply, "codes 16 to 31", range(16, 32))),
        ])
        diode = diode_curve(folder)
        dac = diode_current(level, diode)
        levels, actual = bias_levels(dac, diode)

        indexed = list(enumerate(levels))
        half = len(indexed) // 2
        run_all(folder, [
            ("tank_low", admittance_deck(settings, supply, "low half", indexed[:half])),
            ("tank_high", admittance_deck(settings, supply, "high half", indexed[half:])),
        ])

        figures = tank_figures(folder, len(levels))
        parameters = model.Parameters(
            corner=settings["SIGNOFF_CORNER"],
            dac_current=tuple(float(value) for value in dac),
            bias_current=tuple(float(value) for value in actual),
            **{name: tuple(float(value) for value in values) for name, values in figures.items()},
            always_on_units=float(ALWAYS_ON_UNITS),
            offset=offset_ppm * 1e-6,
        )
        predicted = np.array([model.centre_frequency(parameters, code)
                              for code in range(model.CODES)])
        sweeps = transistor_sweeps(folder)
        measured = np.array([sweep.centre for sweep in sweeps])
        error_pct = error_pcts(predicted, measured)
        q_model = [model.q_factor(parameters, model.NOMINAL_Q_CODE, code)
                   for code in range(model.CODES)]
        model.save_parameters(parameters, folder / "model_params.json")
        (folder / "tank_table.txt").write_text(model.tank_table(parameters, target))
    except (BenchError, MeasurementError, model.ModelError, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    # Q at the nominal Q code goes beside the centre for reading only; no row judges it
    rows = ["code dac_ua model_mhz transistors_mhz error_pct model_q transistors_q"]
    rows += [f"{code} {dac[code] * 1e6:.4f} {predicted[code] / 1e6:.3f} {measured[code] / 1e6:.3f} "
             f"{error_pct[code]:.3f} {q_model[code]:.3f} {sweeps[code].q:.3f}"
             for code in range(model.CODES)]
    (folder / "model_compare.txt").write_text("\n".join(rows) + "\n")
    print(f"error_pct = {error_pct.max():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
