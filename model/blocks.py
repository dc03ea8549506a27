"""Block simulations that give the model its parameters, and the transistor eye it is held to."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .driver import Bias, Driver, Limiter, ModelError, Response

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))
import prbs  # noqa: E402
from bias import preamble, supply_levels  # noqa: E402

DIFFERENCE_V = 0.5          # rail difference of the PRBS benches, cathode on outp
CODE = 40                   # trim code of the PRBS benches
SECOND_CODE = 56            # bit 4 on as well, for the trim step
SOURCE_V = 0.2              # source EMF, 200 mVppd
HOLD_S = 0.5e-9             # held high and low before the eye's pattern
EYE_BITS = 132
RATE_GBPS = 25
EDGE_S = 20e-12             # linear, 12 ps from 20 to 80 %
NOISE_BAND_HZ = (1e8, 2e11)
STEP_AT_S = (0.1e-9, 0.5e-9)
LEVEL_WINDOW_S = (0.1e-9, 0.3e-9)   # after each step, 2 to 7 bits as in the pattern's runs


class SimulationError(ModelError):
    pass


def rails(vload, reference=None):
    """pol = 0, cathode rail on outp. The fixture's own vload would override the corner's."""
    lines = [f"alter vlp dc = {vload + DIFFERENCE_V:g}", f"alter vln dc = {vload:g}", "alter vpol dc = 0"]
    return lines + ([f"alter vref dc = {reference:g}"] if reference is not None else [])


def blocks_deck(header, netlist, reference=None):
    """Responses, limiters, levels and noise of the driver, photocurrent off.

    The source is one differential EMF, vin. Every run starts from the operating point
    with vin held, except the transient, whose steps show the levels under data.
    """
    vdd, vload = supply_levels(header)
    steps = STEP_AT_S
    pwl = (f"pwl(0 {SOURCE_V} {steps[0]:g} {SOURCE_V} {steps[0] + EDGE_S:g} {-SOURCE_V} "
           f"{steps[1]:g} {-SOURCE_V} {steps[1] + EDGE_S:g} {SOURCE_V} {steps[1] + 0.4e-9:g} {SOURCE_V})")
    lines = preamble("Rouvane model blocks", header, netlist) + [
        f"vin input 0 dc 0 ac 1 {pwl}",
        "bsourcep sourcep 0 v = vdd - 0.4 + 0.5*v(input)",
        "bsourcen sourcen 0 v = vdd - 0.4 - 0.5*v(input)",
        "iphoto outp outn dc 0 ac 0",
        "itrim xdut.casn 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "* KLU breaks .noise",
        "option sparse",
        "alter vlight dc = 0",
        *rails(vload, reference),

        "* small-signal responses at the balanced point",
        "ac dec 100 100meg 200g",
        "let front = v(xdut.basep) - v(xdut.basen)",
        "let total = v(outp) - v(outn)",
        "wrdata responses.txt front total",
        "alter @vin[acmag] = 0",
        "alter @iphoto[acmag] = 1",
        "ac dec 100 100meg 200g",
        "let photo = v(outn) - v(outp)",
        "wrdata photo.txt photo",
        "alter @iphoto[acmag] = 0",
        "alter @itrim[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let trim = mag(v(outp) - v(outn))",
        "print trim",
        "alter @itrim[acmag] = 0",

        "* limiters and held levels",
        "dc vin -0.4 0.4 0.01",
        "let bases = v(xdut.basep) - v(xdut.basen)",
        "let output = v(outp) - v(outn)",
        "wrdata transfer.txt bases output",
        "alter vt4 dc = {:g}".format(vdd),
        f"alter vin dc = {SOURCE_V}",
        "op",
        "let second_high = v(outp) - v(outn)",
        "print second_high",
        f"alter vin dc = {-SOURCE_V}",
        "op",
        "let second_low = v(outp) - v(outn)",
        "print second_low",
        "alter vt4 dc = 0",

        "* levels under data, from the held-high point",
        f"alter vin dc = {SOURCE_V}",
        f"tran 1p {steps[1] + 0.4e-9:g} 0 1p",
        "let output = v(outp) - v(outn)",
        "wrdata steps.txt output",

        "* noise at each held level",
        "noise v(outp, outn) vin dec 20 100meg 200g",
        "setplot previous",
        "wrdata noise_high.txt onoise_spectrum",
        f"alter vin dc = {-SOURCE_V}",
        "noise v(outp, outn) vin dec 20 100meg 200g",
        "setplot previous",
        "wrdata noise_low.txt onoise_spectrum",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stimulus(path):
    """The eye's source: held high and low, then the pattern, as a PWL of +1/-1."""
    times, values = prbs.corners(prbs.pattern(2), RATE_GBPS, high_ns=HOLD_S * 1e9, low_ns=HOLD_S * 1e9, edge_ps=EDGE_S * 1e12)
    rows = "\n".join(f"+ {time * 1e12:.3f}p {value:g}" for time, value in zip(times, values))
    Path(path).write_text(f"vdata data 0 pwl(\n{rows}\n+ )\n")


