"""cocotb bench of gain_cal against the model's pump code."""

import cocotb
from cocotb.triggers import Timer

from model.calibration import pump_code

DELTAS = range(-40, 120)


@cocotb.test()
async def every_delta(dut):
    wrong = []
    for delta in DELTAS:
        dut.delta.value = delta & 0x1FFF
        await Timer(1, unit="ns")
        if int(dut.code.value) != pump_code(delta):
            wrong.append((delta, int(dut.code.value), pump_code(delta)))
    assert not wrong, f"(delta, RTL code, model code) differ: {wrong[:5]}"
    dut._log.info("pump code as the model's for delta %d to %d", DELTAS[0], DELTAS[-1])
