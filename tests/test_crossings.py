import tomllib

import pytest

import crossings


def test_configuration_holds_every_crossing_and_the_bench_rows():
    config = tomllib.loads(crossings.configuration(["ladder"]))
    assert [corner["name"] for corner in config["corner"]] == [c["name"] for c in crossings.CORNERS]
    assert [bench["name"] for bench in config["bench"]] == ["ladder"]
    rows = [row["name"] for row in config["spec"]]
    assert "ladder_dnl" in rows
    assert all(row["figure"].startswith("ladder.") for row in config["spec"])
    assert not any("corners" in row or "samples" in row for row in config["spec"])


def test_passive_crossings_swap_res_and_cap_against_the_process():
    by_name = {corner["name"]: corner for corner in crossings.CORNERS}
    assert by_name["ss_passives_low"]["process"] == "ss" and by_name["ss_passives_low"]["res"] == "low"
    assert by_name["ff_passives_high"]["process"] == "ff" and by_name["ff_passives_high"]["cap"] == "high"


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        crossings.configuration(["nokit_bench"])
