#!/usr/bin/env python3
# Sources of the pump's zero-charge offset

"""Sensitivity of the detector-and-pump's net charge to each device's threshold.

Usage: pump_sources.py HEADER CELLS FOLDER [--vctrl V] [--devices A,B] [--jobs N]

HEADER and CELLS are a signoff run's header.spice (nominal corner, no mismatch section) and
cells.spice. The deck is the pump bench's (detector, pump, filter and the two kit input buffers at
a fixed vctrl), shortened to CYCLES reference cycles. Each MOS device gets a source in series with
its gate, one parameter each; every run moves one parameter by STEP_SIGMA times the kit's threshold
sigma for that device and reads the net charge a cycle. The offset of the net charge's zero moves by
the charge change over the charge's slope, which two runs at +-SLOPE_OFFSET give. A device's
contribution is that move per sigma; their root sum of squares estimates the spread of the zero over
mismatch samples from the threshold alone (the kit also draws mobility, width and length).
"""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 2e-9
RELEASE = FIRST_EDGE - 1e-9
EDGE = 40e-12
CYCLES = 6
JUDGE_CYCLES = 3
STEP = 20e-12
OPTIONS = ".option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15"
# Offsets of the two runs that give the charge's slope, and the perturbation in sigmas
SLOPE_OFFSET = 10e-12
STEP_SIGMA = 3.0
TOGETHER_VOLTS = 10e-3
# Kit threshold mismatch, V um (sg13g2_moslv_mismatch.lib: delvto_mm / sqrt(m l w))
THRESHOLD_SIGMA = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
# Cells whose devices are perturbed, and the kit cells the detector and the bench use
CELLS = ("pfd", "cp")
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_and2_1", "sg13g2_nor2_1", "sg13g2_buf_1")
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.IGNORECASE)
RESULT = re.compile(r"^charge (\S+) = (\S+)$")


def log(message):
    print(f"pump_sources: {message}", file=sys.stderr, flush=True)


def size(text, name):
    """A device parameter in metres from its instance text: w=1.005u, l=130.00n, m=4."""
    match = re.search(rf"\b{name}=([0-9.eE+-]+)([unp]?)\b", text)
    if not match:
        raise ValueError(f"no {name}= in {text.strip()!r}")
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def threshold_sigma(model, text):
    """The kit's threshold sigma of one instance, all its m fingers drawn together."""
    if model not in THRESHOLD_SIGMA:
        raise ValueError(f"no threshold mismatch for model {model}")
    area_um2 = size(text, "w") * size(text, "l") * 1e12
    multiple = size(text, "m") if re.search(r"\bm=", text) else 1.0
    if not area_um2 > 0 or not multiple > 0:
        raise ValueError(f"device area {area_um2} um2 times {multiple} is not positive")
    return THRESHOLD_SIGMA[model] / math.sqrt(area_um2 * multiple)


