# ----------------------------------------------------------------------------
# sequence.py  cold start of pll_ctrl against the sampled loop
# ----------------------------------------------------------------------------
from cocotb.utils import get_sim_time

from plant import level, reset, wait_cycles, wait_until, write

ADDR_NDIV = 1

# Reference cycles allowed from reset to ready: the 4 us cold start limit.
READY_LIMIT = 1000
RELEASE_CYCLES = 4


async def cold_start(plant, ndiv, limit=READY_LIMIT):
    """Reset, set N during BIAS and wait for ready. Returns the time from the
    release of reset to ready in us, or None if cal_fail came first or ready
    never came."""
    dut = plant.dut
    await reset(plant)
    released = get_sim_time("ps")

    # The write waits for the reference domain's reset release.
    await wait_cycles(plant, RELEASE_CYCLES)
    await write(dut, ADDR_NDIV, ndiv)
    waited = await wait_until(plant, lambda: level(dut.ready) == 1 or level(dut.cal_fail) == 1, limit)
    if waited is None or level(dut.ready) != 1:
        return None
    return (get_sim_time("ps") - released) * 1e-6


def expected_band(parameters, ndiv):
    """Slowest band that still runs at or above N fref at vmid."""
    target = ndiv * parameters.fref
    fast = [band for band in range(16) if parameters.frequency(band, parameters.vmid) >= target]
    return max(fast) if fast else None
