"""Tests of the long mismatch run's summary."""
import pytest

import mc_summary as mc


def make_run(tmp_path, bench, corner, values, log="run.log"):
    for k, value in enumerate(values, start=1):
        folder = tmp_path / "spec" / bench / f"{corner}_vdd_1.6_sample_{k}"
        folder.mkdir(parents=True)
        (folder / log).write_text(f"ngspice noise\n{mc.FIGURES[bench]} = {value}\n")
    return tmp_path


def test_known_statistics(tmp_path):
    make_run(tmp_path, "write", "sf_cold", [500, 520, 480, 510, 490])
    values = mc.collect(tmp_path, "write", 5)["sf_cold"]
    s = mc.summary(values)
    assert s["mean"] == pytest.approx(500.0)
    assert s["sigma"] == pytest.approx(15.811, abs=1e-3)
    assert s["lowest"] == 480
    assert s["m4sigma"] == pytest.approx(500 - 4 * 15.811, abs=1e-2)
    assert s["lowest_sigmas"] == pytest.approx(-20 / 15.811, abs=1e-3)


def test_samples_come_back_in_sample_order_and_hold_reads_its_post_log(tmp_path):
    make_run(tmp_path, "hold", "ss_cold", [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12], log="post.log")
    assert mc.collect(tmp_path, "hold", 12)["ss_cold"] == list(range(1, 13))


def test_gaussian_lowest_of_a_thousand_is_near_minus_3_2_sigma():
    assert mc.expected_lowest_sigmas(1000) == pytest.approx(-3.24, abs=0.03)
    assert mc.expected_lowest_sigmas(30) == pytest.approx(-2.04, abs=0.03)


def test_a_missing_sample_fails(tmp_path):
    make_run(tmp_path, "write", "fs_hot", [500, 510, 520])
    with pytest.raises(ValueError, match="missing"):
        mc.collect(tmp_path, "write", 4)


@pytest.mark.parametrize("text", ["wl_margin_mv = nan\n", "wl_margin_mv = fast\n", "nothing printed\n"])
def test_a_garbled_figure_fails(tmp_path, text):
    make_run(tmp_path, "write", "fs_hot", [500])
    (tmp_path / "spec" / "write" / "fs_hot_vdd_1.6_sample_1" / "run.log").write_text(text)
    with pytest.raises(ValueError):
        mc.collect(tmp_path, "write", 1)


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        mc.collect(tmp_path, "hold", 10)


def test_timing_samples_run_at_the_corner_supply(tmp_path):
    for k, value in enumerate([730.0, 700.0, 760.0], start=1):
        folder = tmp_path / "spec" / "timing" / f"ss_cold_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"margin_open_mv = {value}\nmargin_close_mv = {value + 20}\n")
    values = mc.collect(tmp_path, "timing", 3)
    assert values == {"ss_cold": [730.0, 700.0, 760.0]}
    assert mc.summary(values["ss_cold"])["lowest"] == 700.0


def test_weak_write_samples_carry_their_temperature_in_the_folder_name(tmp_path):
    for k, value in enumerate([414.0, 380.0, 450.0], start=1):
        folder = tmp_path / "spec" / "write_weak" / f"fs_hot_temp_27_vdd_1.6_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"rail_drop_mv = 158.7\nwl_margin_mv = {value}\n")
    assert mc.collect(tmp_path, "write_weak", 3) == {"fs_hot": [414.0, 380.0, 450.0]}


def test_a_negative_temperature_stays_out_of_the_corner_name(tmp_path):
    folder = tmp_path / "spec" / "write_weak" / "ss_cold_temp_-40_vdd_1.6_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("wl_margin_mv = 500\n")
    assert mc.collect(tmp_path, "write_weak", 1) == {"ss_cold": [500.0]}
