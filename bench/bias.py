"""Modulator bias after one trim at typical: the trim search and the bias error at the row's corner.

For each target the typical corner is run at two codes, the code that meets the target is
interpolated and rounded, and then that code is run at the row's corner with the same
mismatch seed; at tt that run is the check. Each level comes from its own short transient with the input held, so the
level servo has settled on that state as it does under data.
"""
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
TARGETS = (0.3, 0.4, 0.5, -0.3, -0.4, -0.5)
SEARCH_CODES = (32, 48)
HELD = {"high": 1, "low": -1}
GMIN_STEPPING = "Starting dynamic gmin stepping"
DAC_NODE = "xdut.xtrimdac.dac"


class SimulationError(Exception):
    pass


def typical(header, corner):
    """The row's header moved to the typical corner, keeping its mismatch sections and seed."""
    swaps = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}
    text = re.sub(r"\b(mos|res|cap|hbt|dio)_[a-z]+(?=_mismatch\b|\b)", lambda match: f"{match[1]}_{swaps[match[1]]}", header)
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {corner['temp']}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={corner['vdd']}", text)
    for name, value in corner.get("params", {}).items():
        text = re.sub(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the header has no single .temp and .param vdd to move to the typical corner")
    return text


def typical_corner():
    limits = tomllib.loads((ROOT / "signoff" / "rouvane.limits.toml").read_text())
    return next(corner for corner in limits["corner"] if corner["name"] == "tt")


def supply_levels(header):
    """vdd and vload as the header sets them."""
    found = [re.findall(rf"(?m)^\.param {name}=(\S+)\s*$", header) for name in ("vdd", "vload")]
    if any(len(values) != 1 for values in found):
        raise SimulationError("the header has no single .param vdd and .param vload")
    return tuple(float(values[0]) for values in found)


def preamble(title, header, netlist):
    """The corner's header, the netlists and the fixture around the driver."""
    return [
        f"* {title}",
        header,
        f'.include "{netlist}"',
        f'.include "{ROOT / "ip" / "rouvane.sp"}"',
        f'.include "{BENCH / "modulator.sp"}"',
        f'.include "{BENCH / "pad.sp"}"',
        f'.include "{BENCH / "fixture.inc"}"',
        "xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane",
    ]


def settings(target, code, vdd, vload):
    """Orientation, rails and trim pins of one case."""
    polarity = 0 if target > 0 else 1
    return [
        f"alter vorientation dc = {1 - 2 * polarity}",
        f"alter vpol dc = {vdd * polarity:g}",
        f"alter vlp dc = {vload + abs(target) * (1 - polarity):g}",
        f"alter vln dc = {vload + abs(target) * polarity:g}",
    ] + [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]


def sources(title, header, netlist):
    """The driver in its fixture, fed from the held data."""
    return preamble(title, header, netlist) + [
        "vdata data 0 1",
        "bsourcep sourcep 0 v = vdd - 0.4 + 0.1*v(data)",
        "bsourcen sourcen 0 v = vdd - 0.4 - 0.1*v(data)",
    ]


def start_deck(header, netlist):
    """The first search case at both held levels, every node voltage printed to a file each."""
    vdd, vload = supply_levels(header)
    lines = sources("Rouvane starting operating points", header, netlist) + [
        ".control",
        "set num_threads=1",
        *settings(TARGETS[0], SEARCH_CODES[0], vdd, vload),
    ]
    for level, held in HELD.items():
        lines += [f"alter vdata dc = {held}", "op", f"print all > start_{level}.txt"]
    return "\n".join(lines + ["rusage time", ".endc", ".end", ""])


def nodesets(text):
    """.nodeset lines for the node voltages of a printed operating point.

    Each nodeset costs time in the first iterations of every operating point, so the
    nodes at 0 V (floating metal, the thermal nodes of resistors without self-heating)
    are left out.
    """
    found = re.findall(r"(?m)^([\w.]+) = (\S+)$", text)
    lines = []
    for node, value in found:
        try:
            volts = float(value)
        except ValueError:
            raise SimulationError(f"the starting point has {node} = {value}") from None
        if not math.isfinite(volts):
            raise SimulationError(f"the starting point has {node} = {value}")
        if volts != 0:
            lines.append(f".nodeset v({node})={value}")
    if not {"outp", "outn", DAC_NODE} <= {node for node, _ in found}:
        raise SimulationError("the starting point has no outputs")
    return lines


def deck(header, netlist, cases, level, start):
    """One ngspice run of several (target, code) cases at one held level, each printing its level.

    Loading the extracted circuit takes as long as several cases, so the cases set the rails,
    the pins, the data and the modulator's orientation by altering their sources, and the
    circuit loads once.

    From scratch, an operating point takes over 500 Newton iterations: the plain start runs
    the HBTs' self-heating into NaN, and gmin stepping follows. From the nodesets of the
    starting point at the same level it takes about 20, at either polarity, any code and
    mostly at the other corners too. From the other level's nodesets it often diverges and
    falls back to gmin stepping, which is why each level has a run of its own. The nodesets
    hold only the first iterations, so the level is still the circuit's own solution.
    """
    vdd, vload = supply_levels(header)
    lines = sources(f"Rouvane static bias levels, input held {level}", header, netlist) + [
        f'.include "{start}"',
        ".option noinit",
        ".control",
        "set num_threads=1",
        f"save outp outn {DAC_NODE}",
    ]
    for number, (target, code) in enumerate(cases):
        lines += settings(target, code, vdd, vload) + [
            f"alter vdata dc = {HELD[level]}",
            # Nothing moves after the operating point, so the step may grow to 50 ps.
            "tran 50p 0.5n 0 50p",
            "let vdiff = v(outp) - v(outn)",
            f"meas tran case{number}_{level} avg vdiff from=0.3n to=0.5n",
        ]
        if level == "high":
            lines.append(f"meas tran case{number}_dac avg v({DAC_NODE}) from=0.3n to=0.5n")
    return "\n".join(lines + ["rusage time", ".endc", ".end", ""])


def run(name, text, folder):
    """Run one deck in folder and return its log; any ngspice error fails."""
    Path(folder, f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise SimulationError(f"ngspice failed in {name}; see {name}.log")
    # ngspice falls back to a transient operating point when the others fail, which
    # can leave a loop unsettled.
    if re.search(r"(?i)transient op", log):
        raise SimulationError(f"an operating point in {name} needed the transient fallback; see {name}.log")
    return log


def starting_points(header, netlist, folder):
    """Run the starting operating points from scratch; {level: path of its nodeset file}."""
    for level in HELD:
        Path(folder, f"start_{level}.txt").unlink(missing_ok=True)
    run("start", start_deck(header, netlist), folder)
    paths = {}
    for level in HELD:
        printed = Path(folder, f"start_{level}.txt")
        if not printed.is_file():
            raise SimulationError(f"the starting run wrote no {printed.name}")
        paths[level] = Path(folder, f"start_{level}.inc")
        paths[level].write_text("\n".join(nodesets(printed.read_text())) + "\n")
    return paths


def levels(log, count):
    """{case: (midpoint of V(outp) - V(outn), DAC node voltage)} from the runs' logs."""
    found = {}
    for number in range(count):
        values = []
        for what in ("high", "low", "dac"):
            match = re.search(rf"(?m)^case{number}_{what}\s+=\s+(\S+)", log)
            try:
                values.append(float(match[1]))
            except (TypeError, ValueError):
                raise SimulationError(f"case {number} has no {what} level") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"case {number} has a level that is not a number")
        high, low, dac = values
        found[number] = ((high + low) / 2, dac)
    return found


def simulate(name, header, netlist, cases, folder, starts):
    """Run the cases, one run a level; {case: (midpoint of V(outp) - V(outn), DAC node voltage)}."""
    logs = [run(f"{name}_{level}", deck(header, netlist, cases, level, starts[level]), folder) for level in HELD]
    return levels("\n".join(logs), len(cases))


def fallbacks(folder, name):
    """How many operating points of a bench step fell back to gmin stepping."""
    return sum(Path(folder, f"{name}_{level}.log").read_text().count(GMIN_STEPPING) for level in HELD)


def reverse(target, vdiff):
    """Cathode less anode: the cathode is on outp for a positive target, on outn for a negative one."""
    return vdiff if target > 0 else -vdiff


def trim_code(target, first, second, codes=SEARCH_CODES):
    """The code, 0 to 63, that brings the reverse bias nearest |target|, from its values at two codes.

    A trim that works backwards still gets the code nearest the target on its line, so
    that the error shows in the row instead of stopping the bench.
    """
    slope = (second - first) / (codes[1] - codes[0])
    if slope == 0:
        return codes[0]
    return min(63, max(0, round(codes[0] + (abs(target) - first) / slope)))


def worst_error(targets, midpoints):
    """The largest abs(bias - target) in mV over the targets, and the target that sets it."""
    errors = [(1000 * abs(reverse(target, vdiff) - abs(target)), target) for target, vdiff in zip(targets, midpoints)]
    if len(errors) != len(targets):
        raise SimulationError("a target has no level")
    return max(errors)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_row = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header_tt = typical(header_row, typical_corner())
    starts = starting_points(header_tt, netlist, folder)

    # two codes at typical
    search = [(target, code) for target in TARGETS for code in SEARCH_CODES]
    found = simulate("search", header_tt, netlist, search, folder, starts)
    codes = []
    for k, target in enumerate(TARGETS):
        first, second = (reverse(target, found[2 * k + j][0]) for j in range(2))
        codes.append(trim_code(target, first, second))

    # the codes at the row's corner, with the same seed
    # The typical corner's own run of this sample checks the codes at tt.
    chosen = list(zip(TARGETS, codes))
    final = simulate("corner", header_tt if corner == "tt" else header_row, netlist, chosen, folder, starts)

    for k, (target, code) in enumerate(chosen):
        at_corner = reverse(target, final[k][0])
        print(f"* target {target:+.1f} V: code {code}, {at_corner:.4f} V at {corner}, DAC node {final[k][1]:.3f} V")
        print(f"dac_node_v = {final[k][1]:.6g}")
        print(f"trim_code = {code}")
    error, target = worst_error(TARGETS, [final[k][0] for k in range(len(TARGETS))])
    print(f"error_mv = {error:.6g}")
    print(f"* set by the {target:+.1f} V target")
    print(f"* operating points from gmin stepping: {fallbacks(folder, 'search')} of {2 * len(search)} in the search, "
          f"{fallbacks(folder, 'corner')} of {2 * len(chosen)} at {corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, KeyError, StopIteration) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
