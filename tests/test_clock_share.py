"""The clock bench's trim search, shared by the points of one corner."""

import threading

import pytest

import clock

HEADER = """* slow temp={temp} vdd={vdd}
.lib models.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
.param vddd={vddd}
"""


def write_header(folder, temp, vdd, vddd=1.08):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(temp=temp, vdd=vdd, vddd=vddd))
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt ring a b\n.ends\n")
    return header, netlist


def test_key_ignores_the_point_only(tmp_path):
    cold = clock.search_key(*write_header(tmp_path / "cold", -40, 2.7))
    hot = clock.search_key(*write_header(tmp_path / "hot", 125, 3.6))
    other_vddd = clock.search_key(*write_header(tmp_path / "vddd", 125, 3.6, vddd=1.32))
    assert cold == hot
    assert other_vddd != cold


def test_key_follows_the_cells(tmp_path):
    header, netlist = write_header(tmp_path / "a", 25, 3.3)
    before = clock.search_key(header, netlist)
    netlist.write_text(".subckt ring a b c\n.ends\n")
    assert clock.search_key(header, netlist) != before


def test_one_search_for_all_points(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return {"code": 31, "step_code": 31, "worst_drift": 1e-5, "frequencies": {"31": 5e7, "32": 5.07e7},
                "log": ["trial code 31"]}

    results = []
    folders = [tmp_path / "clock" / name for name in ("typ_a", "typ_b", "typ_c", "typ_d")]
    for folder in folders:
        folder.mkdir(parents=True)
    threads = [threading.Thread(target=lambda f=f: results.append(clock.shared_search(f, "k", search)))
               for f in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert [r["code"] for r in results] == [31] * 4


def test_a_failed_search_is_run_again(tmp_path):
    folder = tmp_path / "clock" / "typ"
    folder.mkdir(parents=True)

    def failing():
        raise ValueError("no count")

    with pytest.raises(ValueError):
        clock.shared_search(folder, "k", failing)
    result = clock.shared_search(folder, "k", lambda: {"code": 5, "log": []})
    assert result["code"] == 5
