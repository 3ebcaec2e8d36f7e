# ----------------------------------------------------------------------------
# cases.py  self-checking cases of pll_ctrl around the sampled loop
# ----------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import crossover
from plant import Plant, level, read, reset, wait_cycles, wait_until, write
from sequence import RELEASE_CYCLES, cold_start, expected_band

ADDR_CTRL, ADDR_NDIV, ADDR_BAND, ADDR_ICP = 0, 1, 2, 3
ADDR_STATUS, ADDR_BAND_RD, ADDR_DUTY, ADDR_DUTY_OVR = 4, 5, 6, 7

STATUS_READY, STATUS_LOCK, STATUS_LOL, STATUS_FAIL, STATUS_DONE, STATUS_REFUSED, STATUS_LOST = \
    (1 << k for k in range(7))
OVERRIDE = 0x10
CTRL_NO_RELOCK = 0b0101
CTRL_NO_DCC = 0b0011
CTRL_RESET = 0b0111

# Crossover that calibration must hold, and the watchdog's edge count.
CROSSOVER_MIN = 10e6
CROSSOVER_MAX = 18e6
WATCHDOG_EDGES = 8
WATCHDOG_EARLIEST = 6

# Reference cycles: the sequence up to GAIN, a LOCK timeout, and a SAR clock
# at 4 GHz.
BAND_END = 64 + 4 * 48
GAIN_CYCLES = 2 * 72
LOCK_TIMEOUT = 500
SAR_CYCLE = 4

# Outputs are registered from the state, one reference cycle behind it.
OUTPUT_LAG = 2

RESET_VALUES = {"bias_en": 0, "reg_en": 0, "pump_en": 0, "dcc_en": 0, "start": 0, "psel": 0, "band": 8,
                "icp": 3, "pdiv": 4, "sdiv": 0, "code": 64, "ready": 0, "lock": 0, "lol": 0, "cal_fail": 0,
                "reg_rdata": 0}

FIGURES = Path("figures.json")
TIMEOUT_US = 60


def duty_budget(search_wait, track_wait, ndiv=14):
    """Reference cycles of the SAR's worst search at N = NDIV: the phase of
    sarclk, two synchroniser edges, 7 bits of SEARCH_WAIT + 1 periods, the
    first tracking decision and four periods of hand-off, each 64 / N
    reference cycles, and four reference-side cycles."""
    periods = 3 + 7 * (search_wait + 1) + (track_wait + 1) + 4
    return math.ceil(periods * 64 / ndiv) + 4


def duty_timeout(dut):
    """DUTY timeout of pll_ctrl from its SAR's wait parameters."""
    return 2 * duty_budget(int(dut.SEARCH_WAIT.value), int(dut.TRACK_WAIT.value))


