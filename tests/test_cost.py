"""ospod.cost: the usage files added up by folder, known answers and refused inputs."""

import pytest

from ospod import cost


def _usage(path, cpu, wall=1.0, rss=10.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"cpu_s = {cpu}\nwall_s = {wall}\nmax_rss_mb = {rss}\n")


def test_groups_add_up_by_folder(tmp_path):
    _usage(tmp_path / "ospod/spec/lane/tt/write/write.usage", 120.0, rss=300)
    _usage(tmp_path / "ospod/spec/lane/tt/read/read.usage", 60.0, rss=500)
    _usage(tmp_path / "ospod/spec/model/tt/vref/vref.usage", 6.0)
    found = cost.groups(tmp_path, 4)
    assert found["ospod/spec/lane/tt"] == {"decks": 2, "cpu_s": 180.0, "max_rss_mb": 500.0}
    assert found["ospod/spec/model/tt"]["cpu_s"] == 6.0
    text = cost.report(found)
    lines = text.splitlines()
    assert lines[1].startswith("ospod/spec/lane/tt")          # the costliest first
    assert "3.10" in lines[-1]                                  # 186 s in all
    # a shallower grouping adds both benches into one group
    assert cost.groups(tmp_path, 2)["ospod/spec"]["cpu_s"] == 186.0


def test_the_costliest_first_in_both_orders(tmp_path):
    _usage(tmp_path / "a/x.usage", 5.0)
    _usage(tmp_path / "b/x.usage", 50.0)
    assert cost.report(cost.groups(tmp_path, 1)).splitlines()[1].startswith("b ")
    _usage(tmp_path / "a/x.usage", 500.0)
    assert cost.report(cost.groups(tmp_path, 1)).splitlines()[1].startswith("a ")


@pytest.mark.parametrize("text", ["cpu_s = 1\nwall_s = 1\n",                       # a field missing
                                  "cpu_s = 1\nwall_s = 1\nmax_rss_mb = x\n",        # garbled
                                  "cpu_s = 1\ncpu_s = 2\nwall_s = 1\nmax_rss_mb = 1\n",
                                  "cpu_s = -1\nwall_s = 1\nmax_rss_mb = 1\n", ""])
def test_a_bad_usage_file_fails(tmp_path, text):
    (tmp_path / "d").mkdir()
    (tmp_path / "d/x.usage").write_text(text)
    with pytest.raises(cost.CostError):
        cost.groups(tmp_path, 1)
    assert cost.main([str(tmp_path)]) == 1


def test_no_usage_or_no_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.groups(tmp_path, 1)
    assert cost.main([str(tmp_path / "missing")]) == 1
