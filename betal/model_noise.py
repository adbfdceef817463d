"""Noise figure of the filter from the model's noise sources, at the code nearest 915 MHz."""

import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from betal import model
from betal.model_bench import BenchError, pins, run

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0
CENTRE_HZ = 915e6
CORE = Path("build/bench/core_schematic.spice")
LEAVES = Path("build/xschem")
TOP_PATH = "xdut"
CORE_PATH = "xdut.xcore_schematic"


@dataclass(frozen=True)
class Device:
    path: str        # instance path in the op deck, as xdut.xcore_schematic.xgyrp.xm1
    line: str        # the leaf's instance line, nodes and parameters
    kind: str        # sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8
    weight: str      # how its drain noise reaches the tank: "tank", "m1" or "x"


def instance_lines(path):
    """Device lines of a leaf netlist, continuations joined, by instance name."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    lines = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("XM") or (
                len(words) > 5 and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]):
            if words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
                lines[words[0].lower()] = words
    if not lines:
        raise BenchError(f"{path}: no transistors found")
    return lines


def noise_devices():
    """Every device whose channel noise reaches the tank differentially, with its route.

    Drain on a tank node: straight into the tank. In the gyrator, M1 (source on the tank, drain
    on X) reaches it directly and through X, and a device with its drain on X through X alone; the
    tank source's cascode passes the noise of the device below it. Tails of the pairs feed both
    tank nodes alike, so their noise is common mode and left out, as are the bias lines.
    """
    devices = []
    gyrator = instance_lines(LEAVES / "gyrator.spice")
    drains = {words[1]: name for name, words in gyrator.items()}
    for side in ("xgyrp", "xgyrn"):
        for name, words in gyrator.items():
            drain, source = words[1], words[3]
            if drain == "x" and source == "tank":
                route, device = "m1", name
            elif drain == "x":
                route, device = "x", name
            elif drain == "tank" and source in drains and source not in ("vdd", "vss"):
                route, device = "tank", drains[source]
            elif drain == "tank":
                route, device = "tank", name
            else:
                continue
            devices.append(Device(f"{CORE_PATH}.{side}.{device}", " ".join(gyrator[device]),
                                  gyrator[device][5], route))
    for leaf, parent in (("qcell", CORE_PATH), ("calcell", CORE_PATH), ("gm", TOP_PATH)):
        for name, words in instance_lines(LEAVES / f"{leaf}.spice").items():
            if words[1] in ("tankp", "tankn"):
                devices.append(Device(f"{parent}.x{leaf}.{name}", " ".join(words), words[5], "tank"))
    return devices


def probe(device, quantity):
    return f"@m.{device.path}.m{device.kind}[{quantity}]"


def trim_code(parameters):
    """The code whose model centre lies nearest 915 MHz, as the noise bench trims."""
    return min(range(model.CODES),
               key=lambda code: abs(model.centre_frequency(parameters, code) - CENTRE_HZ))


def operating_deck(header, netlist, supply, code, frequency, devices, input_pair):
    lines = ["betal model noise: operating point and input impedance at the trim code",
             f".include {header}", f".include {netlist}", f".include {CORE.resolve()}", "",
             "xdut inp inn outp outn iref d4 d3 d2 d1 d0 q2 q1 q0 cal_en mute div_clk vdd 0",
             "+ betal_top_schematic", "",
             "vdd vdd 0 {vdd}", "biref vdd iref i=10u*(temper+273.15)/300.15",
             "rref vdd iref 10meg", ""] + pins(supply, code, model.NOMINAL_Q_CODE) + [
             "", "* test current across the input port, mixer load",
             "iport inn inp dc 0 ac 1", "clp outp 0 200f", "cln outn 0 200f",
             "", ".control", "op"]
    for index, device in enumerate(devices):
        for quantity in ("gm", "gmbs", "vgs", "vds", "vbs"):
            lines.append(f"let value = {probe(device, quantity)}")
            lines.append(f"echo \"op {index} {quantity} $&value\"")
    lines += [f"let gm_in = {probe(input_pair, 'gm')}", "echo \"gm_in $&gm_in\"",
              f"ac lin 1 {frequency:.6e} {frequency:.6e}",
              "let zin = v(inp) - v(inn)",
              "let zin_real = real(zin)",
              "let zin_imag = imag(zin)",
              "echo \"zin $&zin_real $&zin_imag\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(header, devices, biases, frequency):
    """Each device alone at its operating point: gate on an AC source, drain current out through
    a unit transresistance, so the output noise is the drain noise current."""
    lines = ["betal model noise: drain noise current of each device at its operating point",
             f".include {header}", ""]
    for index, (device, bias) in enumerate(zip(devices, biases)):
        # BSIM4 reports a PMOS device's terminal voltages with the type's sign taken out
        sign = -1 if device.kind == "sky130_fd_pr__pfet_01v8" else 1
        bias = {name: sign * value for name, value in bias.items()}
        words = device.line.split()
        words[:5] = [f"xn{index}", f"d{index}", f"g{index}", "0", f"b{index}"]
        lines += [" ".join(words),
                  f"vg{index} g{index} 0 dc {bias['vgs']:.6f} ac 1",
                  f"vb{index} b{index} 0 dc {bias['vbs']:.6f}",
                  f"vd{index} d{index} 0 dc {bias['vds']:.6f}",
                  f"h{index} o{index} 0 vd{index} 1",
                  f"ro{index} o{index} 0 1g"]
    lines += ["", ".control"]
    for index in range(len(devices)):
        lines += [f"noise v(o{index}) vg{index} lin 1 {frequency:.6e} {frequency:.6e} 1",
                  "let density = onoise_spectrum",
                  f"echo \"noise {index} $&density\"",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log, key):
    """Lines 'key index name value' or 'key value' from a run log."""
    values = {}
    for line in log:
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            if len(words) == 4:
                values[(int(words[1]), words[2])] = float(words[3])
            elif len(words) == 3:
                values[int(words[1])] = float(words[2])
            elif len(words) == 2:
                values[None] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"unreadable line '{line}'") from None
    return values


def read_complex(log, key):
    for line in log:
        words = line.split()
        if words and words[0] == key:
            try:
                real, imaginary = (float(word) for word in words[1:])
            except ValueError:
                raise BenchError(f"unreadable line '{line}'") from None
            return complex(real, imaginary)
    raise BenchError(f"no {key} in the log")


def noise_factor(densities, routes, g_x, gm_in, z_in, kelvin):
    """F = 1 + (termination + device noise at the port) / (source noise at the port).

    Each device's drain noise density S reaches the tank with the gain of its route (1 into the
    tank, 1 + G_x^2 for M1, G_x^2 from X), and the input pair's gm_in refers it to the port.
    """
    gains = {"tank": 1.0, "m1": 1 + g_x ** 2, "x": g_x ** 2}
    four_kt = 4 * BOLTZMANN * kelvin
    source = four_kt * SOURCE_OHM * abs(z_in / (SOURCE_OHM + z_in)) ** 2
    termination = four_kt * z_in.real * abs(SOURCE_OHM / (SOURCE_OHM + z_in)) ** 2
    shares = [density * gains[route] / gm_in ** 2 for density, route in zip(densities, routes)]
    return 1 + (termination + sum(shares)) / source, termination / source, [
        share / source for share in shares]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder (header, netlist, parameters)")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    try:
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is not set")
        header, netlist = folder / "header.spice", folder / "cells.spice"
        for path in (header, netlist, CORE):
            if not path.is_file():
                raise BenchError(f"{path}: file not found")
        settings = header.read_text()
        found = re.search(r"^\.param vdd=(\S+)$", settings, re.MULTILINE)
        temperature = re.search(r"^\.temp (\S+)$", settings, re.MULTILINE)
        if not found or not temperature:
            raise BenchError(f"{header}: no .param vdd or .temp")
        supply, kelvin = float(found.group(1)), float(temperature.group(1)) + 273.15

        parameters = model.load_parameters(folder / "model_params.json")
        code = trim_code(parameters)
        centre = model.centre_frequency(parameters, code)
        current = model.dac_current(parameters, code)
        side_inductance = model.inductance(parameters, current) / 2

        devices = noise_devices()
        input_pair = next(device for device in devices if device.path.endswith("xgm.xm5"))
        work = folder / "model_noise"
        work.mkdir(exist_ok=True)
        log = run(work, "operating", operating_deck(header.resolve(), netlist.resolve(), supply,
                                                    code, centre, devices, input_pair))
        point = read_values(log, "op")
        biases = [{quantity: point[(index, quantity)] for quantity in ("vgs", "vds", "vbs")}
                  for index in range(len(devices))]
        gm_in = read_values(log, "gm_in")[None]
        z_in = read_complex(log, "zin")
        log = run(work, "devices", device_deck(header.resolve(), devices, biases, centre))
        spectra = read_values(log, "noise")
        if sorted(spectra) != list(range(len(devices))):
            raise BenchError(f"noise read for {len(spectra)} of {len(devices)} devices")
    except (BenchError, model.ModelError, KeyError, StopIteration) as error:
        print(f"model_noise: error: {error!r}", file=sys.stderr)
        return 1

    # G_x = gm2 / (w0 C_X) = 1 / (w0 L gm1) with L = C_X / (gm1 gm2) of one side
    m1 = [index for index, device in enumerate(devices) if device.weight == "m1"]
    gm1 = sum(point[(index, "gm")] + point[(index, "gmbs")] for index in m1) / len(m1)
    g_x = 1 / (2 * math.pi * centre * side_inductance * gm1)
    densities = [spectra[index] ** 2 for index in range(len(devices))]
    factor, termination, shares = noise_factor(
        densities, [device.weight for device in devices], g_x, gm_in, z_in, kelvin)

    report = [f"trim code {code}, model centre {centre / 1e6:.1f} MHz, G_x {g_x:.2f}, "
              f"gm1 {gm1 * 1e3:.3f} mS, gm_in {gm_in * 1e3:.3f} mS, "
              f"Zin {z_in.real:.1f}{z_in.imag:+.1f}j ohm",
              f"noise figure {10 * math.log10(factor):.2f} dB (F = {factor:.1f})",
              f"termination: {termination:.2f} of the source noise",
              "device route gm_mS share_of_source"]
    ranked = sorted(range(len(devices)), key=lambda index: -shares[index])
    report += [f"{devices[index].path} {devices[index].weight} "
               f"{point[(index, 'gm')] * 1e3:.3f} {shares[index]:.3f}" for index in ranked]
    (folder / "model_noise.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report[:3]))
    for index in ranked[:3]:
        print(f"contributor {devices[index].path}: {shares[index]:.2f} of the source noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