def record(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.exists() else {}
    figures[name] = value
    FIGURES.write_text(json.dumps(figures, indent=1))


def begin(dut, parameters=None):
    plant = Plant(dut, parameters)
    plant.clear_inputs()
    plant.start()
    return plant


def scaled(parameters, factor):
    """The same ring with every band's frequency scaled by FACTOR."""
    result = copy.deepcopy(parameters)
    result.bands = [(levels, [f * factor for f in frequency]) for levels, frequency in parameters.bands]
    result.__dict__.pop("_curves", None)
    result.validate()
    return result


async def until_state(plant, name, cycles):
    waited = await wait_until(plant, lambda: plant.state() == name, cycles)
    assert waited is not None, f"state {name} not reached within {cycles} cycles (at {plant.state()})"


async def ready_with_overrides(plant, ndiv=16, ctrl=None):
    """Reset and reach READY with band and pump codes set by register, which
    skips the search."""
    dut = plant.dut
    await reset(plant)
    await wait_cycles(plant, RELEASE_CYCLES)
    if ctrl is not None:
        await write(dut, ADDR_CTRL, ctrl)
    await write(dut, ADDR_NDIV, ndiv)
    await write(dut, ADDR_BAND, OVERRIDE | expected_band(plant.parameters, ndiv))
    await write(dut, ADDR_ICP, OVERRIDE | 3)
    await until_state(plant, "READY", 800)


async def check_cold_start(dut, ndiv):
    plant = begin(dut)
    p = plant.parameters
    time_us = await cold_start(plant, ndiv)
    assert time_us is not None, f"ready never came at N = {ndiv}"
    record(f"cold_start_n{ndiv}_us", round(time_us, 3))
    dut._log.info(f"N = {ndiv}: ready after {time_us:.3f} us, band {level(dut.band)}, icp {level(dut.icp)}")
    assert time_us < 4.0, f"cold start took {time_us:.3f} us"

    band, icp = level(dut.band), level(dut.icp)
    assert band == expected_band(p, ndiv), f"band {band}, expected {expected_band(p, ndiv)}"
    assert (level(dut.pdiv), level(dut.sdiv)) == (ndiv // 4, ndiv % 4), "P and S do not give N"
    fc, margin = crossover(p, band, icp, ndiv)
    dut._log.info(f"crossover {fc / 1e6:.2f} MHz, margin {margin:.1f} deg")
    assert CROSSOVER_MIN <= fc <= CROSSOVER_MAX, f"crossover {fc / 1e6:.2f} MHz with code {icp}"

    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK | STATUS_DONE, f"STATUS {status:#04x}"
    band_read = await read(dut, ADDR_BAND_RD)
    assert band_read == (icp << 4) | band, f"BAND_RD {band_read:#04x}"
    frequency = plant.last_cycle.frequency
    assert abs(frequency / (ndiv * p.fref) - 1) < 100e-6, f"ring at {frequency / 1e9:.6f} GHz"
    assert level(dut.pump_en) == 1 and level(dut.cal_fail) == 0 and level(dut.lol) == 0


# ----------------------------------------------------------------------------
# Cold start and calibration
# ----------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_start_n14(dut):
    await check_cold_start(dut, 14)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_start_n18(dut):
    await check_cold_start(dut, 18)


async def band_decisions(dut, error):
    """Band 4 sits ERROR above N fref at vmid, then the same below it; the
    search keeps band 4 when it is fast and takes band 3 when it is slow."""
    base = Plant(dut).parameters
    target = 16 * base.fref
    for sign, expected in ((1, 4), (-1, 3)):
        parameters = scaled(base, (1 + sign * error) * target / base.frequency(4, base.vmid))
        plant = begin(dut, parameters)
        await reset(plant)
        await until_state(plant, "GAIN", BAND_END + 20)
        await wait_cycles(plant, OUTPUT_LAG)
        plant.stop()
        assert level(dut.band) == expected, \
            f"band {level(dut.band)} at {sign * error:+.1%} error in band 4, expected {expected}"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_decision_half_percent(dut):
    await band_decisions(dut, 0.005)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_decision_three_percent(dut):
    await band_decisions(dut, 0.03)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def gain_low_kvco(dut):
    """The ring at a third of its gain still calibrates near 14 MHz."""
    base = Plant(dut).parameters
    parameters = copy.deepcopy(base)
    bands = []
    for band, (levels, frequency) in enumerate(base.bands):
        middle = base.frequency(band, base.vmid)
        bands.append((levels, [middle + (f - middle) / 3 for f in frequency]))
    parameters.bands = bands
    parameters.__dict__.pop("_curves", None)
    parameters.validate()
    plant = begin(dut, parameters)
    time_us = await cold_start(plant, 18)
    assert time_us is not None, "ready never came"
    band, icp = level(dut.band), level(dut.icp)
    fc, _ = crossover(parameters, band, icp, 18)
    dut._log.info(f"low gain: band {band}, icp {icp}, crossover {fc / 1e6:.2f} MHz")
    assert CROSSOVER_MIN <= fc <= CROSSOVER_MAX, f"crossover {fc / 1e6:.2f} MHz with code {icp}"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ring_out_of_reach(dut):
    """No band reaches N = 14 with the ring at 40% speed: cal_fail, no pump."""
    plant = begin(dut, scaled(Plant(dut).parameters, 0.4))
    await reset(plant)
    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_NDIV, 14)
    waited = await wait_until(plant, lambda: level(dut.cal_fail) == 1, BAND_END + GAIN_CYCLES + 40)
    assert waited is not None, f"no cal_fail (state {plant.state()})"
    await wait_cycles(plant, 100)
    assert level(dut.cal_fail) == 1 and level(dut.ready) == 0 and level(dut.lock) == 0
    assert level(dut.pump_en) == 0, "pump left on after cal_fail"
    assert "LOCK" not in plant.states, "LOCK entered with the ring out of reach"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_override_out_of_reach(dut):
    """Band 15 forced at N = 18 cannot reach 4.5 GHz: cal_fail."""
    plant = begin(dut)
    await reset(plant)
    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_NDIV, 18)
    await write(dut, ADDR_BAND, OVERRIDE | 15)
    waited = await wait_until(plant, lambda: level(dut.cal_fail) == 1, 64 + 8 + GAIN_CYCLES + 40)
    assert waited is not None, f"no cal_fail (state {plant.state()})"
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_FAIL and not status & STATUS_READY, f"STATUS {status:#04x}"
    assert level(dut.band) == 15 and level(dut.pump_en) == 0


