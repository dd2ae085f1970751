import pytest

from plot_datasheet import access_points, folder_params, power_breakdown


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_folder_params_reads_negative_temperature():
    assert folder_params("tt_temp_-40.0_vdd_1.6") == ("tt", {"temp": -40.0, "vdd": 1.6})
    assert folder_params("sf_cold_vdd_1.6") == ("sf_cold", {"vdd": 1.6})


def test_folder_params_rejects_other_names():
    with pytest.raises(ValueError):
        folder_params("tt temp=-40")


def test_access_points_sorted_by_supply_per_temperature(tmp_path):
    write_run(tmp_path / "tt_temp_27.0_vdd_1.95", "t_access_ns = 1.8\n")
    write_run(tmp_path / "tt_temp_27.0_vdd_1.6", "t_access_ns = 2.8\n")
    write_run(tmp_path / "tt_temp_-40.0_vdd_1.6", "t_access_ns = 3.0\n")
    curves = access_points(tmp_path)
    assert curves[27.0] == [(1.6, 2.8), (1.95, 1.8)]
    assert curves[-40.0] == [(1.6, 3.0)]


def test_access_points_without_supply_fails(tmp_path):
    write_run(tmp_path / "tt", "t_access_ns = 2.0\n")
    with pytest.raises(ValueError):
        access_points(tmp_path)


POWER_LOG = """p_cell_uw = 5.9
p_write_uw = 48.6
p_sense_uw = 58.3
p_latch_uw = 23.0
p_decoder_uw = 47.0
p_register_uw = 39.4
p_control_uw = 60.2
p_uw = 282.4
"""


def test_power_breakdown_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(POWER_LOG)
    groups, total = power_breakdown(tmp_path)
    assert total == pytest.approx(282.4)
    assert dict(groups)["precharge and sense"] == pytest.approx(58.3)


def test_power_breakdown_groups_must_add_up(tmp_path):
    (tmp_path / "run.log").write_text(POWER_LOG.replace("p_uw = 282.4", "p_uw = 141.2"))
    with pytest.raises(ValueError):
        power_breakdown(tmp_path)


@pytest.mark.parametrize("text", ["", POWER_LOG.replace("p_sense_uw = 58.3", "p_sense_uw = failed")])
def test_power_breakdown_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError):
        power_breakdown(tmp_path)
