# ----------------------------------------------------------------------------
# loop.py  closed loop on transistors from a phase error
# ----------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import measure, spice  # noqa: E402

FREF             = 250e6
NDIV             = 16
PHASE_STEP       = 100e-12
START            = 2e-9
STEP             = 4e-12
SETTLE           = 10e-9
SNAPSHOT         = 3e-9
PROBE_EDGES      = 2
STOP_CYCLES      = 36
CODE_STEP_AFTER  = 1
CODE_STEP_CYCLES = 11
CODE_BITS        = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
MID_CODE         = 64

# Step bound a corner. Above it ngspice stops with a time step too small at
# fast CMOS edges: 4 ps failed at tt at 78 ns and at ss at 55 ns, and 4 and
# 3 ps failed at ff. tt and ss locked at 3 ps with the regulated pump.
STEPS = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}

# preset codes and control voltage a corner, from the vco bench at 4 GHz
# (band and vctrl) and a 14 to 16 MHz crossover with its Kvco (icp)
PRESETS = {
    "tt": {"band": 4,  "icp": 3, "vctrl": 0.388},
    "ss": {"band": 0,  "icp": 5, "vctrl": 0.404},
    "ff": {"band": 15, "icp": 2, "vctrl": 0.404},
}
DIVIDER = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
VECTORS = ("ref", "fbclk", "xpll.ckdiv", "out", "vctrl", "xpll.vreg", "xpll.vdcc",
           "xpll.vref_dcc", "xpll.xdcc.vdp", "xpll.xdcc.vdn", "sarclk") + CODE_BITS
CURRENTS = ("vsup",)


def preset_codes(corner):
    """Band, pump code and control voltage that the loop starts from."""
    if corner not in PRESETS:
        raise SystemExit(f"loop: no preset codes for corner {corner!r}")
    return PRESETS[corner]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(value, width):
    return " ".join({0: "vss", 1: "vdd"}[b] for b in bits(value, width))


def write_command(name):
    columns = [f"v({vector})" for vector in VECTORS] + [f"i({source})" for source in CURRENTS]
    return f"wrdata {name} {' '.join(columns)}"


# settled start

# The corrector's forward path with its input held low and no edge array,
# for the operating point only. With the edge array in, the deck finds no
# operating point, so the array starts from rest in the settling run.
DCC_STATIC = """
.subckt dcc_static vdd vdcc vss in ib_amp ib_edge ib_dcp en
+ c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb
xsplit vdcc vss vss clk clkb dcc_split
xamp   vdcc vss clk clkb vdp vdn ib_amp outp outn duty_amp
xconv  vdcc vss outp outn ckconv level_conv
xbuf   vdd vdcc vss vss out outb outbuf
xdcp   vdd vss out outb ib_dcp en vdp vdn duty_cp
.ends dcc_static
"""

def settle_body(context, preset, operating_point=False):
    """The analog blocks of pll_top under their own instance and net names,
    vctrl held at its preset, the pump off, the divider held, the duty pump
    in its reset state and the code at its reset value. The ring starts from
    n1 low, so it leaves its metastable point at once."""
    pdiv, sdiv = DIVIDER[NDIV]
    code = "\n".join(f"vcode{index} {name} 0 dc {level * context.vdd:g}"
                    for index, (name, level) in enumerate(zip(CODE_BITS, bits(MID_CODE, 7))))
    if operating_point:
        divider, clock = "", "vss"
        corrector = "dcc_static"
    else:
        divider = f"xdiv  vdd vss ckdiv {levels(pdiv, 3)} {levels(sdiv, 2)} vss fbclk divider"
        clock = "ckdcc"
        corrector = "dcc"
    return f"""
{spice.parent("divider")}{spice.parent("dcc")}{DCC_STATIC}
vsup   vdd 0 dc {context.vdd}
vss    vss 0 dc 0
vhold  vctrl 0 dc {preset['vctrl']}
{code}

xbias vdd vss vdd ib_cp ib_reg ib_regdcc ib_preset ib_amp ib_edge ib_dcp
+ vlo vmid vhi vref_dcc bias
xcp   vdd vss vss vdd vss vdd ib_cp {levels(preset['icp'], 4)} vss vctrl cp
xlf   vctrl vc1 vss lf
xpre  vdd vss ib_preset vlo vmid vhi vss vss vc1 preset
xreg  vdd vss vctrl ib_reg vdd vreg reg
xring vreg vss {levels(preset['band'], 4)} n1 n2 n3 ring
xtap  vdd vreg vss n1 n2 n3 ckdiv ckdcc ring_tap
{divider}
xregd vdd vss vref_dcc ib_regdcc vdd vdcc reg_dcc
xdcc  vdd vdcc vss {clock} ib_amp ib_edge ib_dcp vss
+ c0 c1 c2 c3 c4 c5 c6 sarclk cmp_up cmp_dn out outb {corrector}
cload out 0 100f


.options method=trap reltol=1e-3 klu rshunt=1e12
"""


