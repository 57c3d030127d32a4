# =============================================================================
# enable_edge.py: settling after nc_en rises
# =============================================================================

from .startup import bypass_pulse, settling

EDGE_FRACTION = 0.5


def measure(table, op_table):
    start, settle_ns, point = settling(table, op_table, "ven", EDGE_FRACTION)
    pulse = bypass_pulse(table, point["vsup"], start)
    return [
        ("settle_ns", settle_ns),
        ("bypass_fired", float(pulse > 0)),
        ("bypass_us", pulse * 1e6),
    ]
