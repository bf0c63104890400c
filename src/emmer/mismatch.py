"""Output error of the regulator from device mismatch"""

import argparse
import dataclasses
import math
import re
import statistics
import sys
from pathlib import Path

from emmer import devices, simulate

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
QUANTITIES = ("gm", "gds", "gmbs", "id")
BIAS = ("vgs", "vds", "vbs")
VT_STEP = 1e-3
LOAD_STEP = 10e-6

GROUPS = (
    ("input pair", ("M1", "M2", "M3", "M4")),
    ("follower sources", ("M7", "M8")),
    ("loads and mirrors", ("M17", "M13", "M18", "M19", "M16", "M22")),
    ("current amplifier", ("M26", "M29", "M28", "M31")),
    ("cascodes", ("M9", "M14", "M10", "M20", "M15", "M21", "M27", "M30", "M35", "M36")),
    ("bias", ("M23", "M24", "M25", "M11", "M12", "M33", "M34")),
    ("sink", ("M32",)),
)

# Cascode and the device under it
CASCODES = {"M9": "M17", "M10": "M18", "M14": "M13", "M20": "M19", "M15": "M16", "M21": "M22",
            "M27": "M26", "M30": "M29", "M35": "M28", "M36": "M31"}

# Left out: M5 and M6 move only the drains of the followers, and the loop takes up Mp at GATE
LEFT_OUT = ("M5", "M6", "Mp")

COUNTED = tuple(name for _, names in GROUPS for name in names)
PROBED = (*COUNTED, "M5", "M6")

# A netlist may leave a cascode out (the plain-diode loads have no M9 and M10), and every other device
# that the prediction counts must be there
NEEDED = tuple(name for name in COUNTED if name not in CASCODES)

LINE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)"
                  r"\s+W=(\S+)\s+L=(\S+)\s+mult=(\d+)\s+m=(\d+)\s*$")


class MismatchError(ValueError):
    """A netlist, kit file or run that the prediction cannot use."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    gate: str
    w: float
    l: float
    mult: int

    def size(self):
        return f"{self.w:g}/{self.l:g} x {self.mult}"


@dataclasses.dataclass(frozen=True)
class Contributor:
    group: str
    device: Device
    sigma_vt: float
    equivalent: float
    gm_id: float
    gain: float

    @property
    def sigma(self):
        return abs(self.gain) * self.equivalent * self.sigma_vt


@dataclasses.dataclass
class Prediction:
    mean: float
    gm1: float
    gm_id_m1: float
    r_out: float
    contributors: list

    @property
    def sigma(self):
        return math.sqrt(sum(item.sigma ** 2 for item in self.contributors))

    @property
    def worst(self):
        return abs(self.mean) + 3 * self.sigma

    def table(self, checked=None):
        """The contributors, largest first; checked adds the gain of a dc run with a source on each gate."""
        total = self.sigma ** 2
        head = (f"  {'group':18s} {'device':7s} {'W/L x mult':>13s} {'sigma VT':>9s} {'dVG/dVT':>8s} {'gm/ID':>6s}"
                f" {'gain':>8s}")
        head += f" {'dc run':>8s}" * bool(checked) + f" {'sigma out':>9s} {'share':>6s}"
        lines = [head, f"  {'':18s} {'':7s} {'um':>13s} {'mV':>9s} {'':8s} {'1/V':>6s} {'mV/mV':>8s}"
                 + f" {'mV/mV':>8s}" * bool(checked) + f" {'mV':>9s} {'%':>6s}"]
        for item in sorted(self.contributors, key=lambda item: -item.sigma):
            line = (f"  {item.group:18s} {item.device.name:7s} {item.device.size():>13s} {item.sigma_vt * 1e3:9.3f}"
                    f" {item.equivalent:8.3f} {item.gm_id:6.1f} {item.gain:8.4f}")
            if checked:
                line += f" {checked[item.device.name]:8.4f}" if item.device.name in checked else f" {'':8s}"
            lines.append(line + f" {item.sigma * 1e3:9.3f} {100 * item.sigma ** 2 / total:6.2f}")
        lines += ["",
                  f"  Gm1 {self.gm1 * 1e6:.2f} uA/V, gm/ID of M1 {self.gm_id_m1:.1f} /V, "
                  f"closed-loop R_out {self.r_out * 1e3:.3f} mohm",
                  f"  not counted: {', '.join(LEFT_OUT)}",
                  f"  mean {self.mean * 1e3:.3f} mV, sigma {self.sigma * 1e3:.3f} mV, "
                  f"|mean| + 3 sigma {self.worst * 1e3:.2f} mV"]
        return "\n".join(lines)


def read_netlist(path):
    """Every MOS device of the netlist by name, with the width, length and mult that the kit's mismatch uses."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.upper().startswith("XM"):
            continue
        match = LINE.match(line)
        if not match:
            raise MismatchError(f"{path}:{number}: cannot read the device line: {line}")
        name, model, w, l, mult, m = match.group(1, 6, 7, 8, 9, 10)
        if model not in MODELS:
            raise MismatchError(f"{path}:{number}: {name} is a {model}, which has no matching coefficient here")
        if mult != m:
            raise MismatchError(f"{path}:{number}: {name} has mult={mult} and m={m}, "
                                "so its mismatch would not follow its size")
        if name in found:
            raise MismatchError(f"{path}:{number}: {name} is defined twice")
        try:
            found[name] = Device(name, model, match.group(3), float(w), float(l), int(mult))
        except ValueError:
            raise MismatchError(f"{path}:{number}: cannot read the size of {name}: {line}") from None
    missing = [name for name in (*NEEDED, *LEFT_OUT) if name not in found]
    if missing:
        raise MismatchError(f"{path}: no device {', '.join(missing)}, which the prediction needs")
    return found


