# ----------------------------------------------------------------------------
# cold_start_case.py  one cold start for the model bench
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb

from model.loop import Parameters
from plant import Plant, level
from sequence import cold_start

# Reference cycles from reset before the run counts as never ready (10 us).
READY_LIMIT = 2500


@cocotb.test(timeout_time=2 * READY_LIMIT * 4, timeout_unit="ns")
async def cold_start_run(dut):
    parameters = Parameters.from_json(os.environ["LOGIC_PARAMETERS"])
    ndiv = int(os.environ["LOGIC_NDIV"])
    plant = Plant(dut, parameters)
    plant.clear_inputs()
    plant.start()
    time_us = await cold_start(plant, ndiv, READY_LIMIT)
    plant.stop()
    result = {"cold_start_us": time_us, "band": level(dut.band), "icp": level(dut.icp),
              "ready": time_us is not None, "cal_fail": level(dut.cal_fail) == 1}
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result) + "\n")
