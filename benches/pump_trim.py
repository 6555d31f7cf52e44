#!/usr/bin/env python3
# Pump current at each trim code

import math
import os
import re
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402

CODES = range(8)
# Code the fitted model was measured at, and the finger count's scaling: half fixed, an eighth a code
NOMINAL = 4
# vctrl sweep around vmid, as pump_iv
SWEEP = 0.25
SWEEP_STEP = 0.05
# ngspice's notes can split an echoed line in its log, so the currents go to a file of their own
RESULTS = "pump_trim_currents.txt"
LINE = re.compile(r"^trim (\d) (up|dn)_ua (\S+) (\S+) (\S+)$")


def log(message):
    print(f"pump_trim: {message}", file=sys.stderr, flush=True)


def finger_scale(code):
    """Current at code over the nominal code's, by the finger count: 16 fixed fingers and 4 a code."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"icp_trim {code!r} is not 0 to 7")
    return (NOMINAL + code) / (2 * NOMINAL)


def deck(header, netlist, vdd):
    """One up and one down pump; each trim code swept over vctrl around vmid."""
    runs = []
    for code in CODES:
        bits = [(code >> k) & 1 for k in (2, 1, 0)]
        alters = "\n".join(f"alter v_trim{k} dc = {vdd * b:g}" for k, b in zip((2, 1, 0), bits))
        runs.append(f"""{alters}
dc vsweep {-SWEEP} {SWEEP + SWEEP_STEP / 2} {SWEEP_STEP}
let up_ua = -i(vsense_up) * 1e6
let dn_ua = i(vsense_dn) * 1e6
let middle = length(up_ua) / 2 - 0.5
let low = up_ua[0]
let mid = up_ua[middle]
let high = up_ua[length(up_ua) - 1]
echo "trim {code} up_ua $&low $&mid $&high" >> {RESULTS}
let low = dn_ua[0]
let mid = dn_ua[middle]
let high = dn_ua[length(dn_ua) - 1]
echo "trim {code} dn_ua $&low $&mid $&high" >> {RESULTS}
destroy all""")
    body = "\n".join(runs)
    return f"""* Pump current at each trim code
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}
* Hold vctrl at vmid plus the sweep, through 10 Ohm
vmid mid 0 {vdd / 2}
vsweep held mid dc 0
vsense_up held up_side 0
rhold_up up_side vctrl_up 10
vsense_dn held dn_side 0
rhold_dn dn_side vctrl_dn 10
* Drive logic levels and the trim bits through 100 Ohm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 100
rlow low_source low 100
v_trim2 trim2_source 0 0
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0
r_trim2 trim2_source trim2 100
r_trim1 trim1_source trim1 100
r_trim0 trim0_source trim0 100
* Hold up high
xbias_up vdd 0 high nbias_up pbias_up vco_up div_up cp_up out_up bias_cgm
xcp_up vdd 0 high high low low high vctrl_up cp_up nbias_up pbias_up trim2 trim1 trim0 cp
* Hold dn high
xbias_dn vdd 0 high nbias_dn pbias_dn vco_dn div_dn cp_dn out_dn bias_cgm
xcp_dn vdd 0 high low high high low vctrl_dn cp_dn nbias_dn pbias_dn trim2 trim1 trim0 cp
* Load the other V/R outputs with their receiving diodes
xvco_up vco_up vco_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_up out_up out_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_up div_up div_up loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
xvco_dn vco_dn vco_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_dn out_dn out_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_dn div_dn div_dn loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
.control
set num_threads=1
set numdgt=8
{body}
.endc
.end
"""


def read_currents(output):
    """{code: {"up": (low, mid, high), "dn": (...)}} in uA from the deck's lines; every code needs both."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        code, side = int(match.group(1)), match.group(2)
        try:
            values = tuple(float(v) for v in match.groups()[2:])
        except ValueError:
            raise ValueError(f"trim {code} {side}: garbled currents in {line.strip()!r}") from None
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"trim {code} {side}: current {values} is not a positive number")
        if side in found.setdefault(code, {}):
            raise ValueError(f"trim {code} {side} appears twice")
        found[code][side] = values
    for code in CODES:
        for side in ("up", "dn"):
            if side not in found.get(code, {}):
                raise ValueError(f"no {side} current at trim {code}")
    return found


def figures(currents):
    """Icp at vmid, its error against the finger count's scaling of the nominal code, and the
    worst up/down mismatch over the sweep, for each code and worst over the codes."""
    nominal = 0.5 * (currents[NOMINAL]["up"][1] + currents[NOMINAL]["dn"][1])
    result = {}
    worst_scale, worst_mismatch = (0.0, None), (0.0, None)
    for code in CODES:
        up, dn = currents[code]["up"], currents[code]["dn"]
        icp = 0.5 * (up[1] + dn[1])
        error = (icp / (nominal * finger_scale(code)) - 1) * 100
        mismatch = max(200 * abs(u - d) / (u + d) for u, d in zip(up, dn))
        result[f"icp_ua_{code}"] = icp
        result[f"scale_error_pct_{code}"] = error
        result[f"mismatch_pct_{code}"] = mismatch
        if abs(error) > worst_scale[0]:
            worst_scale = (abs(error), code)
        if mismatch > worst_mismatch[0] or worst_mismatch[1] is None:
            worst_mismatch = (mismatch, code)
    result["scale_error_pct"] = worst_scale[0]
    result["scale_error_code"] = NOMINAL if worst_scale[1] is None else worst_scale[1]
    result["mismatch_pct"], result["mismatch_code"] = worst_mismatch
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    log("running codes 0 to 7")
    results = os.path.join(folder, RESULTS)
    if os.path.exists(results):
        os.remove(results)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, output = loop.run_deck(os.path.join(folder, "pump_trim.sp"), os.path.join(folder, "pump_trim.log"),
                                 text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if loop.failed(code, output):
        raise RuntimeError(f"ngspice failed, see {os.path.join(folder, 'pump_trim.log')}")
    with open(results) as handle:
        currents = read_currents(handle.read())
    for trim in CODES:
        log(f"trim {trim}: up {currents[trim]['up'][1]:.2f} uA, down {currents[trim]['dn'][1]:.2f} uA at vmid")
    result = figures(currents)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pump_trim: {error}", file=sys.stderr)
        sys.exit(1)