def cascodes(table):
    """Cascode and the device under it, for the cascodes that the netlist has."""
    return {cascode: main for cascode, main in CASCODES.items() if cascode in table}


def _kit_folder():
    return devices.library().parent / "continuous"


def matching(model, process="tt"):
    """Threshold matching coefficient of one model in V um, from the kit, with the mismatch factor of the corner."""
    folder = _kit_folder()
    name = f"sky130_fd_pr__{model}"

    # Read the coefficient
    text = (folder / "models_global.spice").read_text()
    found = re.findall(rf"^\+\s*sw_mm_vth0_{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MismatchError(f"{folder / 'models_global.spice'}: expected one sw_mm_vth0_{name}, found {len(found)}")

    # Check its use in the subcircuit, over the square root of the area times mult
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}", (folder / "models_fet.spice").read_text(),
                     re.MULTILINE | re.DOTALL)
    term = f"sw_mm_vth0_{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if not body or term not in body.group(0):
        raise MismatchError(f"{folder / 'models_fet.spice'}: {name} has no threshold mismatch of the form {term}")

    # Read the mismatch factor of the corner's mismatch section
    section = re.search(rf"^\.lib\s+{process}_mm\s*$(.*?)^\.endl", devices.library().read_text(), re.MULTILINE | re.DOTALL)
    factor = re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", section.group(1), re.MULTILINE) if section else []
    if len(factor) != 1:
        raise MismatchError(f"{devices.library()}: no section {process}_mm with one mismatch_factor")
    return float(found[0]) * float(factor[0])


def sigma_vt(device, coefficients):
    return coefficients[device.model] / math.sqrt(device.w * device.l * device.mult)


def probe(device, quantity):
    return f"@m.xdut.x{device.name.lower()}.msky130_fd_pr__{device.model}[{quantity}]"


def probe_copy(device, quantity):
    return f"@m.x{device.name.lower()}.msky130_fd_pr__{device.model}[{quantity}]"


def _header(title, corner, temp, vin, load, netlist):
    return f"""* {title}
.lib {devices.library()} {corner}
.include {Path(netlist).resolve()}
.option temp={temp}
vin vin 0 {vin:g}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo
iload out 0 {load:g}
"""


