# =============================================================================
# test_mismatch_table.py: whole-receiver samples beside the short bench
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
from mismatch_table import MismatchError, format_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "mismatch_table.py"
NETLISTS = "Schematic of devmfrx_bias, devmfrx_lo_buffer, devmfrx_mixer"


def write_runs(folder, bench, samples, netlists=NETLISTS):
    """A signoff sim log and one post.log per sample, as signoff leaves them."""
    runs = folder / "spec"
    for number, figures in enumerate(samples, 1):
        run = runs / bench / f"tt_f_lo_1000000000.0_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value}\n"
                                              for name, value in figures.items()))
    log = folder.with_suffix(".log")
    log.write_text(f"{bench} tt f_lo=1000000000.0 mismatch: ...\n"
                   f"Not a sign-off. {netlists}; runs in {runs}\n")
    return log


def receiver(rejection, gain_diff=0.1, offset_i=2.0, offset_q=-1.0, emission=-70.0):
    return {"gain_db": 33.7, "gain_q_db": 33.7 + gain_diff, "image_rejection_db": rejection,
            "s11_db": -12.4, "offset_i_mv": offset_i, "offset_q_mv": offset_q,
            "emission_flo_dbm": emission}


def held(offset_i=0.5, offset_q=-0.25):
    return {"gain_db": 24.1, "gain_q_db": 24.1, "image_rejection_db": 30.0,
            "offset_i_mv": offset_i, "offset_q_mv": offset_q}


def short(rejection, gain_diff=0.1, offset_i=1.0, offset_q=0.5):
    return {"image_rejection_db": rejection, "irr_at_least_30db": int(rejection >= 30),
            "gain_diff_db": gain_diff, "offset_i_mv": offset_i, "offset_q_mv": offset_q}


@pytest.fixture
def logs(tmp_path):
    def make(whole, bench_samples, settled=None, **options):
        settled = [held()] * len(whole) if settled is None else settled
        return (write_runs(tmp_path / "receiver", "conversion", whole, **options),
                write_runs(tmp_path / "short", "mismatch", bench_samples),
                write_runs(tmp_path / "held", "conversion", settled))
    return make


def summary(table, label):
    line = next(line for line in table.splitlines() if line.startswith(f"# {label}"))
    return line[len(label) + 2:].split()


# ---- known answers ----------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_median_worst_and_yield_in_either_order(logs, order):
    whole = [receiver(value) for value in [41.0, 28.5, 36.0, 52.0][::order]]
    bench = [short(value) for value in [45.0, 33.0, 60.0][::order]]
    table = format_table(*logs(whole, bench))
    assert summary(table, "image rejection median (dB)") == ["38.5", "45.0"]
    assert summary(table, "image rejection worst (dB)") == ["28.5", "33.0"]
    assert summary(table, "image rejection at least 30 dB") == \
        ["3", "of", "4", "(75.0%)", "3", "of", "3", "(100.0%)"]


def test_each_sample_with_its_gain_difference_and_offsets(logs):
    table = format_table(*logs([receiver(40.0, 0.25, 12.5, -3.25),
                                receiver(35.0, -0.5, -4.0, 8.0)],
                               [short(45.0), short(46.0)],
                               [held(1.5, -2.0), held(-0.75, 0.25)]))
    rows = [line.split() for line in table.splitlines() if line[:1].isdigit()]
    assert rows == [["1", "40.00", "0.250", "12.50", "-3.25", "1.50", "-2.00", "-70.0"],
                    ["2", "35.00", "-0.500", "-4.00", "8.00", "-0.75", "0.25", "-70.0"]]


@pytest.mark.parametrize("order", [1, -1])
def test_emission_median_and_worst_in_either_order(logs, order):
    levels = [-61.25, -80.0, -52.5, -70.0, -66.0][::order]
    table = format_table(*logs([receiver(40.0, emission=level) for level in levels],
                               [short(45.0)]))
    assert summary(table, "f_lo emission median, worst (dBm)") == ["-66.0,", "-52.5", "-"]


def test_gain_sigma_and_offset_range(logs):
    whole = [receiver(40.0, gain, offset, -offset)
             for gain, offset in [(0.1, 10.0), (-0.1, -10.0), (0.3, 30.0), (-0.3, -30.0)]]
    bench = [short(45.0, gain, offset, 2 * offset) for gain, offset in [(0.2, 4.0), (-0.2, -4.0)]]
    settled = [held(offset / 10, offset / 5) for offset in [10.0, -10.0, 30.0, -30.0]]
    table = format_table(*logs(whole, bench, settled))
    # sample sigma of -/+0.1 and -/+0.3 is sqrt(0.2 / 3)
    assert summary(table, "I/Q gain difference sigma (dB)") == ["0.258", "0.283"]
    assert summary(table, "offset I at LO start, 3 sigma (mV)") == \
        ["-77.5", "to", "77.5", "-"]
    assert summary(table, "offset Q at LO start, 3 sigma (mV)") == \
        ["-77.5", "to", "77.5", "-"]
    # The whole receiver's settled offsets come from the held run alone.
    assert summary(table, "offset I settled, 3 sigma (mV)") == \
        ["-7.7", "to", "7.7", "-17.0", "to", "17.0"]
    assert summary(table, "offset Q settled, 3 sigma (mV)") == \
        ["-15.5", "to", "15.5", "-33.9", "to", "33.9"]


