# ----------------------------------------------------------------------------
# pump.py  charge pump currents and lock window bench
# ----------------------------------------------------------------------------
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import measure, spice

BENCH = "pump"
WINDOW_LOW = 0.25
WINDOW_TOP = 0.17
NOMINAL_CODE = 6
REF_PERIOD = 4e-9

# Gate load of the pump's switches on each detector output, 42 PMOS fins on upb
PUMP_GATE_LOAD = "4f"

CLOCK_START = 1.0e-9
WINDOW_START = 15e-12
WINDOW_STEP = 5e-12
WINDOW_CYCLES = 18

# ngspice with the BSIM-CMG models can stop with a time step too small (near
# 1e-24 s) at a point that moves with the step. Such a run is repeated with
# the next step, and the figures come only from a run that finished.
STEPS = ("4p", "3.7p", "4.3p")


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_TOP


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def pump_cases(vdd):
    low, top = window(vdd)
    cases = []
    for code in range(16):
        cases.append((f"up_{code}_mid", code, 0.39, "up"))
        cases.append((f"dn_{code}_mid", code, 0.39, "dn"))
    for code in (0, NOMINAL_CODE, 15):
        for name, volts in (("low", low), ("top", top)):
            cases.append((f"up_{code}_{name}", code, volts, "up"))
            cases.append((f"dn_{code}_{name}", code, volts, "dn"))
    cases.append(("off_up", 15, 0.39, "off_up"))
    cases.append(("off_dn", 15, 0.39, "off_dn"))
    cases.append(("idle_0", 0, 0.39, "idle"))
    cases.append((f"idle_{NOMINAL_CODE}", NOMINAL_CODE, 0.39, "idle"))
    cases.append(("idle_15", 15, 0.39, "idle"))
    return cases


def pump_deck(vdd, cases=None, reference="Ib    ib   0    dc 10u"):
    """Operating points of the pump for CASES, biased by the REFERENCE lines."""
    body = f"""
Vdd   vdd  0    {vdd}
{reference}
Vout  out  0    dc 0.39
Vup   up   0    dc 0
Vupb  upb  0    dc {vdd}
Vdn   dn   0    dc 0
Vdnb  dnb  0    dc {vdd}
Ven   en   0    dc {vdd}
Vc0   icp0 0    dc 0
Vc1   icp1 0    dc 0
Vc2   icp2 0    dc 0
Vc3   icp3 0    dc 0
Xcp   vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 en out cp

* With the pump off its dump and replica nodes float on leakage alone, and at
* -40 C the operating point then fails. A 1 Tohm shunt on every node (0.7 pA)
* settles them.
.options rshunt=1e12
"""
    lines = []
    for name, code, volts, mode in (pump_cases(vdd) if cases is None else cases):
        up = mode in ("up", "off_up")
        dn = mode in ("dn", "off_dn")
        enable = not mode.startswith("off")
        settings = {"vout": volts, "vup": vdd * up, "vupb": vdd * (not up), "vdn": vdd * dn,
                    "vdnb": vdd * (not dn), "ven": vdd * enable}
        settings.update({f"vc{bit}": vdd * value for bit, value in enumerate(code_bits(code))})
        lines += [f"alter {source} dc = {value:.4f}" for source, value in settings.items()]
        lines += ["op", f"let cur = vout#branch", f"let sup = -vdd#branch",
                  f"echo \"{name} = $&cur\"", f"echo \"{name}_supply = $&sup\""]
    return body, "\n".join(lines)


def pump_figures(figures, vdd):
    def up(key):
        return figures[f"up_{key}"] * 1e6

    def dn(key):
        return -figures[f"dn_{key}"] * 1e6

    result = {
        "i_up_min_ua": up("0_mid"),
        "i_dn_min_ua": dn("0_mid"),
        "i_up_max_ua": up("15_mid"),
        "i_dn_max_ua": dn("15_mid"),
    }
    mismatch = []
    for code in (0, NOMINAL_CODE, 15):
        for end in ("low", "top"):
            a, b = up(f"{code}_{end}"), dn(f"{code}_{end}")
            mismatch.append(abs(a - b) / (0.5 * (a + b)) * 100)
    result["mismatch_max_pct"] = measure.worst(mismatch, "max")
    steps = []
    for code in range(15):
        for side in (up, dn):
            steps.append((side(f"{code + 1}_mid") / side(f"{code}_mid") - 1) * 100)
    result["step_min_pct"] = measure.worst(steps, "min")
    result["step_max_pct"] = measure.worst(steps, "max")
    result["i_nominal_ua"] = up(f"{NOMINAL_CODE}_mid")
    result["i_off_na"] = max(abs(figures["off_up"]), abs(figures["off_dn"])) * 1e9
    overhead = []
    for code in (0, 15):
        pumped = (up(f"{code}_mid") + dn(f"{code}_mid")) * 1e-6
        overhead.append((figures[f"idle_{code}_supply"] - pumped) * vdd * 1e6)
    result["power_uw"] = measure.worst(overhead, "max")
    result["supply_nominal_uw"] = (figures[f"idle_{NOMINAL_CODE}_supply"]) * vdd * 1e6
    return result