# ----------------------------------------------------------------------------
# Lock timeout
# ----------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_timeout_retry(dut):
    """phase_ok held low through the first LOCK: one timeout, BAND again, ready."""
    plant = begin(dut)
    await reset(plant)
    plant.phase_ok_forced = False
    await until_state(plant, "LOCK", BAND_END + GAIN_CYCLES + 20)
    entered = plant.cycles
    await until_state(plant, "BAND", LOCK_TIMEOUT + 10)
    stayed = plant.cycles - entered
    assert abs(stayed - LOCK_TIMEOUT) <= 3, f"LOCK timed out after {stayed} cycles"
    assert level(dut.cal_fail) == 0, "cal_fail after the first timeout"
    plant.phase_ok_forced = None
    waited = await wait_until(plant, lambda: level(dut.ready) == 1, BAND_END + GAIN_CYCLES + 600)
    assert waited is not None, f"no ready after the retry (state {plant.state()})"
    assert level(dut.cal_fail) == 0


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_timeout_twice(dut):
    """phase_ok held low: two timeouts, then cal_fail with the pump off."""
    plant = begin(dut)
    await reset(plant)
    plant.phase_ok_forced = False
    budget = 2 * (BAND_END + GAIN_CYCLES + LOCK_TIMEOUT) + 40
    waited = await wait_until(plant, lambda: level(dut.cal_fail) == 1, budget)
    assert waited is not None, f"no cal_fail (state {plant.state()})"
    locks = sum(1 for k in range(1, len(plant.states))
                if plant.states[k] == "LOCK" and plant.states[k - 1] != "LOCK")
    assert locks == 2, f"{locks} LOCK attempts before cal_fail"
    await wait_cycles(plant, OUTPUT_LAG)
    assert level(dut.pump_en) == 0 and level(dut.ready) == 0


