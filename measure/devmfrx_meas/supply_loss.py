# =============================================================================
# supply_loss.py: settling after the supply returns from a loss
# =============================================================================

from .startup import SUPPLY_FRACTION, recovery


def measure(table, op_table):
    return recovery(table, op_table, "vsup", SUPPLY_FRACTION)
