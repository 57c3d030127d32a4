# =============================================================================
# enable_edge.py: settling after nc_en rises
# =============================================================================

from .startup import recovery

EDGE_FRACTION = 0.5


def measure(table, op_table):
    return recovery(table, op_table, "ven", EDGE_FRACTION)
