"""Differential and common-mode loop gain of each op-amp in place, by Tian's method.

Command bench: for each trim code, integrator and bandwidth setting it writes a deck
in which that op-amp's outputs reach the filter through probe sources, runs ngspice,
and prints the smallest phase margins over all of them.
"""

import argparse
import os
import re
import sys

from ola import measure
from ola.command import environment, simulate, subcircuit

POSITIONS = range(1, 6)
SETTINGS = (0, 1)
# AC drive of the probes (vprobep, vproben, iprobep, iproben) for each run. They are
# set with alter, because alterparam needs a reset, which expands the whole netlist
# again and took half of each deck's time once the trim arrays were in.
RUNS = {
    "dmv": (0.5, -0.5, 0, 0),
    "dmi": (0, 0, 0.5, -0.5),
    "cmv": (1, 1, 0, 0),
    "cmi": (0, 0, 1, 1),
}
MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)
CODE = re.compile(r"^\.param\s+code\s*=\s*26\s*$", re.MULTILINE | re.IGNORECASE)
CODES = (0, 26, 63)
# Each sweep's operating point took about 800 Newton iterations of gmin stepping from
# the fixture's nodesets. The 10 MHz deck of each code and op-amp writes its
# operating point, and the 5 MHz deck starts from it as .nodeset lines, which are
# only Newton's first guess: every operating point is still solved to the same
# tolerances (design notes, Sign-off time with the loop). Another code's operating
# point, with other trim switches on, saved almost nothing.
GUESS = "guess.ic"


def nodeset_file(run):
    """The operating point that a deck wrote with wrnodev, as a file of .nodeset lines."""
    source = os.path.join(run, GUESS)
    with open(source) as handle:
        lines = [line.replace(".ic ", ".nodeset ", 1) for line in handle if line.startswith(".ic ")]
    if not lines:
        raise measure.MeasureError(f"{source} holds no node voltages")
    target = os.path.join(run, "guess.nodeset")
    with open(target, "w") as handle:
        handle.writelines(lines)
    return target


def probed_opamp(text):
    """A copy of ola_opamp whose output transistors reach everything else through probes.

    MOS terminals on an output stay on the driving side (outp_core), and every other
    element on that output (the CMFB sense network, the pins' loads) is on the loaded
    side, so both the differential and the common-mode loop pass through the break.
    """
    lines = subcircuit(text, "ola_opamp").splitlines()
    header = lines[0].split()
    if header[4:6] != ["outp", "outn"]:
        raise measure.MeasureError("ola_opamp ports are not inp inn outp outn ...")
    body = []
    moved = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and MOS.search(line) and not line.lstrip().startswith(("*", "+")):
            nodes = [{"outp": "outp_core", "outn": "outn_core"}.get(word, word) for word in words[1:5]]
            moved += nodes != words[1:5]
            line = " ".join([words[0]] + nodes + words[5:])
        body.append(line)
    if moved < 2:
        raise measure.MeasureError("no output transistors found in ola_opamp")
    probes = [
        "vprobep outp_core outp dc 0 ac {0.5*vdm+vcmi}",
        "vproben outn_core outn dc 0 ac {-0.5*vdm+vcmi}",
        "iprobep 0 outp dc 0 ac {0.5*idm+icm}",
        "iproben 0 outn dc 0 ac {-0.5*idm+icm}",
    ]
    return "\n".join([lines[0].replace("ola_opamp", "ola_opamp_probed", 1)] + body + probes + [".ends ola_opamp_probed"])


def probed_integrator(text):
    """A copy of ola_integrator whose op-amp is the probed one."""
    lines = subcircuit(text, "ola_integrator").splitlines()
    pattern = re.compile(r"^(xamp\s.*\s)ola_opamp(\s*)$")
    body = [pattern.sub(r"\1ola_opamp_probed\2", line) for line in lines[1:-1]]
    if body == lines[1:-1]:
        raise measure.MeasureError("ola_integrator has no op-amp xamp")
    return "\n".join([lines[0].replace("ola_integrator", "ola_integrator_probed", 1)] + body
                     + [".ends ola_integrator_probed"])


