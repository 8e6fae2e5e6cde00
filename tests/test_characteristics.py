import pytest

from bafsett import characteristics
from bafsett.characteristics import CharacteristicsError


def run_folder(tmp_path, text_by_corner):
    for corner, text in text_by_corner.items():
        folder = tmp_path / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


def test_worst_of_each_corner_and_the_typical(tmp_path):
    texts = {corner: f"rise_us = {value}\nfall_us = 0.5\n"
             for corner, value in zip(characteristics.CORNERS, (1.27, 1.28, 1.38, 1.26, 1.17))}
    found = characteristics.corner_values(run_folder(tmp_path, texts), "settle", "rise_us", max)
    assert found["tt"] == [1.27]
    assert found["ss_cold"] == [1.38]


def test_every_value_kept_without_a_reduction(tmp_path):
    texts = {corner: "ugf_mhz = 7.2\nugf_mhz = 10.0\n" for corner in characteristics.CORNERS}
    found = characteristics.corner_values(run_folder(tmp_path, texts), "settle", "ugf_mhz", None)
    assert found["ff_hot"] == [7.2, 10.0]


def test_missing_figure_fails(tmp_path):
    texts = {corner: "fall_us = 0.5\n" for corner in characteristics.CORNERS}
    with pytest.raises(CharacteristicsError):
        characteristics.corner_values(run_folder(tmp_path, texts), "settle", "rise_us", max)


def test_missing_corner_fails(tmp_path):
    texts = {corner: "rise_us = 1.2\n" for corner in characteristics.CORNERS[:-1]}
    with pytest.raises(CharacteristicsError):
        characteristics.corner_values(run_folder(tmp_path, texts), "settle", "rise_us", max)


def test_garbled_value_is_not_read_as_a_figure(tmp_path):
    texts = {corner: "rise_us = 1.2x\n" for corner in characteristics.CORNERS}
    with pytest.raises(CharacteristicsError):
        characteristics.corner_values(run_folder(tmp_path, texts), "settle", "rise_us", max)
