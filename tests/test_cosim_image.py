import os

import pytest

import cosim


def test_sources_cover_the_wrapper_and_the_rtl():
    names = {path.name for path in cosim.sources()}
    assert {"sscg_loop_cosim.sv", "sscg_logic.f", "sscg_logic.sv", "sscg_mash.sv"} <= names
    assert all(path.exists() for path in cosim.sources())


def test_missing_image_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.check_image(tmp_path / "sscg_loop_cosim.vvp")


def test_image_older_than_a_source_fails(tmp_path):
    image = tmp_path / "sscg_loop_cosim.vvp"
    image.write_text("")
    newest = max(path.stat().st_mtime for path in cosim.sources())
    os.utime(image, (newest - 10, newest - 10))
    with pytest.raises(cosim.CosimError, match="older than"):
        cosim.check_image(image)


def test_image_newer_than_every_source_passes(tmp_path):
    image = tmp_path / "sscg_loop_cosim.vvp"
    image.write_text("")
    newest = max(path.stat().st_mtime for path in cosim.sources())
    os.utime(image, (newest + 10, newest + 10))
    cosim.check_image(image)