def subckt(text, name):
    """The lines of one .subckt definition, .ends included; copies of the same text count once."""
    found = re.findall(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(set(found)) != 1:
        raise ValueError(f"{len(set(found))} definitions of {name}")
    return found[0]


def perturbed(definition, new_name, tag):
    """A copy of a subckt named new_name with a source in series with each MOS gate.

    Returns (text, [(parameter, device, model, sigma)]). The parameter is dv_TAG_DEVICE, set by
    .param at the top, so each copy's devices move on their own.
    """
    lines = definition.splitlines()
    header = lines[0].split()
    out = [" ".join([header[0], new_name] + header[2:])]
    devices = []
    for line in lines[1:]:
        match = DEVICE.match(line.strip())
        if not match:
            out.append(line)
            continue
        device, drain, gate, source, body, model, rest = match.groups()
        parameter = f"dv_{tag}_{device}".lower()
        inner = f"{gate}_{device}_g"
        out.append(f"v{device[1:]}_g {inner} {gate} {{{parameter}}}")
        out.append(f"{device} {drain} {inner} {source} {body} {model}{rest}")
        devices.append((parameter, f"{tag}.{device}", model.lower(), threshold_sigma(model.lower(), rest)))
    if not devices:
        raise ValueError(f"{header[1]} has no MOS device to perturb")
    return "\n".join(out), devices


def retarget(definition, instance, old, new):
    """The definition with one instance line's cell name old replaced by new."""
    pattern = re.compile(rf"^({re.escape(instance)}\s.*\s){re.escape(old)}(\s*)$", re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(rf"\g<1>{new}\g<2>", definition)
    if count != 1:
        raise ValueError(f"instance {instance} of {old} found {count} times")
    return text


def cells(text, library=""):
    """bias_cgm and loop_filter as they are; pfd, cp, the detector's kit cells and the two input
    buffers as perturbable copies. A cell that text lacks comes from library. Returns (netlist, devices)."""
    def definition(name):
        return subckt(text if re.search(rf"^\.subckt {re.escape(name)} ", text, re.MULTILINE | re.IGNORECASE)
                      else library, name)

    parts = [definition("bias_cgm"), definition("loop_filter")]
    devices = []
    pfd = definition("pfd")
    for instance in re.findall(r"^(x\S+) .* (sg13g2_\w+)\s*$", pfd, re.MULTILINE | re.IGNORECASE):
        name, kit = instance
        copy, found = perturbed(definition(kit), f"{kit}_{name}", f"pfd_{name}")
        parts.append(copy)
        devices += found
        pfd = retarget(pfd, name, kit, f"{kit}_{name}")
    copy, found = perturbed(pfd, "pfd_perturbed", "pfd")
    parts.append(copy)
    devices += found
    copy, found = perturbed(definition("cp"), "cp_perturbed", "cp")
    parts.append(copy)
    devices += found
    buffer = definition("sg13g2_buf_1")
    for side in ("ref", "fb"):
        copy, found = perturbed(buffer, f"sg13g2_buf_1_{side}", f"buf_{side}")
        parts.append(copy)
        devices += found
    return "\n\n".join(parts) + "\n", devices


def deck(header, netlist, devices, runs, vdd, vctrl):
    """The detector-and-pump deck; runs are (name, offset, parameters joined by commas or None, value).

    devices are every device of the netlist, each of whose parameters the deck sets to 0.
    """
    stop = FIRST_EDGE + CYCLES * PERIOD
    start = FIRST_EDGE + (CYCLES - JUDGE_CYCLES) * PERIOD - PERIOD / 4
    end = FIRST_EDGE + CYCLES * PERIOD - PERIOD / 4
    parameters = "\n".join(f".param {p} = 0" for p, *_ in devices)
    lines = []
    for name, offset, parameter, value in runs:
        lines.append(f"alterparam offset = {offset:.6e}")
        moved = parameter.split(",") if parameter else []
        for one in moved:
            lines.append(f"alterparam {one} = {value:.6e}")
        lines += ["reset", f"tran 1p {stop:.6e} 0 {STEP}",
                  f"meas tran q_run integ i(v_charge) from={start:.6e} to={end:.6e}",
                  f"let q_cycle = q_run / {JUDGE_CYCLES}", f'echo "charge {name} = $&q_cycle"', "destroy all"]
        for one in moved:
            lines.append(f"alterparam {one} = 0")
    return f"""* Detector and pump, each device's threshold moved in turn
.include {header}
.include {netlist}
{OPTIONS}
.param offset=0
{parameters}
vdd vdd 0 {vdd}
v_ref ref_drive 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xref ref ref_drive vdd 0 sg13g2_buf_1_ref
v_fb fb_drive 0 pulse(0 {vdd} {{{FIRST_EDGE} + offset}} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
xfb fb fb_drive vdd 0 sg13g2_buf_1_fb
v_rst rst_drive 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)
r_rst rst_drive rst 1k
v_en en_drive 0 {vdd}
r_en en_drive en 1k
v_hold hold_drive 0 0
r_hold hold_drive hold 1k
v_trim2 trim2_drive 0 {vdd}
r_trim2 trim2_drive trim2 1k
v_trim1 trim1_drive 0 0
r_trim1 trim1_drive trim1 1k
v_trim0 trim0_drive 0 0
r_trim0 trim0_drive trim0 1k
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
x_vco_load ivr_vco ivr_vco 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_out_load ivr_out ivr_out 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
x_div_load ivr_div ivr_div vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
xpfd vdd 0 ref fb rst up upb dn dnb pfd_perturbed
xcp vdd 0 en up upb dn dnb pump ivr_cp nbias pbias trim2 trim1 trim0 cp_perturbed
v_charge pump vctrl 0
xfilter vdd 0 vctrl hold loop_filter
.ic v(vctrl)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f}
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""


def read_charges(output, names):
    """{run name: net charge a cycle} from the deck's echoed lines; every run needs one number."""
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"run {name}: charge {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"run {name}: charge is not finite")
        if name in found:
            raise ValueError(f"run {name} appears twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"no charge for runs {missing[:5]}{' and more' if len(missing) > 5 else ''}")
    return found


def contributions(charges, devices, offset, slope_offset=SLOPE_OFFSET, step=STEP_SIGMA):
    """[(device, ps per sigma, sigma V)], largest first, and the root sum of squares in ps.

    charges holds "nominal", "minus", "plus" (runs at offset and offset -+ slope_offset) and one
    run per device parameter, moved by step sigmas. A positive figure moves the zero later.
    """
    slope = (charges["plus"] - charges["minus"]) / (2 * slope_offset)
    if not slope > 0:
        raise ValueError(f"net charge does not rise with the offset (slope {slope:.3g} C/s)")
    rows = []
    for parameter, device, _, sigma in devices:
        moved = -(charges[parameter] - charges["nominal"]) / slope / step
        rows.append((device, moved * 1e12, sigma))
    rows.sort(key=lambda row: (-abs(row[1]), row[0]))
    total = math.sqrt(sum(row[1] ** 2 for row in rows))
    zero = offset - charges["nominal"] / slope
    return rows, total, zero, slope


def groups(rows):
    """Root sum of squares by cell instance (the name before the dot), in ps, largest first."""
    sums = {}
    for device, ps, _ in rows:
        match = re.match(r"^(\w+)\.(\w+)$", device)
        if not match:
            raise ValueError(f"device {device!r} has no cell")
        sums[match.group(1)] = sums.get(match.group(1), 0.0) + ps ** 2
    return sorted(((cell, math.sqrt(total)) for cell, total in sums.items()), key=lambda item: (-item[1], item[0]))


def run(folder, name, text):
    """Write a deck and run ngspice on it; returns its log text."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as handle:
        output = handle.read()
    if result.returncode != 0 or "simulation(s) aborted" in output:
        raise RuntimeError(f"ngspice failed on {name}, see {os.path.join(folder, name + '.log')}")
    return output


def main(arguments):
    header, cells_path, folder = [a for a in arguments if not a.startswith("--")][:3]
    options = dict(a[2:].split("=", 1) for a in arguments if a.startswith("--") and "=" in a)
    vctrl = float(options.get("vctrl", "0.57"))
    offset = float(options.get("offset-ps", "-4")) * 1e-12
    vdd = float(options.get("vdd", "1.2"))
    jobs = int(options.get("jobs", "2"))
    os.makedirs(folder, exist_ok=True)

    # Build the perturbable cells
    # Take the kit's cells that the cells file lacks from the kit's library
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(cells_path) as handle, open(kit) as library:
        netlist, devices = cells(handle.read(), library.read())
    every = list(devices)
    if "devices" in options:
        wanted = options["devices"].split(",")
        devices = [d for d in devices if any(re.search(w, d[1]) for w in wanted)]
    if "skip" in options:
        devices = [d for d in devices if not re.search(options["skip"], d[1])]
    # Load the kit's compact models in the run folder
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
            init.write("osdi '%s'\n" % os.path.join(osdi, name))
    netlist_path = os.path.join(folder, "perturbed.spice")
    with open(netlist_path, "w") as handle:
        handle.write(netlist)
    log(f"{len(devices)} devices, vctrl {vctrl:.4f} V, offset {offset * 1e12:+.1f} ps")

    # Split the runs between the decks, the nominal and slope runs in the first
    runs = [("nominal", offset, None, 0.0), ("minus", offset - SLOPE_OFFSET, None, 0.0),
            ("plus", offset + SLOPE_OFFSET, None, 0.0)]
    runs += [(p, offset, p, STEP_SIGMA * sigma) for p, _, _, sigma in devices]
    # Move a set of gates together by a fixed voltage, such as both inputs of the dump buffer
    together = [p for p, device, _, _ in devices if "together" in options and re.search(options["together"], device)]
    if "together" in options and not together:
        raise ValueError(f"no device matches {options['together']!r}")
    if together:
        runs.append(("together", offset, ",".join(together), TOGETHER_VOLTS))
    shares = [runs[k::jobs] for k in range(jobs)]
    # Count CPU over all decks at once: the decks run side by side, so one deck's span holds the other's
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, folder, f"sources{k}", deck(header, netlist_path, every, share, vdd, vctrl))
                   for k, share in enumerate(shares)]
        results = [f.result() for f in futures]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = "\n".join(results)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    charges = read_charges(output, [r[0] for r in runs])
    rows, total, zero, slope = contributions(charges, devices, offset)

    # Print the largest contributions and the sums by cell
    for device, ps, sigma in rows[:25]:
        print(f"{device:28s} {ps:+8.3f} ps a sigma ({sigma * 1e3:.2f} mV)")
    for cell, ps in groups(rows):
        print(f"group {cell} = {ps:.6g}")
    if together:
        moved = -(charges["together"] - charges["nominal"]) / slope / (TOGETHER_VOLTS * 1e3)
        print(f"together_ps_per_mv = {moved * 1e12:.6g}")
    print(f"zero_offset_ps = {zero * 1e12:.6g}")
    print(f"slope_ua = {slope * 1e6:.6g}")
    print(f"threshold_rss_ps = {total:.6g}")
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pump_sources: {error}", file=sys.stderr)
        sys.exit(1)