def read_raw(path):
    """Variable names and values of a binary ngspice raw file of real data."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SpiceError(f"{Path(path).name} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = next(int(line.split(":")[1]) for line in header if line.startswith("No. Variables"))
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1] for index in range(count)]
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype=np.float64)
    if data.size == 0 or data.size % count:
        raise spice.SpiceError(f"{Path(path).name} holds {data.size} values for {count} variables")
    return names, data.reshape(-1, count)


def node_values(names, row):
    """Node voltages of one raw-file row by node name."""
    values = {}
    for name, value in zip(names, row):
        name = name.lower()
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        values[name[2:-1] if name.startswith("v(") else name] = float(value)
    return values


def operating_point(context, preset, guess=None, without=()):
    body = settle_body(context, preset, True)
    for instance in without:
        body = re.sub(rf"(?m)^{instance} .*\n(\+.*\n)*", "", body)
    if guess:
        body += ".nodeset\n" + "".join(f"+ v({node})={value:.6g}\n" for node, value in guess.items()
                                         if node not in PORTS)
    _, folder = spice.run(context, "loop_op", body, "op\nset filetype=binary\nwrite op.raw")
    names, data = read_raw(folder / "op.raw")
    return node_values(names, data[-1])


def start_point(context, preset):
    """The operating point of the analog blocks at the corner. Where Newton
    fails on its own, it starts from a guess: the same corner at 25 C, then
    the typical corner. Where that fails too, the point without the pump
    serves, and the pump starts from rest in a settling run four times as
    long, since its bias loops take about 30 ns from rest; last, the
    settling run starts from the first guess itself. The second element
    names the source: 2 for the corner's own operating point, 1 for one
    found from a guess, 0 for the point without the pump or a guess."""
    try:
        return operating_point(context, preset), 2
    except spice.SpiceError as error:
        print(f"# operating point at {context.corner} failed: {str(error).splitlines()[0]}")
    try:
        return operating_point(context, preset, without=("xcp",)), 0
    except spice.SpiceError as error:
        print(f"# operating point at {context.corner} without the pump failed: {str(error).splitlines()[0]}")
    guesses = []
    if context.temp != 25:
        warm = spice.Context(corner=context.corner, temp=25, folder=context.folder / "warm")
        try:
            guesses.append(operating_point(warm, preset))
        except spice.SpiceError as error:
            print(f"# operating point at {context.corner} and 25 C failed: {str(error).splitlines()[0]}")
    typical = spice.Context(corner="tt", folder=context.folder / "typical")
    guesses.append(operating_point(typical, preset_codes("tt")))
    for guess in guesses:
        try:
            return operating_point(context, preset, guess), 1
        except spice.SpiceError as error:
            print(f"# operating point from a guess failed: {str(error).splitlines()[0]}")
    start = dict(guesses[0])
    start["vdd"] = context.vdd
    start["vctrl"] = preset["vctrl"]
    for name, level in zip(CODE_BITS, bits(MID_CODE, 7)):
        start[name] = level * context.vdd
    return start, 0


def settled_state(context, preset):
    """Node voltages at the end of a short run of the analog blocks started
    from their operating point, and the ring tap's frequency over its last
    nanoseconds."""
    start, source = start_point(context, preset)
    start["n1"] = 0.0
    body = settle_body(context, preset) + initial_conditions(start)
    settle = SETTLE if source else 4 * SETTLE
    control = (f"tran {STEP:g} {settle:g} {settle - SNAPSHOT:g} uic\n"
               "set filetype=binary\nwrite settle.raw")
    _, folder = spice.run(context, "loop_settle", body, control)
    names, data = read_raw(folder / "settle.raw")
    keys = [name.lower() for name in names]
    time = data[:, keys.index("time")]
    if time[-1] < settle * 0.999:
        raise spice.SpiceError(f"loop_settle stopped at {time[-1]:g} s")
    ckdiv = data[:, keys.index("v(ckdiv)")]
    ring = measure.frequency(time, ckdiv, context.vdd / 2, time[0], time[-1], "ckdiv")
    drift = {name: float(data[-1, keys.index(f"v({name})")] - data[0, keys.index(f"v({name})")])
             for name in ("vref_dcc", "vdcc", "vreg")}
    return node_values(names, data[-1]), ring, source, drift


# Nets of the settling deck that are ports of pll_top, and so keep their
# names in the loop deck.
PORTS = {"vdd", "vss", "ref", "out", "outb", "start", "fbclk", "sarclk", "cmp_up", "cmp_dn",
         "vctrl"} | set(CODE_BITS)


def initial_conditions(state, prefix="", preset=None):
    """.ic lines of every node of the state, under the loop deck's names when
    prefix is the instance of pll_top. Under uic ngspice charges each
    capacitor from these values with every source at zero, so the supply
    and the driven nets are set too."""
    pairs = []
    for node, value in sorted(state.items()):
        pairs.append((node if node in PORTS else f"{prefix}{node}", value))
    if preset is not None:
        pairs += [("vctrl", preset["vctrl"]), (f"{prefix}vc1", preset["vctrl"])]
        pairs += [(f"d{index}", state[name]) for index, name in enumerate(CODE_BITS)]
    values = dict(pairs)
    lines = [".ic"]
    for node, value in values.items():
        lines.append(f"+ v({node})={value:.6g}")
    return "\n".join(lines) + "\n"


# loop run

def code_drivers(vdd, step_time):
    """Code lines held at the reset code and stepped once to the code below
    it, with the bridge's edges, in place of the SAR."""
    lines = []
    for index, (before, after) in enumerate(zip(bits(MID_CODE, 7), bits(MID_CODE - 1, 7))):
        lines.append(f"vcode{index} d{index} 0 pwl(0 {before * vdd:g} {step_time:.6e} {before * vdd:g} "
                     f"{step_time + 20e-12:.6e} {after * vdd:g})")
    return "\n".join(lines)