def operating_point(netlist, folder, corner="tt", temp=27, vin=1.2, load=1e-3):
    """Device quantities, the output error and the closed-loop output resistance at one point."""
    table = read_netlist(netlist)
    probed = [name for name in PROBED if name in table]
    names = [probe(table[name], quantity) for name in probed for quantity in (*QUANTITIES, *BIAS)]
    prints = "\n".join(f"print {name}" for name in names)
    deck = _header(f"Operating point for the output error, {corner}, {temp} C, VIN {vin:g} V, {load:g} A",
                   corner, temp, vin, load, netlist) + f"""
.control
set num_threads=1
set numdgt=10
op
let error_v = v(out) - v(vref)
print error_v
{prints}
alter iload dc={load + LOAD_STEP:g}
op
let stepped_v = v(out) - v(vref)
print stepped_v
.endc
.end
"""
    text = simulate.run({"operating": deck}, folder, workers=1)["operating"]
    values = simulate.values(text, ["error_v", "stepped_v", *names], source=f"{folder}/operating")
    point = {name: {quantity: abs(values[probe(table[name], quantity)]) for quantity in QUANTITIES} for name in probed}
    bias = {name: {quantity: values[probe(table[name], quantity)] for quantity in BIAS} for name in probed}
    for name, equivalent in gate_equivalents(table, bias, folder, corner, temp).items():
        point[name]["equivalent"] = equivalent
    r_out = (values["error_v"] - values["stepped_v"]) / LOAD_STEP
    if not r_out > 0:
        raise MismatchError(f"the output rose by {-r_out * LOAD_STEP * 1e6:.3f} uV for {LOAD_STEP * 1e6:g} uA more load")
    return point, values["error_v"], r_out


def gate_equivalents(table, bias, folder, corner="tt", temp=27):
    """Gate-voltage equivalent of a threshold shift of each device, at its own terminal voltages.

    In the kit's model a threshold shift moves the current less than the same step on the gate, by a factor of
    0.83 for M26, so each device is copied with its terminals held and its delvto stepped.
    """
    lines = [f"* Threshold against gate for each device, {corner}, {temp} C", f".lib {devices.library()} {corner}",
             f".option temp={temp}"]
    for name in bias:
        device, low = table[name], name.lower()
        lines += [f"x{low} d_{low} g_{low} 0 b_{low} sky130_fd_pr__{device.model} "
                  f"W={device.w:g} L={device.l:g} mult={device.mult} m={device.mult}"]

        # ngspice gives the terminal voltages of a PMOS with the sign turned
        polarity = devices.DEVICES[device.model]
        lines += [f"v{terminal}_{low} {terminal}_{low} 0 {polarity * bias[name]['v' + terminal + 's']:.10g}"
                  for terminal in "dgb"]
    names = list(bias)
    currents = "\n".join(f"print {probe_copy(table[name], 'id')}" for name in names)
    steps = "\n".join(f"let base_{name.lower()} = {probe_copy(table[name], 'delvto')}\n"
                      f"alter {probe_copy(table[name], 'delvto')} = base_{name.lower()} + {VT_STEP:g}" for name in names)
    gms = "\n".join(f"print {probe_copy(table[name], 'gm')}" for name in names)
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", gms,
              *(f"let before_{name.lower()} = {probe_copy(table[name], 'id')}" for name in names),
              *(f"print before_{name.lower()}" for name in names), steps, "op", currents, ".endc", ".end"]
    text = simulate.run({"equivalents": "\n".join(lines) + "\n"}, folder, workers=1)["equivalents"]
    wanted = [f"before_{name.lower()}" for name in names] + [probe_copy(table[name], quantity)
                                                          for name in names for quantity in ("gm", "id")]
    values = simulate.values(text, wanted, source=f"{folder}/equivalents")
    return {name: abs(values[probe_copy(table[name], "id")] - values[f"before_{name.lower()}"])
            / (values[probe_copy(table[name], "gm")] * VT_STEP) for name in names}


