import pytest

from venro.measure import MeasureError, dac

UNIT = 150e-6
LIMIT = 0.5


def ideal():
    return [(code, code * UNIT) for code in range(dac.CODES)]


def raised_from(code, extra):
    """Every code from code up carries extra amperes more, so the step into code is one unit plus extra."""
    return [(found, value + (extra if found >= code else 0)) for found, value in ideal()]


def extra_for(dnl):
    """The extra current that gives the step into a code the DNL dnl against the end-point line."""
    steps = dac.CODES - 1
    return dnl * steps * UNIT / (steps - 1 - dnl)


def test_ideal_line():
    found = dac.figures(ideal())
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["inl_abs_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["step_min_lsb"] == pytest.approx(1)
    assert found["lsb_ua"] == pytest.approx(150)
    assert found["full_scale_ma"] == pytest.approx(31 * 0.15)


@pytest.mark.parametrize("dnl, passes", [(LIMIT - 1e-4, True), (LIMIT + 1e-4, False)])
def test_midscale_step_either_side_of_the_limit(dnl, passes):
    found = dac.figures(raised_from(16, extra_for(dnl)))
    assert found["dnl_abs_lsb"] == pytest.approx(dnl, rel=1e-9)
    assert found["dnl_code"] == 16
    assert (found["dnl_abs_lsb"] <= LIMIT) == passes


def test_end_point_line_by_hand():
    # code 8 carries 30 uA more than the line through the ends, which stays at 150 uA a code
    currents = [(code, code * UNIT + (30e-6 if code == 8 else 0)) for code in range(dac.CODES)]
    found = dac.figures(currents)
    assert found["inl_abs_lsb"] == pytest.approx(0.2)
    assert found["inl_code"] == 8
    assert found["dnl_abs_lsb"] == pytest.approx(0.2)
    assert found["step_min_lsb"] == pytest.approx(0.8)


@pytest.mark.parametrize("first, second, worst", [((5, 20e-6), (20, 40e-6), 20), ((5, 40e-6), (20, 20e-6), 5)])
def test_worst_step_picked_in_either_order(first, second, worst):
    currents = dict(ideal())
    for code, extra in (first, second):
        currents[code] += extra
    found = dac.figures(list(currents.items()))
    assert found["dnl_code"] in (worst, worst + 1)
    assert found["dnl_abs_lsb"] == pytest.approx(max(first[1], second[1]) / UNIT, rel=1e-9)


def test_non_monotonic_table_gives_a_negative_least_step():
    currents = dict(ideal())
    currents[16] -= 1.5 * UNIT
    found = dac.figures(list(currents.items()))
    assert found["step_min_lsb"] == pytest.approx(-0.5)
    assert found["step_min_lsb"] < 0


@pytest.mark.parametrize("currents, says", [
    (ideal()[:-1], "no current for code 31"),
    (ideal()[:5] + ideal()[6:], "no current for code 5"),
    (ideal() + [(3, 3 * UNIT)], "code 3 is given twice"),
    (ideal()[:7] + [(7, float("nan"))] + ideal()[8:], "code 7 has no finite current"),
    (ideal() + [(32, 0.0)], "code 32 is not one of"),
    ([(code, 0.0) for code in range(dac.CODES)], "there is no LSB"),
    ([(code, (31 - code) * UNIT) for code in range(dac.CODES)], "there is no LSB"),
])
def test_bad_tables_are_refused(currents, says):
    with pytest.raises(MeasureError, match=says):
        dac.figures(currents)


@pytest.mark.parametrize("line", ["code_7 = abc", "code_x = 1e-3", "code_7 1e-3", "code_7 = 1e-3 A"])
def test_garbled_lines_are_refused(line):
    with pytest.raises(MeasureError, match="garbled"):
        dac.parse(line)


def test_log_read_and_printed(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("title\n" + "\n".join(f"code_{code} = {value:.9e}" for code, value in ideal()) + "\n")
    assert dac.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_abs_lsb"]) == pytest.approx(0, abs=1e-5)
    assert float(printed["lsb_ua"]) == pytest.approx(150)


@pytest.mark.parametrize("text", [None, "", "code_0 = 0\n"])
def test_missing_or_short_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    assert dac.main([str(log)]) == 1


def printout(levels):
    return "\n".join(f"{level}_code_{code} = {value:.12e}" for level, currents in levels for code, value in currents)


@pytest.mark.parametrize("order", [("ct900", "ct1100"), ("ct1100", "ct900")])
def test_two_levels_report_the_worse_in_either_order(order):
    currents = {"ct900": raised_from(16, extra_for(0.2)), "ct1100": raised_from(8, extra_for(0.3))}
    found = dac.report(printout((level, currents[level]) for level in order))
    assert found["ct900_dnl_abs_lsb"] == pytest.approx(0.2, rel=1e-9)
    assert found["ct1100_dnl_abs_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert found["dnl_abs_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert found["dnl_code"] == 8
    assert found["ct1100_step_min_lsb"] < found["ct900_step_min_lsb"]
    assert found["step_min_lsb"] == found["ct1100_step_min_lsb"]
    assert found["inl_abs_lsb"] == max(found["ct900_inl_abs_lsb"], found["ct1100_inl_abs_lsb"])


@pytest.mark.parametrize("dnl, passes", [(LIMIT - 1e-4, True), (LIMIT + 1e-4, False)])
def test_one_level_just_past_the_limit_decides(dnl, passes):
    text = printout([("ct900", ideal()), ("ct1100", raised_from(16, extra_for(dnl)))])
    found = dac.report(text)
    assert (found["dnl_abs_lsb"] <= LIMIT) == passes


def test_worst_inl_and_least_step_in_either_order():
    lower = dict(ideal())
    lower[8] += 0.3 * UNIT
    higher = dict(ideal())
    higher[20] -= 0.4 * UNIT
    for first, second in ((lower, higher), (higher, lower)):
        found = dac.report(printout([("a", list(first.items())), ("b", list(second.items()))]))
        assert found["inl_abs_lsb"] == pytest.approx(0.4, rel=1e-9)
        assert found["inl_code"] == 20
        assert found["step_min_lsb"] == pytest.approx(0.6, rel=1e-9)


def test_unprefixed_log_prints_one_level():
    found = dac.report(printout([("ct1100", ideal())]).replace("ct1100_", ""))
    assert "dnl_abs_lsb" in found and not any(name.startswith("_") for name in found)


@pytest.mark.parametrize("text, says", [
    (printout([("ct900", ideal())]) + "\ncode_3 = 4.5e-4", "with and without a level prefix"),
    (printout([("ct900", ideal()), ("ct1100", ideal()[:-1])]), "no current for code 31"),
    (printout([("ct900", ideal() + [(4, 4 * UNIT)])]), "code 4 is given twice"),
    ("ct 900_code_1 = 1e-4", "garbled"),
    ("title only", "no code line"),
])
def test_bad_level_logs_are_refused(text, says):
    with pytest.raises(MeasureError, match=says):
        dac.report(text)


def test_run_log_found_in_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(printout([("ct900", ideal()), ("ct1100", ideal())]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ct1100_full_scale_ma"]) == pytest.approx(31 * 0.15)
    assert float(printed["dnl_abs_lsb"]) == pytest.approx(0, abs=1e-5)


def test_no_log_and_no_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([]) == 1