def deck_body(context, preset, ref_delay, stop, start_state, code_step=None):
    """The whole deck; the pump starts half a reference cycle after the first
    compared edges, so start-up states of the detector pump no charge. With
    code_step the code lines step from the reset code to the one below at
    that time, and the SAR is left out."""
    vdd = context.vdd
    pump_on = ref_delay + 0.5 / FREF
    pdiv, sdiv = DIVIDER[NDIV]
    vvp = ROOT / "build" / "rtl" / "duty_sar.vvp"
    if code_step is None:
        sar = "xsar vdd vss sarclk rst_n vdd vss cmp_up cmp_dn d0 d1 d2 d3 d4 d5 d6 done duty_sar_cosim"
    else:
        # ngspice lowers trtol to 1 when the deck holds XSPICE parts, so the
        # run without the SAR takes the same and the two runs step alike.
        sar = code_drivers(vdd, code_step) + "\n.options trtol=1"
    return f"""
{spice.parent("divider")}{spice.parent("dcc")}{spice.parent("pll_top")}
.include {ROOT / "benches" / "cosim" / "duty_sar_cosim.sp"}
.param sar_vvp="{vvp}"

* supply and reference through a real source impedance
vsup   vdd 0 dc {vdd}
vss    vss 0 dc 0
vclk   refsrc 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5 / FREF - 20e-12:.4g} {1 / FREF:.4g})
rref   refsrc ref 50

* sequencer outputs held for the run
* The SAR's reset falls just after the start, so the logic sees an edge of
* its asynchronous reset and drives the reset code from the first steps.
vstart start 0 pwl(0 0 {START} 0 {START + 20e-12:.4g} {vdd})
vrst   rst_n 0 pwl(0 {vdd} 1p {vdd} 21p 0 {START} 0 {START + 20e-12:.4g} {vdd})
vpump  pump_en 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 20e-12:.6e} {vdd})

xpll vdd vss ref out outb vdd vdd pump_en vdd start vss vss
+ {levels(preset['band'], 4)} {levels(preset['icp'], 4)} {levels(pdiv, 3)} {levels(sdiv, 2)}
+ c0 c1 c2 c3 c4 c5 c6
+ fbclk sarclk phase_ok cmp_up cmp_dn vctrl pll_top
cload out 0 100f

* duty SAR through the co-simulation bridge, code lines through driver impedance
{sar}
rc0 d0 c0 1k
rc1 d1 c1 1k
rc2 d2 c2 1k
rc3 d3 c3 1k
rc4 d4 c4 1k
rc5 d5 c5 1k
rc6 d6 c6 1k

{initial_conditions(start_state, "xpll.", preset)}
.options method=trap reltol=1e-3 klu rshunt=1e12
"""


