import pytest

from odiris import plots

POST_LOG = """\
window 7700.1 ns: 2.00 uA, gc off, code 16 found, 1 stop, delay 4.5095 ns, armed 1588 ps ahead, slope 4.84 mV/ns: ok
window 8150.1 ns: 0.50 uA, gc off, code 16 found, 0 stops: ok
window 9800.1 ns: 63.00 uA, gc on, code 15 loaded, 1 stop, delay 4.5028 ns, armed 2160 ps ahead, slope 13.14 mV/ns: ok
window 9950.1 ns: 200.00 uA, gc on, code 15 loaded, 2 stops, delay 4.5268 ns: 2 stops, expected one
"""


def test_stop_delays_keep_timed_windows_only(tmp_path):
    (tmp_path / "post.log").write_text(POST_LOG)
    rows = plots.stop_delays(tmp_path)
    assert rows == [("code 16 found", "off", 2.0, pytest.approx(4509.5)), ("code 15", "on", 63.0, pytest.approx(4502.8))]


def test_stop_delays_without_a_log_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.stop_delays(tmp_path)


def test_trim_transfer_needs_every_code(tmp_path):
    header = "Index   trip\n----\n"
    (tmp_path / "trim_transfer.txt").write_text(header + "".join(f"{code}\t{code * 1e-4:e}\t\n" for code in range(32)))
    trips = plots.trim_transfer(tmp_path)
    assert len(trips) == 32 and trips[31] == pytest.approx(31e-4)
    (tmp_path / "trim_transfer.txt").write_text(header + "".join(f"{code}\t{code * 1e-4:e}\t\n" for code in range(30)))
    with pytest.raises(plots.PlotError):
        plots.trim_transfer(tmp_path)