# ----------------------------------------------------------------------------
# Stopped reference and loss of lock
# ----------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reference_stop(dut):
    """The reference stops in READY: within eight fbclk edges lol rises,
    ready falls and the pump stops; with the reference back it relocks."""
    plant = begin(dut)
    await ready_with_overrides(plant)
    await RisingEdge(dut.refclk)
    plant.reference = False
    stopped = get_sim_time("ps")

    # The fbclk edge that meets the last reference edge is not counted.
    edges = 0
    for _ in range(16):
        await RisingEdge(dut.fbclk)
        if get_sim_time("ps") - stopped > plant.period_ps // 4:
            edges += 1
        await Timer(100, "ps")
        if level(dut.pump_en) == 0 and level(dut.lol) == 1 and level(dut.ready) == 0:
            break
    else:
        edges = None
    assert edges is not None, "no watchdog action within 16 fbclk edges"
    record("watchdog_fb_edges", edges)
    assert WATCHDOG_EARLIEST <= edges <= WATCHDOG_EDGES, f"watchdog acted after {edges} fbclk edges"

    await wait_cycles(plant, 20)
    assert level(dut.pump_en) == 0 and level(dut.lol) == 1
    plant.reference = True
    waited = await wait_until(plant, lambda: level(dut.ready) == 1, BAND_END + 800)
    assert waited is not None, f"no relock after the reference returned (state {plant.state()})"
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_LOL, f"lol not held in STATUS ({status:#04x})"
    await write(dut, ADDR_STATUS, STATUS_LOL)
    status = await read(dut, ADDR_STATUS)
    assert not status & STATUS_LOL and level(dut.lol) == 0, "lol did not clear"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_of_lock_phase(dut):
    """Three failed phase cycles in READY pass, four raise lol."""
    plant = begin(dut)
    await ready_with_overrides(plant)
    await RisingEdge(dut.refclk)
    plant.phase_ok_forced = False
    await wait_cycles(plant, 3)
    plant.phase_ok_forced = None
    await wait_cycles(plant, 10)
    assert level(dut.lol) == 0 and level(dut.ready) == 1, "lol after three failed cycles"
    plant.phase_ok_forced = False
    waited = await wait_until(plant, lambda: level(dut.lol) == 1, 10)
    plant.phase_ok_forced = None
    assert waited is not None, "no lol after four failed cycles"
    await wait_cycles(plant, 3)
    assert level(dut.ready) == 0 and plant.state() == "BAND", f"no relock (state {plant.state()})"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_of_lock_count(dut):
    """Two fbclk edges lost in READY, phase_ok kept good: the 256-cycle count
    misses by two and raises lol."""
    plant = begin(dut)
    await ready_with_overrides(plant)
    plant.phase_ok_forced = True
    await wait_cycles(plant, 20)
    assert level(dut.lol) == 0
    plant.drop_edges = 2
    waited = await wait_until(plant, lambda: level(dut.lol) == 1, 2 * 256 + 10)
    plant.phase_ok_forced = None
    assert waited is not None, "no lol from the count"
    await wait_cycles(plant, OUTPUT_LAG)
    assert level(dut.ready) == 0


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_of_lock_no_relock(dut):
    """Without auto_relock a loss of lock holds in LOST with the pump on."""
    plant = begin(dut)
    await ready_with_overrides(plant, ctrl=CTRL_NO_RELOCK)
    plant.phase_ok_forced = False
    await until_state(plant, "LOST", 10)
    plant.phase_ok_forced = None
    await wait_cycles(plant, 100)
    assert plant.state() == "LOST", f"left LOST for {plant.state()}"
    assert level(dut.ready) == 0 and level(dut.lock) == 0 and level(dut.lol) == 1
    assert level(dut.pump_en) == 1


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ndiv_write_ready(dut):
    """N = 17 written in READY restarts the sequence and locks at 17."""
    plant = begin(dut)
    time_us = await cold_start(plant, 16)
    assert time_us is not None, "ready never came at N = 16"
    await write(dut, ADDR_NDIV, 17)
    await wait_cycles(plant, 3)
    assert level(dut.ready) == 0 and plant.state() == "BAND", f"no restart (state {plant.state()})"
    waited = await wait_until(plant, lambda: level(dut.ready) == 1, 900)
    assert waited is not None, "ready never came at N = 17"
    assert (level(dut.pdiv), level(dut.sdiv)) == (4, 1)
    assert level(dut.band) == expected_band(plant.parameters, 17)
    frequency = plant.last_cycle.frequency
    assert abs(frequency / (17 * plant.parameters.fref) - 1) < 100e-6, f"ring at {frequency / 1e9:.6f} GHz"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ndiv_write_lock(dut):
    """N = 15 written during LOCK restarts BAND and locks at 15."""
    plant = begin(dut)
    await reset(plant)
    await until_state(plant, "LOCK", BAND_END + GAIN_CYCLES + 20)
    await wait_cycles(plant, 10)
    await write(dut, ADDR_NDIV, 15)
    await wait_cycles(plant, 2)
    assert plant.state() == "BAND", f"no restart (state {plant.state()})"
    waited = await wait_until(plant, lambda: level(dut.ready) == 1, 900)
    assert waited is not None, "ready never came at N = 15"
    assert (level(dut.pdiv), level(dut.sdiv)) == (3, 3)