def gains(point, r_out, table):
    """Change of VOUT for a change of each counted device's gate voltage, V/V, and Gm1.

    F = I_up - I_down is the current balance at GATE, which the loop holds at zero, so a gate shift that changes F
    by dF moves VOUT by -dF / Gm1, where Gm1 = dF / dVOUT. A PMOS whose gate rises loses current.
    """
    gm = {name: values["gm"] for name, values in point.items()}

    # Through its cascode a device delivers less than gm, which matters where the cascode leaves it in triode (M26, M29)
    present = cascodes(table)
    for cascode, main in present.items():
        own = point[cascode]
        gm[main] /= 1 + point[main]["gds"] / (own["gm"] + own["gmbs"] + own["gds"])

    up = gm["M19"] / gm["M18"]
    down = gm["M22"] / gm["M16"]
    half = gm["M13"] / gm["M17"]
    b1 = gm["M29"] / gm["M26"]

    def total(name):
        return point[name]["gm"] + point[name]["gmbs"] + point[name]["gds"]

    # Find I_D1 and I_D2 per volt on each input gate and per ampere from M7 and M8. X1 and X2 give way to the
    # pair's current through the shunts, so the pair delivers a few % less than gm1.
    give1 = 1 + total("M1") * point["M3"]["gds"] / (point["M5"]["gm"] * total("M3"))
    give2 = 1 + total("M2") * point["M4"]["gds"] / (point["M6"]["gm"] * total("M4"))
    d1 = {"M1": gm["M1"] / give1, "M3": -total("M1") * gm["M3"] / total("M3") / give1}
    d2 = {"M2": gm["M2"] / give2, "M4": -total("M2") * gm["M4"] / total("M4") / give2}
    from_m7 = total("M1") / total("M3") / give1
    from_m8 = total("M2") / total("M4") / give2

    # Sum dF for one volt on each gate
    change = {name: -down * half * value for name, value in d1.items()} | {name: up * value for name, value in d2.items()}
    change |= {"M7": down * half * from_m7 * gm["M7"], "M8": -up * from_m8 * gm["M8"],
               "M17": -down * gm["M13"], "M13": down * gm["M13"], "M18": gm["M19"], "M19": -gm["M19"],
               "M16": gm["M22"], "M22": -gm["M22"],
               "M26": -down * gm["M29"], "M29": down * gm["M29"], "M28": -down * b1 * gm["M28"],
               "M31": down * gm["M31"]}
    gm1 = up * d2["M2"] - down * half * d1["M3"]

    # Add the bias lines. I_B reaches both sides of the pair through M7 and M8, IBIAS both M28 and M31
    per_ib = (up * from_m8 * gm["M8"] - down * half * from_m7 * gm["M7"]) / gm["M25"]
    change["M24"] = per_ib * gm["M24"]
    change["M25"] = per_ib * gm["M25"]
    change["M23"] = -per_ib * gm["M24"] + down * b1 * gm["M28"] - down * gm["M31"]

    result = {name: -value / gm1 for name, value in change.items()}

    # A cascode moves the drain of the device under it, which changes that device's current by its gds
    for cascode, main in present.items():
        own = point[cascode]
        follows = own["gm"] / (own["gm"] + own["gmbs"] + own["gds"])
        result[cascode] = result[main] * follows * point[main]["gds"] / point[main]["gm"]

    # Add the cascode gates, VCP from M34 into the diode M33 and VCN from M11 into the diode M12
    vcp = sum(result[name] for name in present if table[name].gate == "VCP")
    vcn = sum(result[name] for name in present if table[name].gate == "VCN")
    result["M33"] = -vcp
    result["M34"] = -vcp * gm["M34"] / gm["M33"]
    result["M12"] = -vcn
    result["M11"] = -vcn * gm["M11"] / gm["M12"]
    result["M24"] += vcn * gm["M11"] / gm["M12"] * gm["M24"] / gm["M25"]
    result["M25"] += vcn * gm["M11"] / gm["M12"]
    result["M23"] += -vcn * gm["M11"] / gm["M12"] * gm["M24"] / gm["M25"] + vcp * gm["M34"] / gm["M33"]

    # The sink takes more current from VOUT as its gate rises
    result["M32"] = -gm["M32"] * r_out
    return result, gm1


def predict(netlist, folder="build/mismatch", corner="tt", temp=27, vin=1.2, load=1e-3):
    """Mean, sigma and |mean| + 3 sigma of VOUT - VREF in unity gain, with every contributor."""
    table = read_netlist(netlist)
    coefficients = {model: matching(model, corner) for model in MODELS}
    point, mean, r_out = operating_point(netlist, Path(folder), corner, temp, vin, load)
    gain, gm1 = gains(point, r_out, table)
    contributors = [Contributor(group, table[name], sigma_vt(table[name], coefficients), point[name]["equivalent"],
                                point[name]["gm"] / point[name]["id"], gain[name])
                    for group, names in GROUPS for name in names if name in table]
    return Prediction(mean, gm1, point["M1"]["gm"] / point["M1"]["id"], r_out, contributors)


