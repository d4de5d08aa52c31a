# ---------------------------------------------------------------------------------------------
# train_cocotb.py    cocotb test of one bring-up for ambl.train
# ---------------------------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb

from ambl import train


@cocotb.test()
async def bring_up(dut):
    """Calibration and training on the link object that the request names."""
    request = json.loads(Path(os.environ[train.REQUEST_ENV]).read_text())
    await train.bring_up(dut, request)