def probed_filter(text, position):
    """The ola_filter subcircuit with integrator `position` replaced by the probed copy."""
    pattern = re.compile(rf"^(xint{position}\s+(\S+\s+){{4}}.*\s)ola_integrator(\s.*)?$", re.MULTILINE)
    found = pattern.search(text)
    if not found:
        raise measure.MeasureError(f"ola_filter has no integrator xint{position}")
    words = found.group(1).split()
    text = text[:found.start()] + found.group(1) + "ola_integrator_probed" + (found.group(3) or "") + text[found.end():]
    return text, words[3], words[4]


def coded_fixture(fixture, code):
    """The fixture with its trim code set; the fixture must hold the nominal code 26 once."""
    if not isinstance(code, int) or not 0 <= code <= 63:
        raise measure.MeasureError(f"trim code {code!r} is not 0 to 63")
    text, count = CODE.subn(f".param code={code}", fixture)
    if count != 1:
        raise measure.MeasureError(f"the fixture sets code=26 {count} times, not once")
    return text


def trim_code(text):
    code = int(text)
    if not 0 <= code <= 63:
        raise argparse.ArgumentTypeError(f"trim code {code} is not 0 to 63")
    return code


def node(name):
    return name if name in ("outp", "outn") else f"xdut.{name}"


