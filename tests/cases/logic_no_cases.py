# ==============================================================================
# logic_no_cases.py : a cases module with no cocotb test in it
# ==============================================================================

import cocotb


async def helper(dut):
    await cocotb.triggers.Timer(1, "ns")