def clock_driver(name, source):
    return (f"Nd1{name} {name}i {source} vdd vdd pmos_lvt l=20n nfin=4\n"
            f"Nd2{name} {name}i {source} 0 0 nmos_lvt l=20n nfin=4\n"
            f"Nd3{name} {name} {name}i vdd vdd pmos_lvt l=20n nfin=8\n"
            f"Nd4{name} {name} {name}i 0 0 nmos_lvt l=20n nfin=8\n")


def window_errors(sign, start=WINDOW_START, increment=WINDOW_STEP, cycles=WINDOW_CYCLES):
    """Phase error of each cycle: fb runs off frequency, so the error grows by one step a cycle."""
    return [sign * (start + cycle * increment) for cycle in range(cycles)]


def lockwin_deck(vdd, sign, step, start=WINDOW_START, increment=WINDOW_STEP, cycles=WINDOW_CYCLES):
    errors = window_errors(sign, start, increment, cycles)
    loads = "\n".join(f"Cl{index} {net} 0 {PUMP_GATE_LOAD}" for index, net in enumerate(("up", "upb", "dn", "dnb")))
    fb_period = REF_PERIOD + sign * increment
    body = f"""
Vpfd  vpfd 0    pwl(0 0 100p {vdd})
Vwin  vwin 0    pwl(0 0 100p {vdd})
Vdd   vdd  0    pwl(0 0 100p {vdd})
Vr    rs   0    pulse(0 {vdd} {CLOCK_START:.6e} 15p 15p {REF_PERIOD / 2 - 15e-12:.6e} {REF_PERIOD:.6e})
Vf    fs   0    pulse(0 {vdd} {CLOCK_START + errors[0]:.6e} 15p 15p {0.45 * REF_PERIOD:.6e} {fb_period:.6e})
{clock_driver('ref', 'rs')}{clock_driver('fb', 'fs')}
Xpfd  vpfd 0 ref fb up upb dn dnb pfd
Xwin  vwin 0 up dn ref phase_ok lock_win
{loads}
"""
    stop = CLOCK_START + cycles * REF_PERIOD - 0.1e-9
    # The latches have no unique operating point, and at -40 C its search
    # fails, so the supplies ramp up from zero and the first cycle settles.
    control = (f"tran {step} {stop:.6e} uic\n"
               "wrdata lockwin.txt v(ref) v(phase_ok) i(vwin) i(vpfd)\n")
    return body, control, errors


def lockwin_figures(folder, vdd, errors):
    """Phase error at which phase_ok first falls, and the supply power of both blocks."""
    time_, (ref, phase_ok, iwin, ipfd) = spice.read_wrdata(folder / "lockwin.txt", 4)
    level = vdd / 2
    rises = measure.crossings(time_, ref, level, "rise", "ref")
    if rises.size != len(errors):
        raise measure.MeasureError(f"{rises.size} reference edges for {len(errors)} cycles")

    # phase_ok is sampled on the falling edge, so each cycle is read three quarters of a period on
    # The first cycle only settles the latches after the supply ramp
    states = [np.interp(edge + 0.75 * REF_PERIOD, time_, phase_ok) > level for edge in rises]
    picks = [(abs(error), ok) for error, ok in zip(errors, states)][1:]
    if not picks[0][1]:
        raise measure.MeasureError(f"phase_ok is already low at {picks[0][0] * 1e12:.0f} ps")
    drop = next((error for error, ok in picks if not ok), None)
    if drop is None:
        raise measure.MeasureError("phase_ok never fell within the sweep")
    if any(ok for error, ok in picks if error >= drop):
        raise measure.MeasureError("phase_ok rose again beyond the window")
    start, stop = rises[0], rises[-1]
    return drop, {
        "win": measure.average_power(time_, -iwin, vdd, start, stop, "lock_win supply"),
        "pfd": measure.average_power(time_, -ipfd, vdd, start, stop, "pfd supply"),
    }


def run_lockwin(context, sign):
    name = "pump_lockwin_up" if sign > 0 else "pump_lockwin_dn"
    for step in STEPS:
        body, control, errors = lockwin_deck(context.vdd, sign, step)
        try:
            _, folder = spice.run(context, name, body, control)
            return lockwin_figures(folder, context.vdd, errors)
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            print(f"{BENCH}: {name} stopped with a time step too small at {step}, rerun", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    context = spice.Context(corner=args.corner)
    vdd = context.vdd

    body, control = pump_deck(vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        windows = [pool.submit(run_lockwin, context, sign) for sign in (1, -1)]
        currents = pool.submit(spice.run, context, "pump_dc", body, control,
                               expect=[name for name, *_ in pump_cases(vdd)])
        (up_window, up_power), (dn_window, dn_power) = [job.result() for job in windows]
        figures, _ = currents.result()

    result = pump_figures(figures, vdd)
    result["lockwin_window_ps"] = min(up_window, dn_window) * 1e12
    result["lockwin_window_up_ps"] = up_window * 1e12
    result["lockwin_window_dn_ps"] = dn_window * 1e12
    result["lockwin_power_uw"] = max(up_power["win"], dn_power["win"]) * 1e6
    result["pfd_power_uw"] = max(up_power["pfd"], dn_power["pfd"]) * 1e6
    result["cpu_s"] = child_cpu() + time.process_time()
    spice.emit(BENCH, result)


def child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, KeyError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
