# Comparisons of simulated figures

import math

import pytest

from incgm import compare, pending


@pytest.mark.parametrize("values, pick, expected", [((1.0, 2.0), min, 0), ((2.0, 1.0), min, 1),
                                                    ((1.0, 2.0), max, 1), ((2.0, 1.0), max, 0),
                                                    ((1.0, 1.0), min, 0), ((3.0, 1.0, 2.0), min, 1),
                                                    ((1.0, 3.0, 2.0), max, 1)])
def test_worst_in_every_order(values, pick, expected):
    assert compare.worst(range(len(values)), lambda index: values[index], pick=pick) == (expected, values[expected])


def test_worst_of_nothing_fails():
    with pytest.raises(compare.CompareError, match="nothing"):
        compare.worst([], lambda item: 1.0)


def test_worst_with_an_undefined_figure_fails():
    with pytest.raises(compare.CompareError, match="is nan"):
        compare.worst(["tt", "ss"], lambda item: 1.0 if item == "tt" else float("nan"))


def test_worst_needs_min_or_max():
    with pytest.raises(compare.CompareError, match="min or max"):
        compare.worst([1.0], float, pick=sorted)


@pytest.mark.parametrize("simulated, holds", [(12.6, False), (7.4, False), (12.4, True), (7.6, True)])
def test_prediction_limit_edges(simulated, holds):
    row = compare.Row("tt", "t_settle_ns", simulated, predicted=10.0, limit=0.25)
    print(row, f"{100 * row.error:+.1f} %")
    assert row.holds() is holds


@pytest.mark.parametrize("simulated, holds", [(69.9, False), (70.1, True), (float("nan"), False)])
def test_least_value_edges(simulated, holds):
    assert compare.Row("ss 85 C 1.08 V", "a0_db", simulated, least=70.0).holds() is holds


@pytest.mark.parametrize("simulated, holds", [(1.01, False), (0.99, True)])
def test_greatest_value_edges(simulated, holds):
    assert compare.Row("tt", "err_pct", simulated, most=1.0).holds() is holds


UGF = pending.parse("incgm:check:ugf  listed miss: the doublet (range ugf_mhz: -35 to -30 %)\n")["incgm:check:ugf"]


def ugf(simulated):
    return compare.listed(compare.Row("tt", "ugf_mhz", simulated, predicted=546.0, limit=0.25), UGF)


def test_listed_miss_within_its_range_is_printed_and_does_not_fail():
    miss = ugf(380.0)
    kept = compare.Row("tt", "gm1_ms", 3.1, predicted=3.0, limit=0.25)
    report = compare.Report([miss, kept], expected={("tt", "gm1_ms"), ("tt", "ugf_mhz")})
    assert miss.verdict() == "listed miss" and miss.judged and miss.excused
    assert report.passed and report.worst() is kept
    assert any("listed: signoff/pending incgm:check:ugf (range ugf_mhz: -35 to -30 %)" in line
               for line in report.lines())


@pytest.mark.parametrize("simulated, verdict", [(546.0 * 0.6451, "listed miss"), (546.0 * 0.6449, "MISS"),
                                                (546.0 * 0.7049, "listed miss"), (546.0 * 0.7051, "MISS"),
                                                (546.0 * 0.76, "PASS"), (546.0 * 1.32, "MISS"),
                                                (-206.0, "MISS"), (float("nan"), "MISS")])
def test_listed_row_outside_its_range_fails(simulated, verdict):
    # Within the limit the figure passes; past it, only within the row's range
    row = ugf(simulated)
    print(row.simulated, row.verdict())
    assert row.verdict().startswith(verdict)
    assert compare.Report([row]).passed is (verdict != "MISS")


def test_listed_row_covers_only_its_figures():
    row = compare.listed(compare.Row("tt", "gbw_mhz", 380.0, predicted=546.0, limit=0.25), UGF)
    assert not row.listed and row.verdict() == "MISS"
    assert compare.listed(compare.Row("tt", "ugf_mhz", 380.0, predicted=546.0, limit=0.25), None).verdict() == "MISS"


def test_verdict_prints_each_miss_and_counts_what_failed(capsys):
    miss = compare.Row("ss 85 C 1.08 V", "gm1_ms", 4.0, predicted=3.0, limit=0.25)
    report = compare.Report([miss, ugf(380.0)], ["ngspice: crashed"], expected={("tt", "a0_db")})
    assert compare.verdict(report, "otasim ota_fc") == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["miss: ss 85 C 1.08 V | gm1_ms | 4 | 3",
                          "otasim ota_fc: FAIL (1 misses, 1 problems, 1 missing)"]


def test_verdict_of_a_check_that_cannot_run(capsys):
    assert compare.cannot_run("otasim ota_fc", "predicted.json: not JSON") == compare.CANNOT_RUN
    out = capsys.readouterr()
    assert out.out == "otasim ota_fc: CANNOT RUN\n" and out.err == "otasim: predicted.json: not JSON\n"


def test_report_fails_on_a_miss_a_problem_a_missing_row_or_nothing():
    good = compare.Row("tt", "gm1_ms", 3.1, predicted=3.0, limit=0.25)
    bad = compare.Row("ss", "gm1_ms", 4.0, predicted=3.0, limit=0.25)
    assert compare.Report([good], expected={("tt", "gm1_ms")}).passed
    assert not compare.Report([good, bad]).passed
    assert not compare.Report([good], ["ngspice: crashed"]).passed
    assert not compare.Report([good], expected={("tt", "gm1_ms"), ("ss", "gm1_ms")}).passed
    assert not compare.Report([]).passed


@pytest.mark.parametrize("order", [1, -1])
def test_least_slack_in_both_orders(order):
    tight = compare.Row("ff 85 C 1.08 V", "a0_db", 70.9, least=70.0)
    loose = compare.Row("tt 27 C 1.2 V", "a0_db", 74.6, least=70.0)
    report = compare.Report([tight, loose][::order])
    assert report.worst() is tight
    assert math.isclose(tight.slack, 0.9 / 70.0)


def test_row_without_a_bound_has_no_slack():
    with pytest.raises(compare.CompareError, match="no bound"):
        compare.Row("tt", "err_pct", 0.01).slack
