# ----------------------------------------------------------------------------
# loop.py  closed loop on transistors from a phase error
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import copy
import importlib.util
import re
import resource
import sys
import time as time_module
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import characterise, measure, spice  # noqa: E402
from model.loop import ModelError, SampledLoop, lock_vctrl  # noqa: E402

FREF             = 250e6
NDIV             = 16
PHASE_STEP       = 100e-12
START            = 2e-9
STEP             = 4e-12
SETTLE           = 16e-9
SNAPSHOT         = 3e-9

# The settling run enables the duty pump once the ring and the forward path
# run, and goes on until the trim pair has settled at the mid code, so the
# loop run starts the fast path where the SAR's first decision finds it.
DCP_ON           = 4e-9
PROBE_PERIODS    = 2.6
MODEL_EDGES      = 10
CODE_STEP_AFTER  = 1
CODE_STEP_CYCLES = 11
CODE_BITS        = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
MID_CODE         = 64
SAR_VVP          = ROOT / "build" / "rtl" / "duty_sar.vvp"

# Step bounds a corner, tried in turn. A larger bound ends in a time step
# too small where the kit's gate current turns a Newton step into NaN at a
# fast edge: 4.7 ps stopped the settling run at tt and ff, and 3 ps stopped
# the ff runs within 2 to 15 ns, while 4.7 ps ran at ss and 2 ps at ff.
STEPS = {"tt": (3e-12, 2e-12), "ss": (4.7e-12, 3e-12), "ff": (2e-12,)}
STEP_FAILURE = "Timestep too small"

# Reference cycles a corner. At tt and ss the transistor loop settles to its
# static phase offset by the ninth compared edge. At ff the settling run
# with the behavioural oscillator undershoots by 15.6 ps, as the model
# does, and its tail still ran 106 ppm over cycles 20 to 29.
CYCLES = {"tt": 18, "ss": 20, "ff": 40}

# Corners whose whole settling run takes over 30 CPU-minutes, where the two
# runs of the specification serve in its place: a settling run with the
# oscillator and divider behavioural, fitted to the corner's tuning curve,
# and a short run of the whole transistor deck started in lock. At ff the
# whole run took 52 CPU-minutes at the 2 ps bound over 30 reference cycles.
TWO_RUNS       = ("ff",)
LOCKED_STEP    = 20e-12
SETTLING_STEP  = 3e-12      # 5 ps stopped the settling run at ff after 44.7 ns
LOCKED_CYCLES  = 11
CURVE_POINTS   = 61
SETTLING_PROBE = 3

# ngspice lowers trtol to 1 in a deck with XSPICE parts. The loop keeps the
# default of the block benches, which the model's figures come from.
TRTOL = 7

DIVIDER = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
VECTORS = ("ref", "fbclk", "xpll.ckdiv", "out", "vctrl", "xpll.vreg", "xpll.vdcc",
           "xpll.vref_dcc", "xpll.xdcc.vdp", "xpll.xdcc.vdn", "sarclk", "dcc_lost") + CODE_BITS
CURRENTS = ("vsup",)


def bench_module(name):
    """Another bench script as a module, loaded when first needed."""
    path = ROOT / "benches" / f"{name}.py"
    if not path.exists():
        raise ModelError(f"benches/{name}.py is missing")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_bench():
    return bench_module("logic")


def model_presets(context):
    """The corner's block figures, and the band, pump code and control
    voltage that the logic reaches against the model built from them."""
    model_context = copy.copy(context)
    model_context.folder = context.folder / "model"
    model_context.folder.mkdir(parents=True, exist_ok=True)
    parameters, _ = characterise.characterise(model_context)
    path = model_context.folder / "parameters.json"
    parameters.to_json(path)
    start = logic_bench().cold_start(str(path), NDIV, str(model_context.folder / "cold_start"))
    band, icp = int(start["band"]), int(start["icp"])
    return parameters, {"band": band, "icp": icp, "vctrl": lock_vctrl(parameters, band, NDIV)}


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
# operating point, so the array's switched nodes start from rest in the
# settling run. The ramp bias does not: its mirror gate carries 1 pF and
# settles over tens of ns from rest (ibr still moved 33 mV over the last
# 3 ns of a 10 ns settling run at ff), so a group of its own holds the edge
# bias with its switched capacitor as the mean conductance f*(Cs + qa) from vdcc,
# and the array's bias diode alone. With the forward path, that point
# failed at tt.
DCC_STATIC = """
.subckt dcc_static vdd vdcc vss in ib_amp ib_edge ib_dcp en
+ c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb lost
xsplit vdcc vss vss clk clkb dcc_split
xamp   vdcc vss clk clkb vdp vdn ib_amp outp outn duty_amp
xconv  vdcc vss outp outn ckconv level_conv
xbuf   vdd vdcc vss vss out outb outbuf
xdcp   vdd vss out outb ib_dcp en vdp vdn duty_cp
.ends dcc_static

.subckt ramp_static vdd vdcc vss in ib_amp ib_edge ib_dcp en
+ c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb lost
xebias vdcc vss vss ib_edge ibr edge_bias_static
xedge  vdcc ibr edge_diode
.ends ramp_static
"""
SWITCHES = ("Ns_p", "Ns_n", "Cs ", "Cw_a ", "Nk1_", "Nk2_", "Cw_ckb ", "Cw_ckd ")