async def refused_ndiv(dut, value):
    plant = begin(dut)
    await ready_with_overrides(plant)
    await write(dut, ADDR_NDIV, value)
    readings = []
    for _ in range(40):
        await wait_cycles(plant, 5)
        readings.append((plant.state(), level(dut.ready), level(dut.pdiv), level(dut.sdiv)))
    assert all(item == ("READY", 1, 4, 0) for item in readings), f"N = {value} disturbed the loop"
    assert await read(dut, ADDR_NDIV) == 16, f"N = {value} was taken"
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_REFUSED, f"N = {value} not flagged ({status:#04x})"
    await write(dut, ADDR_STATUS, STATUS_REFUSED)
    status = await read(dut, ADDR_STATUS)
    assert not status & STATUS_REFUSED, "refusal flag did not clear"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ndiv_13_refused(dut):
    await refused_ndiv(dut, 13)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ndiv_19_refused(dut):
    await refused_ndiv(dut, 19)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def register_out_of_range(dut):
    """NDIV of 255 and writes to the read-only BAND_RD and DUTY are refused
    and flagged, and the band search runs on undisturbed."""
    plant = begin(dut)
    await reset(plant)
    await until_state(plant, "BAND", 80)
    entered = plant.cycles
    for address, value in ((ADDR_NDIV, 0xFF), (ADDR_BAND_RD, 0x5A), (ADDR_DUTY, 0x11)):
        before = await read(dut, address)
        await write(dut, address, value)
        status = await read(dut, ADDR_STATUS)
        assert status & STATUS_REFUSED, f"write of {value:#04x} to {address} not flagged"
        assert await read(dut, address) == before, f"write of {value:#04x} to {address} was taken"
        await write(dut, ADDR_STATUS, STATUS_REFUSED)
    assert (level(dut.pdiv), level(dut.sdiv)) == (4, 0)
    await until_state(plant, "GAIN", 4 * 48 + 10)
    assert abs(plant.cycles - entered - 4 * 48) <= 2, "the band search restarted"


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

async def check_reset_values(plant, where):
    dut = plant.dut
    dut.rst_n.value = 0
    await wait_cycles(plant, 2)
    wrong = {name: level(getattr(dut, name)) for name, value in RESET_VALUES.items()
             if level(getattr(dut, name)) != value}
    assert not wrong, f"reset in {where} left {wrong}"
    dut.rst_n.value = 1
    await until_state(plant, "BIAS", 6)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reset_in_every_state(dut):
    """Reset asserted in each state gives the reset value on every output,
    and the sequence starts again from BIAS."""
    plant = begin(dut)
    await reset(plant)
    for state, cycles in (("BIAS", 10), ("BAND", 80), ("GAIN", BAND_END + 10)):
        await until_state(plant, state, cycles)
        await wait_cycles(plant, 5)
        await check_reset_values(plant, state)

    for state in ("LOCK", "DUTY", "READY"):
        await wait_cycles(plant, RELEASE_CYCLES)
        await write(dut, ADDR_BAND, OVERRIDE | 4)
        await write(dut, ADDR_ICP, OVERRIDE | 3)
        await until_state(plant, state, 800)
        await check_reset_values(plant, state)

    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_NDIV, 18)
    await write(dut, ADDR_BAND, OVERRIDE | 15)
    await until_state(plant, "FAIL", 400)
    await check_reset_values(plant, "FAIL")

    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_CTRL, CTRL_NO_RELOCK)
    await write(dut, ADDR_BAND, OVERRIDE | 4)
    await write(dut, ADDR_ICP, OVERRIDE | 3)
    await until_state(plant, "READY", 800)
    plant.phase_ok_forced = False
    await until_state(plant, "LOST", 10)
    plant.phase_ok_forced = None
    await check_reset_values(plant, "LOST")


