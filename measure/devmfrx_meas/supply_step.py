# =============================================================================
# supply_step.py: ready time after an in-range supply step and back
# =============================================================================

from .errors import MeasureError
from .startup import last_event_figures, operating_point, segment

BACK = "t_back"


def measure(table, held_op_table, op_table):
    """Figures of the step, against the held supply's operating point, then of the step back."""
    time = table.column("time")
    back = table.parameter(BACK)
    if not time[0] < back < time[-1]:
        raise MeasureError(
            f"{table.path.name}: the step back at {back * 1e6:.4g} us lies outside the record")

    held = operating_point(held_op_table)
    nominal = operating_point(op_table)
    if held["vsup"] == nominal["vsup"]:
        raise MeasureError(
            f"{held_op_table.path.name}: the held supply equals the nominal one, "
            f"so the record holds no step")

    figures = []
    for edge, part, point in (("step", segment(table, time[0], back), held),
                              ("back", segment(table, back, time[-1] + 1.0), nominal)):
        values = dict(last_event_figures(part, point))
        figures += [
            (f"ready_{edge}_ns", values["ready_last_ns"]),
            (f"ocm_min_{edge}_v", values["ocm_min_v"]),
            (f"idd_max_{edge}_ma", values["idd_max_ma"]),
        ]
    return figures
