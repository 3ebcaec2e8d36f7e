# ----------------------------------------------------------------------------
# plant.py  sampled loop and duty model around pll_ctrl
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import Parameters, SampledLoop

PARAMETERS = ROOT / "tests" / "cases" / "logic_bench_input_tt.json"

# duty model of the corrector
DUTY_LSB_PCT = 0.6
DUTY_WINDOW_LSB = 1.0
COMPARATOR_DELAY_PS = 100
FB_HIGH_PS = 1000
SAR_DIVIDE = 64

# State encoding of pll_ctrl, for the cases that aim reset at one state.
STATES = ("IDLE", "BIAS", "BAND", "GAIN", "LOCK", "DUTY", "READY", "LOST", "FAIL")

OUTPUTS = ("bias_en", "reg_en", "pump_en", "dcc_en", "start", "psel", "band", "icp", "pdiv", "sdiv",
           "code", "ready", "lock", "lol", "cal_fail")


def level(handle):
    """Integer value of a port, or None while any bit is unknown."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Plant:
    """Drives refclk, fbclk, sarclk, phase_ok and the duty comparator from
    the sampled loop, one reference cycle at a time.

    The reference edge sits in the middle of each model cycle, and the
    logic's outputs are read at the cycle's start, half a period after the
    edge that set them. While start is low the divider holds and no fbclk
    edge leaves it. When start rises the divider restarts, so its first edge
    comes N ring cycles after that reference edge.
    """

    def __init__(self, dut, parameters=None):
        self.dut = dut
        self.parameters = parameters or Parameters.from_json(PARAMETERS)
        self.period = 1 / self.parameters.fref
        self.period_ps = round(self.period * 1e12)
        self.loop = None
        self.rest_vctrl = self.parameters.window[0]

        # stimulus
        self.reference = True
        self.phase_ok_forced = None
        self.drop_edges = 0
        self.duty_in_pct = 50.0
        self.lost_above = None
        self.lost_below = None
        self.sar_clock = True

        # record
        self.cycles = 0
        self.fb_edges = 0
        self.states = []
        self.last_cycle = None
        self.trace = []
        self.running = False
        self.task = None

        self._start_was = 0
        self._sar_phase = 0.0
        self._phase_ok = 0

    # stimulus of the inputs that are not clocks
    def clear_inputs(self):
        dut = self.dut
        dut.reg_sel.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.phase_ok.value = 0
        dut.cmp_up.value = 0
        dut.cmp_dn.value = 0
        dut.dcc_lost.value = 0
        dut.refclk.value = 0
        dut.fbclk.value = 0
        dut.sarclk.value = 0

    def start(self):
        self.running = True
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        self.running = False
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def state(self):
        value = level(self.dut.state)
        return None if value is None or value >= len(STATES) else STATES[value]

    def ndiv(self):
        pdiv, sdiv = level(self.dut.pdiv), level(self.dut.sdiv)
        return None if pdiv is None or sdiv is None else 4 * pdiv + sdiv

    def residual_lsb(self, code):
        duty = self.duty_in_pct + (code - 64) * DUTY_LSB_PCT
        return (duty - 50.0) / DUTY_LSB_PCT

    def loses(self, code):
        """Whether the edge array loses pulses at CODE: at or above
        lost_above, or at or below lost_below."""
        return ((self.lost_above is not None and code >= self.lost_above)
                or (self.lost_below is not None and code <= self.lost_below))

    def _new_loop(self, ndiv, band, icp, phase):
        old = self.loop
        vreg = old.vreg if old is not None else self.rest_vctrl
        loop = SampledLoop(self.parameters, ndiv, band, icp, vreg, phase=phase)
        if old is not None:
            loop.vc1, loop.vctrl = old.vc1, old.vctrl
        return loop

    # one reference cycle
    def _cycle_events(self, now):
        dut = self.dut
        p = self.parameters
        events = [(now, "refclk", 0)]
        if self.reference:
            events.append((now + self.period_ps // 2, "refclk", 1))

        ok = self._phase_ok if self.phase_ok_forced is None else int(self.phase_ok_forced)
        events.append((now, "phase_ok", ok))

        ring_on = level(dut.reg_en) == 1
        start = level(dut.start) == 1
        ndiv, band, icp = self.ndiv(), level(dut.band), level(dut.icp)
        psel, pump_en = level(dut.psel), level(dut.pump_en) == 1
        if not ring_on or None in (ndiv, band, icp, psel) or ndiv < 4:
            if self.loop is not None:
                self.rest_vctrl = self.loop.vctrl
            self.loop = None
            self._start_was = 0
            self._phase_ok = 0
            return events

        if self.loop is None:
            self.loop = self._new_loop(ndiv, band, icp, 0.0)
        if start and not self._start_was:
            # first edge N ring cycles after the reference edge that raised start
            ring = p.frequency(band, self.loop.vreg)
            phase = ndiv / ring - self.period if ring > 0 else 0.0
            self.loop = self._new_loop(ndiv, band, icp, max(phase, 1e-12 - 0.5 * self.period))
        self._start_was = start

        loop = self.loop
        loop.ndiv, loop.band, loop.icp_code = ndiv, band, icp
        loop.pump_en, loop.psel, loop.reference = pump_en, psel, self.reference
        origin = loop.time
        cycle = loop.cycle()
        self.last_cycle = cycle
        self.trace.append((now, band, psel, int(pump_en), int(start), cycle.vctrl, cycle.frequency,
                           cycle.phase_error))
        self._phase_ok = int(cycle.phase_ok)

        if start:
            for edge in cycle.fb_edges:
                if self.drop_edges > 0:
                    self.drop_edges -= 1
                    continue
                time = now + round((edge - origin) * 1e12)
                events += [(time, "fbclk", 1), (time + FB_HIGH_PS, "fbclk", 0)]
                self.fb_edges += 1

        # sarclk from the ring tap, divided by 64
        step = cycle.frequency * self.period / SAR_DIVIDE
        first = self._sar_phase
        last = first + step
        half = math.floor(2 * first) + 1
        while half <= 2 * last and step > 0 and self.sar_clock:
            time = now + round((half / 2 - first) / step * self.period_ps)
            value = 1 if half % 2 == 0 else 0
            events.append((time, "sarclk", value))
            if value:
                events.append((time + COMPARATOR_DELAY_PS, "comparator", None))
            half += 1
        self._sar_phase = last - math.floor(last)
        return events

    async def run(self):
        dut = self.dut
        now = round(get_sim_time("ps"))
        while self.running:
            self.states.append(self.state())
            events = sorted(self._cycle_events(now), key=lambda item: item[0])
            clock = now
            for time, name, value in events:
                if time > clock:
                    await Timer(time - clock, "ps")
                    clock = time
                # A code that loses pulses runs out at half rate with 50%
                # duty, which the comparator takes for a corrected clock;
                # the lost-pulse detector flags it with the same latency.
                if name == "comparator":
                    code = level(dut.code)
                    lost = code is not None and self.loses(code)
                    residual = 0.0 if code is None or lost else self.residual_lsb(code)
                    dut.cmp_up.value = int(residual < -DUTY_WINDOW_LSB)
                    dut.cmp_dn.value = int(residual > DUTY_WINDOW_LSB)
                    dut.dcc_lost.value = int(lost)
                else:
                    getattr(dut, name).value = value
            now += self.period_ps
            if now > clock:
                await Timer(now - clock, "ps")
            self.cycles += 1


# ----------------------------------------------------------------------------
# Register access and waits
# ----------------------------------------------------------------------------

async def write(dut, address, data):
    await FallingEdge(dut.refclk)
    dut.reg_sel.value = 1
    dut.reg_write.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await FallingEdge(dut.refclk)
    dut.reg_sel.value = 0
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.refclk)
    dut.reg_sel.value = 1
    dut.reg_write.value = 0
    dut.reg_addr.value = address
    await FallingEdge(dut.refclk)
    dut.reg_sel.value = 0
    return level(dut.reg_rdata)


async def wait_cycles(plant, cycles):
    await Timer(cycles * plant.period_ps, "ps")


async def wait_until(plant, condition, cycles):
    """Reference cycles until condition() holds, or None after CYCLES."""
    for count in range(cycles):
        if condition():
            return count
        await Timer(plant.period_ps, "ps")
    return None


async def reset(plant, cycles=8):
    dut = plant.dut
    dut.rst_n.value = 0
    plant.reference = True
    plant.phase_ok_forced = None
    plant.drop_edges = 0
    dut.reg_sel.value = 0
    dut.reg_write.value = 0
    await wait_cycles(plant, cycles)
    dut.rst_n.value = 1