# ----------------------------------------------------------------------------
# Duty SAR
# ----------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_dead_band(dut):
    """A residual of 0.7 LSB after the search is left to the analog path:
    the code holds and the readout equals it."""
    plant = begin(dut)
    # input duty for which code 77 leaves +0.7 LSB
    plant.duty_in_pct = 50.0 + 0.7 * 0.6 - 13 * 0.6
    await ready_with_overrides(plant)
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_DONE, f"SAR not done in READY ({status:#04x})"
    code = level(dut.code)
    residual = plant.residual_lsb(code)
    assert abs(residual) <= 1.0, f"search ended at code {code}, {residual:+.2f} LSB"
    codes = set()
    for _ in range(40):
        await wait_cycles(plant, SAR_CYCLE)
        codes.add(level(dut.code))
    assert codes == {code}, f"code moved inside the dead band: {sorted(codes)}"
    readout = await read(dut, ADDR_DUTY)
    assert readout == code, f"DUTY reads {readout}, code is {code}"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_override(dut):
    """DUTY_OVR sets the code and the readout, a code beyond the SAR's range
    is held at its end while DUTY_OVR reads back as written, and on release
    the SAR tracks."""
    plant = begin(dut)
    plant.duty_in_pct = 45.0
    await ready_with_overrides(plant)
    searched = level(dut.code)
    low, high = int(dut.CODE_MIN.value), int(dut.CODE_MAX.value)
    for written, expected in ((low + 6, low + 6), (high + 10, high), (low - 10, low)):
        await write(dut, ADDR_DUTY_OVR, 0x80 | written)
        waited = await wait_until(plant, lambda: level(dut.code) == expected, 12 * SAR_CYCLE)
        assert waited is not None, f"code {level(dut.code)} under override {written}, expected {expected}"
        await wait_cycles(plant, 6 * SAR_CYCLE)
        assert await read(dut, ADDR_DUTY) == expected, f"readout does not follow override {written}"
        assert await read(dut, ADDR_DUTY_OVR) == 0x80 | written
    await write(dut, ADDR_DUTY_OVR, 0)
    await wait_cycles(plant, 40 * SAR_CYCLE)
    code = level(dut.code)
    assert low < code <= searched, f"code {code} after release, searched {searched}"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_without_sarclk(dut):
    """With no SAR clock DUTY ends on its timeout: ready, but no dcc_done."""
    plant = begin(dut)
    plant.sar_clock = False
    await reset(plant)
    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_BAND, OVERRIDE | 4)
    await write(dut, ADDR_ICP, OVERRIDE | 3)
    await until_state(plant, "DUTY", 400)
    entered = plant.cycles
    timeout = duty_timeout(dut)
    await until_state(plant, "READY", timeout + 10)
    stayed = plant.cycles - entered
    assert abs(stayed - timeout) <= 2, f"DUTY ended after {stayed} cycles, timeout {timeout}"
    await wait_cycles(plant, OUTPUT_LAG)
    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK, f"STATUS {status:#04x}"
    assert level(dut.code) == 64 and level(dut.dcc_en) == 1


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_budget_n14(dut):
    """At N = 14, the lowest ring frequency, a search through all seven bits
    ends DUTY on dcc_done within the budget that the timeout doubles."""
    assert duty_budget(1, 3) == 119 and duty_budget(2, 3) == 151, "budget arithmetic"
    assert duty_timeout(dut) == 2 * duty_budget(int(dut.SEARCH_WAIT.value), int(dut.TRACK_WAIT.value))
    plant = begin(dut)
    # input duty whose search ends at code 99
    plant.duty_in_pct = 50.0 - (99 - 64) * 0.6
    await reset(plant)
    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_NDIV, 14)
    await write(dut, ADDR_BAND, OVERRIDE | expected_band(plant.parameters, 14))
    await write(dut, ADDR_ICP, OVERRIDE | 3)
    await until_state(plant, "DUTY", 800)
    entered = plant.cycles
    await until_state(plant, "READY", duty_timeout(dut) + 10)
    stayed = plant.cycles - entered
    budget = duty_budget(int(dut.SEARCH_WAIT.value), int(dut.TRACK_WAIT.value))
    dut._log.info(f"DUTY took {stayed} cycles at N = 14, budget {budget}, timeout {duty_timeout(dut)}")
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_DONE, f"DUTY ended without dcc_done ({status:#04x})"
    assert budget // 2 < stayed <= budget, f"DUTY took {stayed} cycles against a budget of {budget}"
    assert abs(plant.residual_lsb(level(dut.code))) <= 1.0, f"search ended at code {level(dut.code)}"


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_lost_status(dut):
    """Codes from 100 up lose pulses and the target is 104: the SAR ends at
    99, STATUS bit 6 is set and the sequence reaches READY. A written one
    leaves the bit while the SAR holds its flag; after the corrector is
    restarted without lost codes the bit holds until a written one clears
    it, and the search then reaches 104."""
    plant = begin(dut)
    plant.duty_in_pct = 50.0 - (104 - 64) * 0.6
    plant.lost_above = 100
    await ready_with_overrides(plant)
    await wait_cycles(plant, 8 * SAR_CYCLE)
    assert level(dut.code) == 99, f"code {level(dut.code)} with codes from 100 losing pulses"
    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK | STATUS_DONE | STATUS_LOST, f"STATUS {status:#04x}"
    await write(dut, ADDR_STATUS, STATUS_LOST)
    status = await read(dut, ADDR_STATUS)
    assert status & STATUS_LOST, f"dcc_lost cleared while the SAR holds its flag ({status:#04x})"

    plant.lost_above = None
    await write(dut, ADDR_CTRL, CTRL_NO_DCC)
    await wait_cycles(plant, 8 * SAR_CYCLE)
    await write(dut, ADDR_CTRL, CTRL_RESET)
    await wait_cycles(plant, 30 * SAR_CYCLE)
    assert abs(level(dut.code) - 104) <= 1, f"code {level(dut.code)} after the restart"
    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK | STATUS_DONE | STATUS_LOST, f"STATUS {status:#04x}"
    await write(dut, ADDR_STATUS, STATUS_LOST)
    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK | STATUS_DONE, f"STATUS {status:#04x} after the clear"
    assert plant.state() == "READY" and level(dut.ready) == 1


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def duty_lost_while_disabled(dut):
    """With the corrector disabled a lost flag on every SAR clock sets no
    STATUS bit and moves no code."""
    plant = begin(dut)
    plant.lost_above = 0
    await ready_with_overrides(plant, ctrl=CTRL_NO_DCC)
    await wait_cycles(plant, 40 * SAR_CYCLE)
    status = await read(dut, ADDR_STATUS)
    assert status == STATUS_READY | STATUS_LOCK, f"STATUS {status:#04x}"
    assert level(dut.code) == 64 and level(dut.dcc_en) == 0