def run_loop(context, name, body, stop, extra=""):
    control = (f"tran {STEP:g} {stop:.6g} uic\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"{write_command('loop.txt')}\n{extra}")
    figures, folder = spice.run(context, name, body, control, expect=["sim_stop"], timeout=14400)
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{name}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    return figures, folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=STOP_CYCLES)
    parser.add_argument("--no-code-step", action="store_true",
                        help="leave out the comparison run of one code step")
    args = parser.parse_args()

    vvp = ROOT / "build" / "rtl" / "duty_sar.vvp"
    if not vvp.exists():
        sys.exit(f"loop: {vvp.relative_to(ROOT)} is missing; run make rtl")
    context = spice.Context(corner=args.corner)
    preset = preset_codes(context.corner)
    half = context.vdd / 2
    global STEP
    STEP = STEPS.get(context.corner, STEP)

    state, ring, source, drift = settled_state(context, preset)
    print(f"# settled: ring {ring * 1e-9:.4f} GHz, vreg {state['vreg']:.4f} V, "
          f"vdcc {state['vdcc']:.4f} V, vref_dcc {state['vref_dcc']:.4f} V")
    print("# drift over the last " + f"{SNAPSHOT * 1e9:g} ns of settling: "
          + ", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in drift.items()))

    # first divided edge after start, with the reference held off, waited
    # for over a count of divided periods at the settled ring frequency
    probe_stop = START + PROBE_EDGES * NDIV / ring
    probe, _ = run_loop(context, "loop_probe", deck_body(context, preset, 1e-6, probe_stop, state),
                        probe_stop,
                        f"meas tran tfb when v(fbclk)={half} rise=1 td={START:g}\n"
                        "echo \"probe.tfb = $&tfb\"")
    if "probe.tfb" not in probe:
        raise spice.SpiceError(f"loop_probe: no divided edge within {PROBE_EDGES} divided periods")
    ref_delay = probe["probe.tfb"] - PHASE_STEP

    stop = ref_delay + args.cycles / FREF
    _, folder = run_loop(context, "loop_run", deck_body(context, preset, ref_delay, stop, state), stop)
    time, waves = spice.read_wrdata(folder / "loop.txt", len(VECTORS) + len(CURRENTS))
    named = dict(zip(VECTORS + CURRENTS, waves))
    figures = analyse(time, named["ref"], named["fbclk"], named["xpll.ckdiv"], named["out"],
                      named["vctrl"], named["vsup"], context.vdd)
    figures.update(supplies(time, named))
    figures["start_source"] = source
    figures["settle_ring_ghz"] = ring * 1e-9
    figures["run_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.emit("loop", figures)
    if args.no_code_step:
        print("# the code-step comparison was not run")
        spice.emit("loop cpu", {"cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime})
        return

    # the same start with the code stepped once from the reset code, against
    # the loop run while its SAR still holds the reset code
    step_time = ref_delay + CODE_STEP_AFTER / FREF
    step_stop = step_time + CODE_STEP_CYCLES / FREF
    _, step_folder = run_loop(context, "loop_code_step",
                              deck_body(context, preset, ref_delay, step_stop, state, step_time), step_stop)
    step_time_axis, step_waves = spice.read_wrdata(step_folder / "loop.txt", len(VECTORS) + len(CURRENTS))
    stepped = dict(zip(VECTORS + CURRENTS, step_waves))
    figures = code_step_effect(time, named, step_time_axis, stepped, step_time, step_stop, context.vdd)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.emit("loop code step", figures)


def code_value(levels, vdd):
    return int(sum(int(level > vdd / 2) << index for index, level in enumerate(levels)))


def code_step_effect(time, held, step_axis, stepped, step_time, stop, vdd):
    """Largest shift of the divided edges that the code step caused, against
    the run that held the code, and the largest shift before the step."""
    half = vdd / 2
    codes = np.array([code_value([held[name][index] for name in CODE_BITS], vdd)
                      for index in np.nonzero(time <= stop)[0]])
    if codes.size == 0 or np.any(codes[time[:codes.size] > START] != MID_CODE):
        raise measure.MeasureError("the SAR left the reset code inside the code-step window")
    first = measure.crossings(time, held["fbclk"], half, "rise", "fbclk")
    second = measure.crossings(step_axis, stepped["fbclk"], half, "rise", "fbclk")
    first = first[first <= stop]
    second = second[second <= stop]
    if first.size != second.size or first.size < 3:
        raise measure.MeasureError(f"{first.size} and {second.size} divided edges in the two runs")
    shift = second - first
    after = shift[first > step_time]
    before = shift[first <= step_time]
    if after.size < 3:
        raise measure.MeasureError(f"only {after.size} divided edges after the code step")
    for edge, value in zip(first, shift):
        print(f"# code step {edge * 1e9:8.2f} ns  {value * 1e12:8.3f} ps")
    return {
        "code_step_phase_ps": float(np.max(np.abs(after))) * 1e12,
        "code_step_floor_ps": float(np.max(np.abs(before))) * 1e12 if before.size else 0.0,
    }


def supplies(time, named):
    return {
        "vreg_start_v": float(named["xpll.vreg"][0]),
        "vreg_end_v": float(named["xpll.vreg"][-1]),
        "vdcc_start_v": float(named["xpll.vdcc"][0]),
        "vdcc_end_v": float(named["xpll.vdcc"][-1]),
        "vdcc_min_v": float(named["xpll.vdcc"].min()),
    }


def lost_edges(ring_edges, out_edges, start, stop):
    """Ring edges in the window that out did not follow, and out edges that
    no ring edge caused, counted from the gaps between out edges in ring
    periods. A slow drift of the corrector's delay moves no count."""
    ring = np.asarray(ring_edges, dtype=float)
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < 3:
        raise measure.MeasureError(f"only {ring.size} ring edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(ring)))
    out = np.asarray(out_edges, dtype=float)
    out = out[(out >= start) & (out <= stop)]
    if out.size == 0:
        return ring.size, 0
    slots = np.round(np.diff(out) / period).astype(int)
    missing = int(np.sum(np.clip(slots - 1, 0, None)))
    missing += int((out[0] - start) // period) + int((stop - out[-1]) // period)
    extra = int(np.count_nonzero(slots == 0))
    return missing, extra


def analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, vdd):
    """Figures over the last ten reference cycles of a loop run, and the
    edges that out lost over the whole run.

    The frequency error is taken on the ring tap's clock, ahead of the
    corrector, because a code step of the duty SAR moves the edges of out by
    a few ps and would read as a frequency error.
    """
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise", "ref")
    fb_edges = measure.crossings(time, fbclk, half, "rise", "fbclk")
    errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    if errors.size < 20:
        raise measure.MeasureError(f"only {errors.size} reference cycles were compared")
    for edge, error in zip(ref_edges, errors):
        print(f"# {edge * 1e9:8.2f} ns  {error * 1e12:9.2f} ps")

    window_start = ref_edges[-11]
    window_stop = ref_edges[-1]
    ring_edges = measure.crossings(time, ckdiv, half, "rise", "ckdiv")
    out_edges = measure.crossings(time, out, half, "rise", "out")
    missing, extra = lost_edges(ring_edges, out_edges, START, time[-1])
    f_ring = measure.frequency(time, ckdiv, half, window_start, window_stop, "ckdiv")
    figures = {
        "initial_phase_ps": errors[0] * 1e12,
        "lock_phase_ps": float(max(abs(errors[-10:]))) * 1e12,
        "lock_freq_ppm": abs(f_ring / (NDIV * FREF) - 1) * 1e6,
        "out_missing_edges": missing,
        "out_extra_edges": extra,
        "power_mw": -measure.average_power(time, supply, vdd, window_start, window_stop) * 1e3,
        "vctrl_v": float(vctrl[-1]),
    }

    # A corrector that loses the output must not hide the loop's figures;
    # out_missing_edges reports it and duty is then not given.
    if missing == 0 and extra == 0:
        f_out = measure.frequency(time, out, half, window_start, window_stop, "out")
        figures["out_freq_ppm"] = abs(f_out / (NDIV * FREF) - 1) * 1e6
        figures["duty_pct"] = measure.duty(time, out, half, window_start, window_stop, "out") * 100
    else:
        print(f"# out lost {missing} and added {extra} edges over the run")
    return figures


if __name__ == "__main__":
    main()