def subckt_lines(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
    if not match:
        raise spice.SpiceError(f"circuits/{cell}.sp holds no subcircuit {cell}")
    return match.group(0).splitlines()


def static_bias(frequency):
    """The edge bias with its switched capacitor and clock buffer replaced by
    a resistor of 1/(f*(Cs + qa)), where qa is the charge that node a carries
    beyond Cs (measured by the edge_bias bench), and the edge array's bias
    diode, for the operating point only."""
    lines = subckt_lines("edge_bias")
    devices = {line.split()[0]: line for line in lines if line and not line.startswith(("*", "."))}
    if any(name not in devices for name in ("Ns_p", "Ns_n", "Cs")):
        raise spice.SpiceError("edge_bias has no switched capacitor Ns_p, Ns_n and Cs")
    value = re.search(r"\{(.*)\}", devices["Cs"].split("$")[0])
    if not value:
        raise spice.SpiceError("edge_bias: the value of Cs is not an expression")
    kept = [line for line in lines[1:-1] if not line.startswith(SWITCHES)]
    charge = bench_module("edge_bias").CHARGE_A
    resistor = f"Rsc vdcc x {{1/({frequency:.6g}*({value.group(1)}+{charge * 1e15:g}f))}}"
    diode = [line for line in subckt_lines("edge_array") if line.startswith(("Nbd1", "Nbd2"))]
    if len(diode) != 2:
        raise spice.SpiceError("edge_array has no bias diode Nbd1 and Nbd2")
    return ("\n.subckt edge_bias_static vdcc vss ck ib ibr\n" + "\n".join(kept + [resistor])
            + "\n.ends edge_bias_static\n"
            + "\n.subckt edge_diode vdcc ib\n" + "\n".join(diode) + "\n.ends edge_diode\n")

def settle_body(context, preset, operating_point=False, ramp=False):
    """The analog blocks of pll_top under their own instance and net names,
    vctrl held at its preset, the pump off, the divider held, the duty pump
    in its reset state until DCP_ON and the code at its reset value. The ring
    starts from n1 low, so it leaves its metastable point at once."""
    pdiv, sdiv = DIVIDER[NDIV]
    code = "\n".join(f"vcode{index} {name} 0 dc {level * context.vdd:g}"
                    for index, (name, level) in enumerate(zip(CODE_BITS, bits(MID_CODE, 7))))
    if operating_point:
        divider, clock, enable = "", "vss", ""
        corrector = "ramp_static" if ramp else "dcc_static"
    else:
        divider = f"xdiv  vdd vss ckdiv {levels(pdiv, 3)} {levels(sdiv, 2)} vss fbclk divider"
        clock = "ckdcc"
        corrector = "dcc"
        enable = f"vdcp  dcp_en 0 pwl(0 0 {DCP_ON:.6e} 0 {DCP_ON + 20e-12:.6e} {context.vdd:g})"
    return f"""
{spice.parent("divider")}{spice.parent("dcc")}{DCC_STATIC}{static_bias(NDIV * FREF)}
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
xdcc  vdd vdcc vss {clock} ib_amp ib_edge ib_dcp {"dcp_en" if enable else "vss"}
+ c0 c1 c2 c3 c4 c5 c6 sarclk cmp_up cmp_dn out outb dcc_lost {corrector}
cload out 0 100f
{enable}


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


# Instances of each group whose operating point is solved alone. The whole
# deck, or the pump with the corrector, has no operating point at tt or ff:
# gmin and source stepping fail and the transient fallback stops with a time
# step too small. vctrl is held and the corrector's clock is tied low, so the
# groups meet only at the bias lines, and each bias line takes its value from
# the group that loads it.
GROUPS = {
    "oscillator": ("xbias", "xreg", "xring", "xtap"),
    "pump":       ("xbias", "xcp", "xlf", "xpre"),
    "corrector":  ("xbias", "xregd", "xdcc"),
    "ramp":       ("xbias", "xdcc"),
}
RAMP_NODES = ("xdcc.xebias.", "xdcc.ibr", "xdcc.xedge.")
OWNED = {
    "pump":      ("ib_cp", "ib_preset", "vlo", "vmid", "vhi", "vc1"),
    "corrector": ("ib_regdcc", "ib_amp", "ib_edge", "ib_dcp", "vref_dcc"),
}
INSTANCES = ("xbias", "xcp", "xlf", "xpre", "xreg", "xring", "xtap", "xregd", "xdcc")

# The ramp bias's servo holds x at a third of vdcc, about 0.18 V, with the
# sink's gate and the array's diode near 0.25 V.
RAMP_BIAS = (".nodeset v(xdcc.xebias.x)=0.18 v(xdcc.xebias.vr)=0.18 v(xdcc.xebias.g)=0.25 "
             "v(xdcc.xebias.dx)=0.25 v(xdcc.ibr)=0.25\n")

# Newton aids, tried in turn until a group's operating point converges. The
# preset buffer's disabled stage leaves nodes between two off devices, where
# Newton fails at ff unless each node sees 1 nS; the transient keeps rshunt
# at 1e12. The converter's latch may need leading to the state that its
# input, tied low, sets.
AIDS = {
    "oscillator": ("",),
    "pump":       (".options rshunt=1e9\n", ""),
    "corrector":  (".nodeset v(xdcc.xconv.x)={latch:.3g} v(xdcc.xconv.y)=0\n", ""),
    "ramp":       ("", RAMP_BIAS),
}


def operating_point(context, preset, group, held="", tag="loop_op"):
    body = settle_body(context, preset, True, group == "ramp") + held
    for instance in INSTANCES:
        if instance not in GROUPS[group]:
            body = re.sub(rf"(?m)^{instance} .*\n(\+.*\n)*", "", body)
    failures = []
    for index, aid in enumerate(AIDS[group]):
        try:
            _, folder = spice.run(context, f"{tag}_{group}{index}", body + aid.format(latch=0.78 * context.vdd),
                                  "op\nset filetype=binary\nwrite op.raw")
        except spice.SpiceError as error:
            failures.append(str(error).splitlines()[0])
            continue
        names, data = read_raw(folder / "op.raw")
        return node_values(names, data[-1])
    raise spice.SpiceError(f"no operating point of the {group}: " + "; ".join(failures))


def start_point(context, preset):
    """The analog blocks' node voltages from the operating points of the
    groups, each bias line from the group that loads it."""
    points = {group: operating_point(context, preset, group) for group in GROUPS if group != "ramp"}

    # The ramp bias's diode and reference follow vdcc, so its group runs at
    # the corrector's vdcc.
    points["ramp"] = operating_point(context, preset, "ramp",
                                     f"vheld vdcc 0 dc {points['corrector']['vdcc']:.6g}\n")
    start = dict(points["oscillator"])
    for group in ("pump", "corrector"):
        for node, value in points[group].items():
            if node not in start or node in OWNED[group] or node.split(".")[0] in GROUPS[group][1:]:
                start[node] = value
    start.update({node: value for node, value in points["ramp"].items() if node.startswith(RAMP_NODES)})
    for name, level in zip(CODE_BITS, bits(MID_CODE, 7)):
        start[name] = level * context.vdd
    return start


def settled_state(context, preset):
    """Node voltages at the end of a short run of the analog blocks started
    from the groups' operating points, and the ring tap's frequency over its
    last nanoseconds."""
    start = start_point(context, preset)
    start["n1"] = 0.0
    # The array's register and load strobe start holding the mid code, with
    # sarclk high; from rest the register would settle to any code.
    start.update(bench_module("edge").register_levels("xdcc.xedge", MID_CODE, start["vdcc"]))
    body = settle_body(context, preset) + initial_conditions(start)
    control = (f"tran {STEP:g} {SETTLE:g} {SETTLE - SNAPSHOT:g} uic\n"
               "set filetype=binary\nwrite settle.raw")
    _, folder = spice.run(context, "loop_settle", body, control)
    names, data = read_raw(folder / "settle.raw")
    keys = [name.lower() for name in names]
    time = data[:, keys.index("time")]
    if time[-1] < SETTLE * 0.999:
        raise spice.SpiceError(f"loop_settle stopped at {time[-1]:g} s")
    ckdiv = data[:, keys.index("v(ckdiv)")]
    ring = measure.frequency(time, ckdiv, context.vdd / 2, time[0], time[-1], "ckdiv")
    drift = {name: float(data[-1, keys.index(f"v({name})")] - data[0, keys.index(f"v({name})")])
             for name in ("vref_dcc", "vdcc", "vreg", "vc1", "xdcc.ibr", "xdcc.xebias.g", "xdcc.vdp", "xdcc.vdn")
             if f"v({name})" in keys}
    return node_values(names, data[-1]), ring, drift


# Nets of the settling deck that are ports of pll_top, and so keep their
# names in the loop deck.
PORTS = {"vdd", "vss", "ref", "out", "outb", "start", "fbclk", "sarclk", "cmp_up", "cmp_dn",
         "dcc_lost", "vctrl"} | set(CODE_BITS)


def initial_conditions(state, prefix="", preset=None):
    """.ic lines of every node of the state, under the loop deck's names when
    prefix is the instance of pll_top. Under uic ngspice charges each
    capacitor from these values with every source at zero, so the supply
    and the driven nets are set too. The devices' internal drain nodes
    cannot be named in .ic and start at 0 V."""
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
    if code_step is None:
        sar = ("xsar vdd vss sarclk rst_n vdd vss cmp_up cmp_dn dcc_lost d0 d1 d2 d3 d4 d5 d6 done lost_seen "
               "duty_sar_cosim")
    else:
        sar = code_drivers(vdd, code_step)
    return f"""
{spice.parent("divider")}{spice.parent("dcc")}{spice.parent("pll_top")}
.include {ROOT / "benches" / "cosim" / "duty_sar_cosim.sp"}
.param sar_vvp="{SAR_VVP.name}"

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
+ fbclk sarclk phase_ok cmp_up cmp_dn dcc_lost vctrl pll_top
cload out 0 100f

* duty SAR through the co-simulation bridge, code lines through the logic's
* driver and the code bus wire
* The bridge outputs 0 for its first picoseconds whatever the logic holds,
* and the bus wire holds each line's settled level through them.
rc0 d0 c0 1k
cb0 c0 0 {{10f*cspread}}
rc1 d1 c1 1k
cb1 c1 0 {{10f*cspread}}
rc2 d2 c2 1k
cb2 c2 0 {{10f*cspread}}
rc3 d3 c3 1k
cb3 c3 0 {{10f*cspread}}
rc4 d4 c4 1k
cb4 c4 0 {{10f*cspread}}
rc5 d5 c5 1k
cb5 c5 0 {{10f*cspread}}
rc6 d6 c6 1k
cb6 c6 0 {{10f*cspread}}
{sar}

{initial_conditions(start_state, "xpll.", preset)}
.options method=trap reltol=1e-3 klu rshunt=1e12
"""


def run_loop(context, name, body, stop, extra=""):
    control = (f"set xtrtol={TRTOL}\ntran {STEP:g} {stop:.6g} uic\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               f"{write_command('loop.txt')}\n{extra}")
    spice.staged(context, name, SAR_VVP)
    figures, folder = spice.run(context, name, body, control, expect=["sim_stop"], timeout=14400)
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"{name}: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    return figures, folder


def probe_ring(path, first_edge, level):
    """Ring frequency of the probe on the ring tap's clock from its first
    divided edge to its end. The divider's first period follows its start,
    which need not be a whole count of ring periods."""
    time, waves = spice.read_wrdata(path, len(VECTORS) + len(CURRENTS))
    ckdiv = dict(zip(VECTORS, waves))["xpll.ckdiv"]
    if time[-1] - first_edge < 0.5 / FREF:
        raise measure.MeasureError(f"the probe ends {(time[-1] - first_edge) * 1e9:.3g} ns after its first divided edge")
    return measure.frequency(time, ckdiv, level, first_edge, time[-1], "ckdiv")


def secant_start(preset, probe_start, settled, probed, kvco):
    """Control level for the loop run from the settled and probed ring
    frequencies at two levels, with the model's gain where the two levels
    are too close to tell, or where the secant falls outside a third to
    three times the model's gain."""
    target = NDIV * FREF
    for name, value in (("settled", settled), ("probed", probed), ("gain", kvco)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the {name} ring figure {value!r} is not a positive number")
    move = probe_start["vctrl"] - preset["vctrl"]
    gain = kvco
    if abs(move) > 1e-5:
        secant = (probed - settled) / move
        if kvco / 3 <= secant <= 3 * kvco:
            gain = secant
    return dict(probe_start, vctrl=probe_start["vctrl"] + (target - probed) / gain), probed


def drift_frequency(errors):
    """Ring frequency over the first compared cycle, which the pump does not
    see: a ring fast by a share d moves fbclk earlier by d periods of the
    reference in that cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors[:2])):
        raise measure.MeasureError("the first cycle needs two finite phase errors")
    return NDIV * FREF * (1 - (errors[1] - errors[0]) * FREF)


def start_level(parameters, band, frequency):
    """Control level at which the model's ring runs at the frequency that the
    transistor ring settled to, so both loops start from the same
    frequency as well as the same phase."""
    low, high = parameters.window
    levels = np.linspace(low, high, 2401)
    curve = np.array([parameters.frequency(band, level) for level in levels])
    if np.any(np.diff(curve) <= 0) or not curve[0] <= frequency <= curve[-1]:
        raise ModelError(f"band {band} of the model does not reach {frequency / 1e9:.4f} GHz inside the window")
    return float(np.interp(frequency, curve, levels))


def model_response(parameters, preset, errors, ring):
    """Phase errors of the z-domain model at each reference edge, started as
    the transistor run starts: the first compared edge at its measured
    error, the ring at its settled frequency, and the pump off until just
    after that edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MODEL_EDGES or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"the model comparison needs {MODEL_EDGES} finite phase errors, "
                                   f"not {errors.size}")
    level = start_level(parameters, preset["band"], ring)
    loop = SampledLoop(parameters, NDIV, preset["band"], preset["icp"], level, phase=float(errors[0]))
    loop.pump_en = False
    response = []
    for index in range(len(errors)):
        result = loop.cycle()
        if result.phase_error is None:
            raise ModelError(f"the model compared no edges at reference edge {index}")
        response.append(result.phase_error)
        loop.pump_en = True
    return np.array(response)


def agreement(parameters, preset, errors, ring):
    """Model against transistor phase errors, edge by edge, in percent of the step."""
    response = model_response(parameters, preset, errors, ring)
    for index, (transistor, model) in enumerate(zip(errors, response)):
        print(f"# edge {index:3d}  transistor {transistor * 1e12:8.2f} ps  model {model * 1e12:8.2f} ps")
    return {"model_error_pct": measure.model_error_pct(errors, response, PHASE_STEP),
            "model_initial_ps": float(response[0]) * 1e12}


def transistor_runs(context, parameters, preset, cycles, model_cpu, phase_step=PHASE_STEP):
    """Settling run, probe and loop run at the bound STEP, and the loop's
    figures."""
    half = context.vdd / 2
    state, ring, drift = settled_state(context, preset)
    print(f"# settled: ring {ring * 1e-9:.4f} GHz, vreg {state['vreg']:.4f} V, "
          f"vdcc {state['vdcc']:.4f} V, vref_dcc {state['vref_dcc']:.4f} V")
    print("# drift over the last " + f"{SNAPSHOT * 1e9:g} ns of settling: "
          + ", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in drift.items()))

    # The settled ring runs a few MHz off the model's curve at the preset.
    # vctrl and vc1 start moved by that error over the model's gain, and
    # the probe's two divided edges give the ring's answer to that move, so
    # a second move by the secant brings the loop run near zero frequency
    # error: the run is then a phase step.
    kvco = parameters.kvco(preset["band"], preset["vctrl"])
    probe_start = dict(preset, vctrl=preset["vctrl"] + (NDIV * FREF - ring) / kvco)
    probe_stop = START + PROBE_PERIODS * NDIV / ring
    probe, probe_folder = run_loop(context, "loop_probe", deck_body(context, probe_start, 1e-6, probe_stop, state),
                                   probe_stop,
                                   f"meas tran tfb when v(fbclk)={half} rise=1 td={START:g}\n"
                                   "echo \"probe.tfb = $&tfb\"")
    if "probe.tfb" not in probe:
        raise spice.SpiceError(f"loop_probe: no divided edge within {PROBE_PERIODS} divided periods")
    probed = probe_ring(probe_folder / "loop.txt", probe["probe.tfb"], half)
    start, probed = secant_start(preset, probe_start, ring, probed, kvco)
    print(f"# start: vctrl {probe_start['vctrl']:.5f} V gave {probed * 1e-9:.5f} GHz, loop from {start['vctrl']:.5f} V")
    ref_delay = probe["probe.tfb"] - phase_step

    stop = ref_delay + cycles / FREF
    _, folder = run_loop(context, "loop_run", deck_body(context, start, ref_delay, stop, state), stop)
    time, waves = spice.read_wrdata(folder / "loop.txt", len(VECTORS) + len(CURRENTS))
    named = dict(zip(VECTORS + CURRENTS, waves))
    codes = np.array([code_value(levels, context.vdd) for levels in zip(*(named[name] for name in CODE_BITS))])
    figures, errors = analyse(time, named["ref"], named["fbclk"], named["xpll.ckdiv"], named["out"],
                              named["vctrl"], named["vsup"], context.vdd, min(15, cycles), codes)
    figures.update(supplies(time, named))
    figures["lost_flag_periods"] = flagged_periods(time, named["dcc_lost"], named["sarclk"], context.vdd)
    figures.update({f"preset_{key}": value for key, value in preset.items()})
    figures["start_vctrl_v"] = start["vctrl"]
    figures["probe_ring_ghz"] = probed * 1e-9
    figures["settle_ring_ghz"] = ring * 1e-9
    figures["model_cpu_s"] = model_cpu
    figures["run_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - model_cpu
    return figures, errors, start, named, state, ref_delay, time


# settling run of the two-run form

def behavioural_body(context, parameters, preset, ref_delay, points):
    """Bias, detector, lock window, pump, filter and preset on transistors,
    started from the pump group's operating point, with the ring and its
    regulator as a behavioural oscillator on the corner's tuning curve of
    the band behind the regulator's pole, and the divider behavioural."""
    vdd = context.vdd
    band = preset["band"]
    low, high = parameters.window
    controls = np.linspace(low, high, CURVE_POINTS)
    frequencies = [parameters.frequency(band, level) for level in controls]
    pump_on = ref_delay + 0.5 / FREF
    pole = 1 / (2 * np.pi * parameters.reg_pole * 1e3)
    start = dict(points, vctrl=preset["vctrl"], vc1=preset["vctrl"], vreg=preset["vctrl"])
    return f"""
vsup   vdd 0 dc {vdd}
vss    vss 0 dc 0
vclk   refsrc 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5 / FREF - 20e-12:.4g} {1 / FREF:.4g})
rref   refsrc ref 50
vpump  pump_en 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 20e-12:.6e} {vdd})

xbias vdd vss vdd ib_cp ib_reg ib_regdcc ib_preset ib_amp ib_edge ib_dcp
+ vlo vmid vhi vref_dcc bias
xpfd  vdd vss ref fbclk up upb dn dnb pfd
xlock vdd vss up dn ref phase_ok lock_win
xcp   vdd vss up upb dn dnb ib_cp {levels(preset['icp'], 4)} pump_en vctrl cp
xlf   vctrl vc1 vss lf
xpre  vdd vss ib_preset vlo vmid vhi vss vss vc1 preset

* behavioural regulator pole, oscillator and divider
ereg  vrb 0 vctrl 0 1
rreg  vrb vreg 1k
creg  vreg 0 {pole:.6g}
aosc  vreg ckring osc
.model osc d_osc(cntl_array=[{" ".join(f"{level:.6g}" for level in controls)}]
+ freq_array=[{" ".join(f"{frequency:.9g}" for frequency in frequencies)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adiv  ckring fbd divide
.model divide d_fdiv(div_factor={NDIV} high_cycles={NDIV // 2} i_count=0 rise_delay=1p fall_delay=1p)

* The divider's output is held low until the start, as the transistor
* divider is, so no divided edge reaches the detector before the reference.
* The gate opens on a falling edge of the divider, which leaves out a short
* first pulse that would put the detector one edge out of step.
vstart start 0 pwl(0 0 {START} 0 {START + 20e-12:.4g} {vdd})
astart [start] [started] level
.model level adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1p fall_delay=1p)
ainv  fbd fbdb invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aopen started fbdb null null open openb latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
agate [fbd open] fbg gate
.model gate d_and(rise_delay=1p fall_delay=1p)
abr   [fbg ckring] [fbclk ckdiv] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

{initial_conditions(start)}
.options method=trap reltol=1e-3 klu rshunt=1e12
"""


def settling_run(context, parameters, preset, cycles, step):
    """The two-run form's settling run from the 100 ps phase step: time,
    reference, divided clock, oscillator and vctrl."""
    half = context.vdd / 2
    points = operating_point(context, preset, "pump", tag="loop_settling_op")
    probe_stop = SETTLING_PROBE / FREF
    _, folder = spice.run(context, "loop_settling_probe",
                          behavioural_body(context, parameters, preset, 1e-6, points),
                          f"set xtrtol={TRTOL}\ntran {step:g} {probe_stop:.6g} uic\nwrdata probe.txt v(fbclk)")
    time, (fbclk,) = spice.read_wrdata(folder / "probe.txt", 1)
    edges = measure.crossings(time, fbclk, half, "rise", "fbclk")
    edges = edges[edges > START]
    if edges.size == 0:
        raise measure.MeasureError("the settling probe made no divided edge after the start")
    ref_delay = edges[0] - PHASE_STEP
    stop = ref_delay + cycles / FREF
    control = (f"set xtrtol={TRTOL}\ntran {step:g} {stop:.6g} uic\n"
               "let stop_time = time[length(time) - 1]\n"
               "echo \"sim_stop = $&stop_time\"\n"
               "wrdata settling.txt v(ref) v(fbclk) v(ckdiv) v(vctrl)")
    figures, folder = spice.run(context, "loop_settling", behavioural_body(context, parameters, preset, ref_delay, points),
                                control, expect=["sim_stop"])
    if figures["sim_stop"] < stop * 0.999:
        raise spice.SpiceError(f"loop_settling: run stopped at {figures['sim_stop']:g} s of {stop:g} s")
    time, waves = spice.read_wrdata(folder / "settling.txt", 4)
    return (time, *waves)


def settling_figures(time, ref, fbclk, ckdiv, vctrl, vdd):
    """Phase and frequency figures of the settling run over its last ten
    reference cycles, and its phase errors."""
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise", "ref")
    fb_edges = measure.crossings(time, fbclk, half, "rise", "fbclk")
    errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    if errors.size < 15:
        raise measure.MeasureError(f"only {errors.size} reference cycles were compared")
    for edge, error in zip(ref_edges, errors):
        print(f"# {edge * 1e9:8.2f} ns  {error * 1e12:9.2f} ps")
    f_ring = measure.frequency(time, ckdiv, half, ref_edges[-11], ref_edges[-1], "ckdiv")
    return {
        "initial_phase_ps": errors[0] * 1e12,
        "lock_phase_ps": float(max(abs(errors[-10:]))) * 1e12,
        "lock_freq_ppm": abs(f_ring / (NDIV * FREF) - 1) * 1e6,
        "vctrl_v": float(vctrl[-1]),
    }, errors


def locked_checks(time, named, errors, vdd):
    """Count and sign of the locked transistor run: every divided period
    holds NDIV ring periods, and the first three cycles move the phase
    error and vctrl the way that removes the starting error."""
    half = vdd / 2
    fb_edges = measure.crossings(time, named["fbclk"], half, "rise", "fbclk")
    ring_edges = measure.crossings(time, named["xpll.ckdiv"], half, "rise", "ckdiv")
    ref_edges = measure.crossings(time, named["ref"], half, "rise", "ref")
    fb_edges = fb_edges[fb_edges > ref_edges[0] - 0.5 / FREF]
    if fb_edges.size < 4 or errors.size < 4:
        raise measure.MeasureError(f"{fb_edges.size} divided edges and {errors.size} phase errors in the locked run")
    counts = [int(np.count_nonzero((ring_edges > first) & (ring_edges <= second)))
              for first, second in zip(fb_edges[:-1], fb_edges[1:])]
    wrong = sum(count != NDIV for count in counts)
    level = np.interp([ref_edges[0], ref_edges[3]], time, named["vctrl"])
    sign = np.sign(errors[0])
    figures = {
        "locked_count_errors": wrong,
        "locked_correction_ps": float((errors[0] - errors[3]) * 1e12),
        "locked_vctrl_move_mv": float((level[1] - level[0]) * 1e3),
    }
    if wrong:
        raise measure.MeasureError(f"{wrong} divided periods of the locked run do not hold {NDIV} ring periods: {counts}")
    if sign == 0 or np.sign(errors[0] - errors[3]) != sign or np.sign(level[1] - level[0]) != sign:
        raise measure.MeasureError(f"the locked run corrects with the wrong sign: error {errors[0] * 1e12:.2f} to "
                                   f"{errors[3] * 1e12:.2f} ps, vctrl moved {(level[1] - level[0]) * 1e3:+.3f} mV")
    return figures


def two_runs(context, parameters, preset, cycles, model_cpu):
    """Figures of the two-run form, each group under a line naming its run.
    The settling run goes on beside the locked run, which is the longer."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(settling_run, context, parameters, preset, cycles, SETTLING_STEP)
        locked, errors, start, named, state, ref_delay, time = transistor_runs(
            context, parameters, preset, LOCKED_CYCLES, model_cpu, LOCKED_STEP)
        waves = pending.result()
    locked.update(locked_checks(time, named, errors, context.vdd))

    print("# settling run")
    settling, errors = settling_figures(*waves, context.vdd)
    settling.update(agreement(parameters, preset, errors, drift_frequency(errors)))
    settling["settling_step_ps"] = SETTLING_STEP * 1e12
    spice.emit("loop: settling run, behavioural oscillator and divider fitted to the corner's "
               "tuning curve, detector, pump, filter and bias on transistors", settling)
    for name, renamed in (("initial_phase_ps", "locked_initial_phase_ps"), ("lock_phase_ps", "locked_phase_ps"),
                          ("lock_freq_ppm", "locked_freq_ppm"), ("vctrl_v", "locked_vctrl_v")):
        locked[renamed] = locked.pop(name)
    return locked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--folder", default=None, help="run folder outside sign-off")
    parser.add_argument("--code-step", action="store_true",
                        help="add the comparison run of one code step, outside sign-off for its cost")
    args = parser.parse_args()

    if not SAR_VVP.exists():
        sys.exit(f"loop: {SAR_VVP.relative_to(ROOT)} is missing; run make rtl")
    context = spice.Context(corner=args.corner, folder=args.folder)
    parameters, preset = model_presets(context)
    print(f"# preset from the model: band {preset['band']}, icp {preset['icp']}, vctrl {preset['vctrl']:.4f} V")
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time_module.process_time()

    if context.corner not in STEPS or context.corner not in CYCLES:
        raise SystemExit(f"loop: no step bounds or run length for corner {context.corner!r}")
    cycles = args.cycles or CYCLES[context.corner]
    global STEP
    if context.corner in TWO_RUNS:
        if args.code_step:
            raise SystemExit(f"loop: no code-step run at {context.corner}, where the two-run form serves")
        STEP = STEPS[context.corner][0]
        figures = two_runs(context, parameters, preset, cycles, model_cpu)
        figures["step_ps"] = STEP * 1e12
        figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time_module.process_time()
        figures.update(spice.usage_totals())
        spice.emit("loop: locked run, the whole deck on transistors with logic, started in lock "
                   f"with a {LOCKED_STEP * 1e12:g} ps phase error over {LOCKED_CYCLES} reference cycles", figures)
        return
    for index, STEP in enumerate(STEPS[context.corner]):
        try:
            figures, errors, start, named, state, ref_delay, time = transistor_runs(
                context, parameters, preset, cycles, model_cpu)
            break
        except spice.SpiceError as error:
            if STEP_FAILURE not in str(error) or index + 1 == len(STEPS[context.corner]):
                raise
            print(f"# at the {STEP * 1e12:g} ps bound: {str(error).splitlines()[0]}")
    figures["step_ps"] = STEP * 1e12
    figures.update(agreement(parameters, start, errors, drift_frequency(errors)))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time_module.process_time()
    figures.update(spice.usage_totals())
    spice.emit("loop", figures)
    if not args.code_step:
        return

    # the same start with the code stepped once from the reset code, against
    # the loop run while its SAR still holds the reset code
    step_time = ref_delay + CODE_STEP_AFTER / FREF
    step_stop = step_time + CODE_STEP_CYCLES / FREF
    _, step_folder = run_loop(context, "loop_code_step",
                              deck_body(context, start, ref_delay, step_stop, state, step_time), step_stop)
    step_time_axis, step_waves = spice.read_wrdata(step_folder / "loop.txt", len(VECTORS) + len(CURRENTS))
    stepped = dict(zip(VECTORS + CURRENTS, step_waves))
    figures = code_step_effect(time, named, step_time_axis, stepped, step_time, step_stop, context.vdd)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures.update(spice.usage_totals())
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


def flagged_periods(time, lost, sarclk, vdd):
    """SAR periods at whose rising sarclk edge the lost-pulse detector's
    flag stood high, as the SAR samples it."""
    rises = measure.crossings(time, sarclk, vdd / 2, "rise", "sarclk")
    rises = rises[rises > START]
    return int(np.count_nonzero(np.interp(rises, time, lost) > vdd / 2))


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


def first_loss(ring_edges, out_edges, start, stop):
    """Time of the first out edge after which out skipped a ring period, or
    the window's start when out began late; None when out lost no edge."""
    ring = np.asarray(ring_edges, dtype=float)
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < 3:
        raise measure.MeasureError(f"only {ring.size} ring edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(ring)))
    out = np.asarray(out_edges, dtype=float)
    out = out[(out >= start) & (out <= stop)]
    if out.size == 0 or out[0] - start >= period:
        return float(start)
    gaps = np.nonzero(np.round(np.diff(out) / period) > 1)[0]
    if gaps.size:
        return float(out[gaps[0]])
    if stop - out[-1] >= period:
        return float(out[-1])
    return None


def analyse(time, ref, fbclk, ckdiv, out, vctrl, supply, vdd, compared=15, codes=None):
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
    if errors.size < max(compared, 11):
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
        where = first_loss(ring_edges, out_edges, START, time[-1])
        text = f"# out lost {missing} and added {extra} edges over the run"
        if where is not None:
            text += f", the first after {where * 1e9:.3f} ns"
            if codes is not None:
                text += f" at code {int(codes[min(np.searchsorted(time, where), len(codes) - 1)])}"
        print(text)
    return figures, errors


if __name__ == "__main__":
    main()
