import pytest

from venro.analysis.devices import SETTLE_TOLERANCE
from venro.measure import MeasureError, loss


def log(p0=20.0e-6, p1=20.1e-6, n0=19.15e-6, n1=19.2e-6, extra=""):
    return (f"energy_p_0          =  2.0e-13 from=  8.0e-08 to=  9.0e-08\n"
            f"power_p_0 = {p0!r}\npower_p_1 = {p1!r}\npower_n_0 = {n0!r}\npower_n_1 = {n1!r}\n{extra}")


def test_each_side_s_last_window_is_its_loss():
    assert loss.losses(log()) == {"p": pytest.approx(20.1e-6), "n": pytest.approx(19.2e-6)}


@pytest.mark.parametrize("sign", [1, -1], ids=["falling", "rising"])
def test_a_side_just_past_the_settling_tolerance_fails(sign):
    last = 20e-6
    inside = last * (1 + sign * 0.999 * SETTLE_TOLERANCE)
    assert loss.losses(log(p0=inside, p1=last))["p"] == pytest.approx(last)
    assert loss.losses(log(n0=inside, n1=last))["n"] == pytest.approx(last)
    outside = last * (1 + sign * 1.001 * SETTLE_TOLERANCE)
    with pytest.raises(MeasureError, match="side p has not settled"):
        loss.losses(log(p0=outside, p1=last))
    with pytest.raises(MeasureError, match="side n has not settled"):
        loss.losses(log(n0=outside, n1=last))


@pytest.mark.parametrize("last", [0.0, -1e-9, -20e-6])
def test_no_loss_in_the_last_window_fails(last):
    with pytest.raises(MeasureError, match="which is no loss"):
        loss.losses(log(n0=last, n1=last))


@pytest.mark.parametrize("text, says", [
    (log().replace("power_n_1", "power_x_1"), "power_n_1 is printed 0 times"),
    (log(extra="power_p_1 = 2.0e-05\n"), "power_p_1 is printed 2 times"),
    (log().replace("1.92e-05", "1.92e-05x"), "power_n_1 is printed as '1.92e-05x'"),
    (log(p1=float("nan")), "power_p_1 is printed as nan"),
    (log(p0=float("inf")), "power_p_0 is printed as inf"),
    ("", "power_p_0 is printed 0 times"),
])
def test_missing_or_garbled_powers_fail(text, says):
    with pytest.raises(MeasureError, match=says):
        loss.losses(text)


def test_the_command_prints_each_side_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loss.main([]) == 0
    assert capsys.readouterr().out == "loss_off_uw = 20.1\nloss_off_uw = 19.2\n"


def test_the_command_fails_without_a_readable_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loss.main([]) == 1
    assert loss.main([str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(log(p0=10e-6))
    assert loss.main([str(tmp_path / "run.log")]) == 1
    (tmp_path / "binary.log").write_bytes(b"\xff\xfe\x00power")
    assert loss.main([str(tmp_path / "binary.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err and "has not settled" in captured.err