def test_misses_are_listed(logs):
    table = format_table(*logs([receiver(41.0), receiver(29.9)], [short(45.0)]))
    assert "29.90 MISSED" in table
    assert table.rstrip().endswith("sample 2: image rejection 29.90 dB, below 30 dB")


def test_no_misses_says_so(logs):
    table = format_table(*logs([receiver(41.0)], [short(45.0)]))
    assert table.rstrip().endswith("## Misses\nnone")
    assert table.startswith("# Generated by make mismatch:")
    assert NETLISTS in table.splitlines()[0]


# ---- refusals ---------------------------------------------------------------------

def test_missing_offset_figure_fails(logs):
    whole = receiver(40.0)
    del whole["offset_q_mv"]
    with pytest.raises(MismatchError, match="offset_q_mv not printed"):
        format_table(*logs([whole], [short(45.0)]))


def test_failed_sample_fails(logs):
    receiver_log, short_log, held_log = logs([receiver(40.0), receiver(41.0)], [short(45.0)])
    run = next(Path(receiver_log.with_suffix("")).glob("spec/conversion/*_sample_2"))
    (run / "post.log").unlink()
    with pytest.raises(MismatchError, match="gave no figures"):
        format_table(receiver_log, short_log, held_log)


def test_garbled_figure_fails(logs):
    receiver_log, short_log, held_log = logs([receiver(40.0)], [short(45.0)])
    post = next(Path(short_log.with_suffix("")).glob("spec/mismatch/*/post.log"))
    post.write_text(post.read_text().replace("offset_i_mv = 1.0", "offset_i_mv = 1.x"))
    with pytest.raises(MismatchError, match="is not a figure"):
        format_table(receiver_log, short_log, held_log)


def test_log_without_runs_fails(logs):
    receiver_log, short_log, held_log = logs([receiver(40.0)], [short(45.0)])
    receiver_log.write_text("conversion tt: crashed\n")
    with pytest.raises(MismatchError, match="no single line naming"):
        format_table(receiver_log, short_log, held_log)


@pytest.mark.parametrize("odd", ["receiver", "short", "held"])
def test_different_netlists_fail(tmp_path, odd):
    def netlists(name):
        return "Schematic of devmfrx_bias, devmfrx_tia" if name == odd else NETLISTS
    receiver_log = write_runs(tmp_path / "receiver", "conversion", [receiver(40.0)],
                              netlists=netlists("receiver"))
    short_log = write_runs(tmp_path / "short", "mismatch", [short(45.0)],
                           netlists=netlists("short"))
    held_log = write_runs(tmp_path / "held", "conversion", [held()], netlists=netlists("held"))
    with pytest.raises(MismatchError, match="different netlists"):
        format_table(receiver_log, short_log, held_log)


def test_same_netlists_in_another_order_pass(tmp_path):
    receiver_log = write_runs(tmp_path / "receiver", "conversion", [receiver(40.0)],
                              netlists="Schematic of devmfrx_mixer, devmfrx_lo_buffer, devmfrx_bias")
    short_log = write_runs(tmp_path / "short", "mismatch", [short(45.0)])
    held_log = write_runs(tmp_path / "held", "conversion", [held()])
    assert "devmfrx_mixer" in format_table(receiver_log, short_log, held_log)


def test_held_run_with_other_samples_fails(logs):
    with pytest.raises(MismatchError, match="2 whole-receiver samples but 1"):
        format_table(*logs([receiver(40.0), receiver(41.0)], [short(45.0)], [held()]))


def test_held_run_missing_offset_fails(logs):
    settled = held()
    del settled["offset_i_mv"]
    with pytest.raises(MismatchError, match="offset_i_mv not printed"):
        format_table(*logs([receiver(40.0)], [short(45.0)], [settled]))


def test_command_fails_without_writing_a_table(logs):
    receiver_log, short_log, held_log = logs([receiver(40.0)], [short(45.0)])
    receiver_log.unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(receiver_log), str(short_log),
                             str(held_log)],
                            text=True, capture_output=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mismatch_table:" in result.stderr
