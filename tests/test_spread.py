# ==============================================================================
# test_spread.py  tests of the mismatch spread summary
# ==============================================================================

import pytest

from model.spread import read_samples, report, spread


def write_run(folder, sample, code, tc, vref, extra="", search=None, read=20):
    run = folder / "spec" / "trim" / f"slow_cold_vdd_1.2_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"refused = 0\ncode = {code}\ntc_ppm_per_c = {tc}\nvref_mv = {vref}\n"
                                     f"codes_read = {read}\ntc_search_ppm_per_c = {tc + 5 if search is None else search}\n"
                                     f"{extra}")


def write_refused(folder, sample, search=40.0, read=36, extra=""):
    run = folder / "spec" / "trim" / f"slow_cold_vdd_1.2_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"refused = 1\ncodes_read = {read}\ntc_search_ppm_per_c = {search}\n{extra}")


def test_ranges_and_edges(tmp_path):
    # codes 2/4, 15/3 and 7/0: tcode 2 to 15, bcode 0 to 4, two at an end
    for sample, (code, tc, vref) in enumerate(((36, 30.0, 171.0), (243, 10.0, 173.0), (112, 50.0, 172.0)), 1):
        write_run(tmp_path, sample, code, tc, vref)
    figures = spread(read_samples(tmp_path))
    assert figures["tcode"] == (2, 15) and figures["bcode"] == (0, 4)
    assert figures["tc_ppm_per_c"] == (10.0, 30.0, 50.0)
    assert figures["vref_mv"] == pytest.approx((172.0, 1.0))
    assert figures["at_range_end"] == [2, 3]
    assert figures["tc_search_ppm_per_c"] == (15.0, 35.0, 55.0)
    assert figures["codes_read"] == 20


def test_most_codes_read_in_either_order(tmp_path):
    for sample, read in enumerate((24, 17), 1):
        write_run(tmp_path / "a", sample, 36, 30.0, 171.0, read=read)
        write_run(tmp_path / "b", sample, 36, 30.0, 171.0, read=41 - read)
    assert spread(read_samples(tmp_path / "a"))["codes_read"] == 24
    assert spread(read_samples(tmp_path / "b"))["codes_read"] == 24


def test_a_run_without_the_search_figure_fails(tmp_path):
    run = tmp_path / "spec" / "trim" / "slow_cold_vdd_1.2_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("refused = 0\ncode = 36\ntc_ppm_per_c = 30\nvref_mv = 171\ncodes_read = 20\n")
    with pytest.raises(ValueError, match="tc_search_ppm_per_c"):
        read_samples(tmp_path)


def test_order_of_samples_does_not_matter(tmp_path):
    for sample, (code, tc) in enumerate(((243, 50.0), (36, 10.0)), 1):
        write_run(tmp_path, sample, code, tc, 170.0 + sample)
    figures = spread(read_samples(tmp_path))
    assert figures["tcode"] == (2, 15) and figures["tc_ppm_per_c"] == (10.0, 30.0, 50.0)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no trim sample"):
        read_samples(tmp_path)
    write_run(tmp_path, 1, 36, 30.0, 171.0)
    (tmp_path / "spec" / "trim" / "slow_cold_vdd_1.2_sample_2").mkdir()
    with pytest.raises(ValueError, match="did not finish"):
        read_samples(tmp_path)


def test_a_code_printed_twice_or_out_of_range_fails(tmp_path):
    write_run(tmp_path, 1, 36, 30.0, 171.0, extra="code = 37\n")
    with pytest.raises(ValueError, match="2 times"):
        read_samples(tmp_path)
    other = tmp_path / "other"
    write_run(other, 1, 300, 30.0, 171.0)
    with pytest.raises(ValueError, match="trim code"):
        read_samples(other)


def test_one_sample_gives_no_spread(tmp_path):
    write_run(tmp_path, 1, 36, 30.0, 171.0)
    with pytest.raises(ValueError, match="no spread"):
        spread(read_samples(tmp_path))


# ------------------------------------------------------------------------------
# Refused samples
# ------------------------------------------------------------------------------

def test_refused_samples_are_counted_and_left_out(tmp_path):
    write_run(tmp_path, 1, 36, 30.0, 171.0)
    write_refused(tmp_path, 2, search=90.0, read=256)
    write_run(tmp_path, 3, 243, 10.0, 173.0)
    figures = spread(read_samples(tmp_path))
    assert figures["refused"] == [2] and figures["samples"] == 3
    assert figures["tc_ppm_per_c"] == (10.0, 20.0, 30.0)
    assert figures["vref_mv"] == pytest.approx((172.0, 1.4142136))
    assert figures["tc_search_ppm_per_c"] == (15.0, 35.0, 90.0)
    assert figures["codes_read"] == 256
    assert "refused 1 (2)" in report(tmp_path)


def test_too_many_refusals_give_no_spread(tmp_path):
    write_run(tmp_path, 1, 36, 30.0, 171.0)
    write_refused(tmp_path, 2)
    write_refused(tmp_path, 3)
    with pytest.raises(ValueError, match="2 of 3 samples were refused"):
        spread(read_samples(tmp_path))


@pytest.mark.parametrize("log", [
    "codes_read = 20\ntc_search_ppm_per_c = 30\ncode = 36\ntc_ppm_per_c = 30\nvref_mv = 171\n",
    "refused = 2\ncodes_read = 20\ntc_search_ppm_per_c = 30\n",
    "refused = 1\ncodes_read = 20\ntc_search_ppm_per_c = 30\ntc_ppm_per_c = 30\n",
    "refused = 0\ncodes_read = 20\ntc_search_ppm_per_c = 30\n",
])
def test_a_garbled_refusal_fails(tmp_path, log):
    run = tmp_path / "spec" / "trim" / "slow_cold_vdd_1.2_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    with pytest.raises(ValueError):
        read_samples(tmp_path)
