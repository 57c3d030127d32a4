# =============================================================================
# supply_loss.py: settling after the supply returns from a loss
# =============================================================================

from .startup import SUPPLY_FRACTION, bypass_pulse, settling


def measure(table, op_table):
    start, settle_ns, point = settling(table, op_table, "vsup", SUPPLY_FRACTION)
    pulse = bypass_pulse(table, point["vsup"], start)
    return [
        ("settle_ns", settle_ns),
        ("bypass_fired", float(pulse > 0)),
        ("bypass_us", pulse * 1e6),
    ]