def deck(header, netlist, opamp_text, integrator_text, filter_text, fixture, position, setting, guess=None,
         write_guess=False):
    """The loop-gain deck of one op-amp and setting. `guess` is a file of .nodeset lines
    from an earlier deck of the same netlist, which spares each sweep's operating point
    the gmin stepping; with `write_guess` the deck writes its operating point to guess.ic
    for the decks after it."""
    text, positive, negative = probed_filter(filter_text, position)
    vp, vn = node(positive), node(negative)
    probe = f"v.xdut.xint{position}.xamp"
    lines = [
        f"loop gain of op-amp {position}, bandwidth setting {setting}",
        f".include {header}",
        f".include {netlist}",
        opamp_text,
        integrator_text,
        probed_integrator(integrator_text),
        text,
        f".param bw5={setting} gaincode=0 node={position} vdm=0 idm=0 vcmi=0 icm=0",
        fixture,
        "vsupply vdd 0 {vdd}",
        "vdrvp drvp 0 {0.36*vdd}",
        "vdrvn drvn 0 {0.36*vdd}",
    ]
    lines += [f".include {guess}"] if guess else []
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["op", f"wrnodev {GUESS}"] if write_guess else []
    sources = [f"v.xdut.xint{position}.xamp.vprobep", f"v.xdut.xint{position}.xamp.vproben",
               f"i.xdut.xint{position}.xamp.iprobep", f"i.xdut.xint{position}.xamp.iproben"]
    for run, drive in RUNS.items():
        if run.startswith("dm"):
            voltage = f"v({vp})-v({vn})"
            current = f"i({probe}.vprobep)-i({probe}.vproben)"
        else:
            voltage = f"(v({vp})+v({vn}))/2"
            current = f"(i({probe}.vprobep)+i({probe}.vproben))/2"
        lines += [f"alter {source} acmag={value:g}" for source, value in zip(sources, drive)]
        lines += [
            "ac dec 40 100k 10g",
            f"let vl = {voltage}",
            f"let il = {current}",
            f"wrdata {run}.dat real(vl) imag(vl) real(il) imag(il)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gain(folder, kind):
    columns = ["real(vl)", "imag(vl)", "real(il)", "imag(il)"]
    voltage = measure.read_table(os.path.join(folder, f"{kind}v.dat"), ["frequency"] + columns)
    current = measure.read_table(os.path.join(folder, f"{kind}i.dat"), columns)
    pair = lambda table, index: table[columns[index]] + 1j * table[columns[index + 1]]
    loop = measure.tian_loop_gain(pair(voltage, 0), pair(voltage, 2), pair(current, 0), pair(current, 2))
    return voltage["frequency"], loop


def checked(function, frequency, loop, where):
    try:
        return function(frequency, loop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{where}: {error}") from error


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ola.stability")
    parser.add_argument("--code", type=trim_code, nargs="+", default=list(CODES),
                        help="trim codes of every integrating capacitor (default 0 26 63)")
    return parser.parse_args(argv)


def worst(results):
    """Smallest differential and common-mode margins over (code, position, setting) results.

    Each result is (code, position, setting, margin, common); the worst of each kind is
    (margin, code, position, setting), taken independently.
    """
    if not results:
        raise measure.MeasureError("no loop was measured")
    differential = min((margin, code, position, setting) for code, position, setting, margin, _ in results)
    common = min((common, code, position, setting) for code, position, setting, _, common in results)
    return differential, common


def main(argv=None):
    options = arguments(argv)
    root = os.getcwd()
    results, crossings = [], {}
    try:
        header, netlist, folder = environment()
        with open(os.path.join(root, "spice", "ola_filter.spice")) as handle:
            filter_text = handle.read()
        with open(os.path.join(root, "spice", "ola_integrator.spice")) as handle:
            integrator_text = subcircuit(handle.read(), "ola_integrator")
        with open(netlist) as handle:
            opamp_text = probed_opamp(handle.read())
        # the fixture without its circuit includes, which the deck replaces with the probed copies
        with open(os.path.join(root, "benches", "fixture_filter.spice")) as handle:
            fixture = "".join(line for line in handle
                              if not (line.lower().startswith(".include") and "/spice/" in line))

        guesses = {}
        for code in options.code:
            coded = coded_fixture(fixture, code)
            for position in POSITIONS:
                for setting in SETTINGS:
                    run = os.path.join(folder, f"code{code}_amp{position}_bw{setting}")
                    first = (code, position) not in guesses
                    simulate(run, "loop", deck(header, netlist, opamp_text, integrator_text, filter_text, coded,
                                               position, setting, guesses.get((code, position)), write_guess=first))
                    if first:
                        guesses[(code, position)] = nodeset_file(run)
                    where = f"code {code}, op-amp {position}, setting {setting}"
                    frequency, loop = loop_gain(run, "dm")
                    margin, crossing = checked(measure.phase_margin, frequency, loop, f"{where}, differential")
                    crossings[(code, position, setting)] = crossing
                    frequency, loop = loop_gain(run, "cm")
                    common = checked(measure.phase_margin, frequency, loop, f"{where}, common mode")[0]
                    results.append((code, position, setting, margin, common))
                    print(f"code{code}_amp{position}_bw{setting}: pm {margin:.1f} deg at {crossing / 1e6:.0f} MHz, "
                          f"cm pm {common:.1f} deg", file=sys.stderr)
            differential, common = worst([result for result in results if result[0] == code])
            print(f"code {code}: worst pm {differential[0]:.1f} deg (op-amp {differential[2]}, setting "
                  f"{differential[3]}), worst cm pm {common[0]:.1f} deg (op-amp {common[2]}, setting {common[3]})",
                  file=sys.stderr)
        differential, common = worst(results)
    except (measure.MeasureError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    shift = max(abs(crossings[(code, position, 1)] / crossings[(code, position, 0)] - 1)
                for code in options.code for position in POSITIONS)
    print(f"pm_deg = {differential[0]:.4g}")
    print(f"cm_pm_deg = {common[0]:.4g}")
    print(f"gbw_mhz = {min(crossings.values()) / 1e6:.4g}")
    print(f"crossover_shift_pct = {100 * shift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