def eye_deck(header, netlist, stimulus_path):
    vdd, vload = supply_levels(header)
    end = 2 * HOLD_S + (EYE_BITS + 8) / RATE_GBPS * 1e-9
    lines = preamble("Rouvane transistor eye for the model", header, netlist) + [
        f'.include "{stimulus_path}"',
        f"bsourcep sourcep 0 v = vdd - 0.4 + {SOURCE_V / 2:g}*v(data)",
        f"bsourcen sourcen 0 v = vdd - 0.4 - {SOURCE_V / 2:g}*v(data)",
        ".save v(outp) v(outn)",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *rails(vload),
        f"tran 2p {end:.4g} 0 10p",
        "let vdiff = v(outp) - v(outn)",
        "wrdata eye.txt vdiff",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(name, text, folder):
    """Run one deck in folder and return its log; any ngspice error fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|aborted|no such vector", log):
        raise SimulationError(f"ngspice failed in {name}; see {name}.log")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s+=\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"the log prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None


def table(path, columns):
    """Columns of a wrdata table, by name; complex columns come as real and imaginary pairs."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: no such table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 9:
        raise SimulationError(f"{path.name}: too short")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable line ({error})") from None
    if values.ndim != 2 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name}: not a table of finite numbers")
    found = {}
    for column in columns:
        if column not in names:
            raise SimulationError(f"{path.name}: no column {column}")
        k = names.index(column)
        if k + 1 < len(names) and names[k + 1] == column:
            found[column] = values[:, k] + 1j * values[:, k + 1]
        else:
            found[column] = values[:, k]
    found["scale"] = values[:, 0]
    return found


def levels_under_data(time, output):
    """Mean output in the window after each step: the low level, then the high level."""
    means = []
    for step in STEP_AT_S:
        window = (time >= step + LEVEL_WINDOW_S[0]) & (time <= step + LEVEL_WINDOW_S[1])
        if window.sum() < 10:
            raise SimulationError("the step record does not cover its level windows")
        means.append(output[window].mean())
    low, high = means
    if not high > low:
        raise SimulationError(f"the level under data after the rising step ({high:.3f} V) is not above the one after the falling step ({low:.3f} V)")
    return high, low


def integrated_noise(frequency, density):
    """rms over the model's band from an output noise density in V/sqrt(Hz)."""
    band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    if band.sum() < 8:
        raise SimulationError("the noise run does not cover the model's band")
    return float(np.sqrt(np.trapezoid(np.abs(density[band]) ** 2, frequency[band])))


def parameters(folder, log):
    """The driver's model from the tables and printed values of one blocks run."""
    folder = Path(folder)
    responses = table(folder / "responses.txt", ["front", "total"])
    photo = table(folder / "photo.txt", ["photo"])
    if not np.array_equal(responses["scale"], photo["scale"]):
        raise SimulationError("the response and photocurrent sweeps differ")
    front = Response(responses["scale"], responses["front"])
    total = Response(responses["scale"], responses["total"])
    output = total / front
    impedance = Response(photo["scale"], photo["photo"])

    transfer = table(folder / "transfer.txt", ["bases", "output"])
    front_limit = Limiter(transfer["scale"], transfer["bases"])
    held_high, held_low = np.interp([SOURCE_V, -SOURCE_V], transfer["scale"], transfer["output"])

    steps = table(folder / "steps.txt", ["output"])
    high, low = levels_under_data(steps["scale"], steps["output"])
    # Limiter shape from the DC sweep, stretched onto the levels under data
    shape = (transfer["output"] - held_low) / (held_high - held_low)
    output_limit = Limiter(transfer["bases"], low + shape * (high - low))

    trim_ohm = printed(log, "trim")
    second = (printed(log, "second_high") + printed(log, "second_low")) / 2
    held_midpoint = (held_high + held_low) / 2
    lsb = (second - held_midpoint) / (SECOND_CODE - CODE) / trim_ohm
    if not lsb > 0:
        raise SimulationError(f"the trim step is {lsb * 1e6:.1f} uA, not positive")
    bias = Bias(loads_ohm=impedance.dc, trim_ohm=trim_ohm, trim_lsb_a=lsb, half_swing_v=(held_high - held_low) / 2,
                offset_v=held_midpoint - DIFFERENCE_V - trim_ohm * CODE * lsb)

    noises = []
    for level in ("high", "low"):
        spectrum = table(folder / f"noise_{level}.txt", ["onoise_spectrum"])
        noises.append(integrated_noise(spectrum["scale"], spectrum["onoise_spectrum"]))
    return Driver(front=front, front_limit=front_limit, output=output, output_limit=output_limit, photo=impedance,
                  bias=bias, noise_v=max(noises), rail_difference_v=DIFFERENCE_V, code=CODE)