def gate_sensitivities(netlist, names, folder, step=1e-3, corner="tt", temp=27, vin=1.2, load=1e-3):
    """Change of VOUT per volt, from a dc run with a source of step volts in series with each named gate in turn."""
    table = read_netlist(netlist)
    missing = [name for name in names if name not in table]
    if missing:
        raise MismatchError(f"{netlist}: no device {', '.join(missing)}")

    # Copy the netlist with a source in series with each gate
    lines = []
    for line in Path(netlist).read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            name, words = match.group(1).lower(), line.split()
            gate, words[2] = words[2], f"gate_{name}"
            lines += [" ".join(words), f"vshift_{name} gate_{name} {gate} 0"]
        else:
            lines.append(line)
    copy = Path(folder) / "ldo_shifted.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(lines) + "\n")

    steps = ["op", "let base_v = v(out)", "print base_v"]
    for name in names:
        source = f"v.xdut.vshift_{name.lower()}"
        steps += [f"alter {source} dc={step:g}", "op", f"let shifted_{name.lower()} = v(out)",
                  f"print shifted_{name.lower()}", f"alter {source} dc=0"]
    deck = _header(f"Output against a shift of each gate, {corner}, {temp} C, VIN {vin:g} V, {load:g} A",
                   corner, temp, vin, load, copy) + "\n.control\nset num_threads=1\nset numdgt=10\n" \
        + "\n".join(steps) + "\n.endc\n.end\n"
    output = simulate.run({"shifted": deck}, folder, workers=1)["shifted"]
    values = simulate.values(output, ["base_v", *(f"shifted_{name.lower()}" for name in names)],
                             source=f"{folder}/shifted")
    return {name: (values[f"shifted_{name.lower()}"] - values["base_v"]) / step for name in names}


@dataclasses.dataclass(frozen=True)
class Spread:
    sigma_vt: float
    sigma_vgs: float
    vgs: float


def threshold_spread(device, folder, current=1e-6, count=400, seed=1, corner="tt"):
    """Spread of the threshold and of VGS over count instances of one device with the kit's mismatch on.

    The mismatch is switched on as signoff does it, by the corner's _mm section and a seed. Every instance draws
    its own threshold, and is diode-connected at the given current with its source on the rail.
    """
    polarity = devices.DEVICES[device.model]
    rail = "0" if polarity > 0 else "vdd"
    lines = [f"* Threshold spread of {device.model} {device.size()}, {count} instances",
             f".lib {devices.library()} {corner}_mm",
             f".option seed={seed}",
             ".temp 27",
             "vdd vdd 0 1.8"]
    for index in range(count):
        lines.append(f"x{index} d{index} d{index} {rail} {rail} sky130_fd_pr__{device.model} "
                     f"W={device.w:g} L={device.l:g} mult={device.mult} m={device.mult}")
        source, sink = ("vdd", f"d{index}") if polarity > 0 else (f"d{index}", "0")
        lines.append(f"i{index} {source} {sink} {current:g}")
    thresholds = [f"@m.x{index}.msky130_fd_pr__{device.model}[vth]" for index in range(count)]
    gates = [f"@m.x{index}.msky130_fd_pr__{device.model}[vgs]" for index in range(count)]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op",
              *(f"print {name}" for name in thresholds + gates), ".endc", ".end"]
    text = simulate.run({"spread": "\n".join(lines) + "\n"}, folder, workers=1)["spread"]
    values = simulate.values(text, thresholds + gates, source=f"{folder}/spread")
    vgs = [values[name] for name in gates]
    return Spread(statistics.stdev(values[name] for name in thresholds), statistics.stdev(vgs), statistics.fmean(vgs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emmer.mismatch", description=__doc__)
    parser.add_argument("netlist", nargs="?", default="ldo/ldo.spice")
    parser.add_argument("--out", default="build/mismatch", help="folder of the ngspice runs")
    parser.add_argument("--check", action="store_true", help="add the gain of a dc run with a source on each gate")
    args = parser.parse_args(argv)

    print(f"mismatch: operating point of {args.netlist} at tt, 27 C, VIN 1.2 V, 1 mA", flush=True)
    prediction = predict(args.netlist, args.out)
    checked = None
    if args.check:
        print("mismatch: dc run with a 1 mV source on each counted gate", flush=True)
        counted = read_netlist(args.netlist)
        checked = gate_sensitivities(args.netlist, [name for name in COUNTED if name in counted], Path(args.out) / "check")
    coefficients = {model: matching(model) for model in MODELS}
    print("\nOutput error VOUT - VREF, tt, 27 C, VIN 1.2 V, 1 mA, unity gain")
    print("  kit threshold matching: "
          + ", ".join(f"{model} {value * 1e3:.3f} mV um" for model, value in coefficients.items()))
    print(prediction.table(checked))
    return 0


if __name__ == "__main__":
    sys.exit(main())
