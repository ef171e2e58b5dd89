import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests" / "cases"))

import rules_layouts as cases  # noqa: E402

SCRIPT = REPO / "layout" / "rules.py"


# helpers

def run_rules(gds, *options, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], cwd=REPO,
                            env=env, capture_output=True, text=True, timeout=120)
    counts = {}
    worst = {}
    rule = None
    for line in result.stdout.splitlines():
        row = re.match(r"(\S+)\s+(\d+)  ", line)
        if row:
            rule = row.group(1)
            counts[rule] = int(row.group(2))
        elif line.strip().startswith("worst:"):
            worst[rule] = line.strip()
    return result, counts, worst


def build(tmp_path, builder, *arguments, **options):
    path = tmp_path / f"{builder.__name__}.gds"
    builder(path, *arguments, **options)
    return path


def failing(counts):
    return sorted(rule for rule, count in counts.items() if count)


def kit_env(root):
    return dict(os.environ, PDK_ROOT=str(root))


# latch-up tie reach

def test_tie_reach_just_inside(tmp_path):
    result, counts, _ = run_rules(build(tmp_path, cases.tie_reach, 19.9))
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts["LU.b"] == 0
    assert "rules: PASS" in result.stdout


def test_tie_reach_just_beyond(tmp_path):
    result, counts, worst = run_rules(build(tmp_path, cases.tie_reach, 20.1))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(counts) == ["LU.b"]
    distance, x, y = map(float, re.search(r"([\d.]+) um from a tie, at \(([\d.-]+), ([\d.-]+)\)",
                                          worst["LU.b"]).groups())
    assert distance == pytest.approx(20.1, abs=0.02)
    assert x == pytest.approx(21.05, abs=0.1) and y == pytest.approx(0.5, abs=0.6)


def test_isolated_pwell_counts_as_pwell(tmp_path):
    result, counts, _ = run_rules(build(tmp_path, cases.isolated_well))
    assert result.returncode == 1
    assert failing(counts) == ["LU.b"]


def test_no_substrate_tie(tmp_path):
    result, counts, worst = run_rules(build(tmp_path, cases.untied))
    assert result.returncode == 1
    assert counts["LU.b"] == 2 and "no substrate tie" in worst["LU.b"]


# wide-metal spacing

WIDE_FAILS = [
    ("Metal1", 0.31, 0.21, 1.1, "M1.e"),
    ("Metal2", 0.40, 0.23, 1.1, "M2.e"),
    ("Metal3", 0.40, 0.23, 1.1, "M3.e"),
    ("Metal4", 0.40, 0.23, 1.1, "M4.e"),
    ("Metal5", 0.40, 0.23, 1.1, "M5.e"),
    ("Metal1", 10.1, 0.59, 10.5, "M1.f"),
    ("Metal3", 10.1, 0.59, 10.5, "M3.f"),
    ("Metal5", 10.1, 0.59, 10.5, "M5.f"),
    ("TopMetal2", 5.1, 4.9, 51, "TM2.bR"),
]

WIDE_PASSES = [
    ("Metal1", 0.31, 0.23, 1.1),
    ("Metal1", 0.29, 0.21, 1.1),
    ("Metal1", 0.31, 0.21, 0.9),
    ("Metal2", 0.40, 0.25, 1.1),
    ("Metal2", 0.38, 0.23, 1.1),
    ("Metal5", 0.40, 0.23, 0.9),
    ("Metal1", 10.1, 0.61, 10.5),
    ("Metal1", 9.9, 0.59, 10.5),
    ("Metal4", 10.1, 0.59, 9.5),
    ("TopMetal2", 5.1, 5.1, 51),
    ("TopMetal2", 4.9, 4.9, 51),
    ("TopMetal2", 5.1, 4.9, 49),
]


@pytest.mark.parametrize("layer, width, space, run, rule", WIDE_FAILS)
def test_wide_spacing_just_under(tmp_path, layer, width, space, run, rule):
    result, counts, worst = run_rules(build(tmp_path, cases.wide_pair, layer, width, space, run))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(counts) == [rule]
    found, x, y = map(float, re.search(r"space ([\d.]+) um, at \(([\d.-]+), ([\d.-]+)\)",
                                       worst[rule]).groups())
    assert found == pytest.approx(space, abs=0.001)
    assert x == pytest.approx(1 + run / 2, abs=0.01)
    assert y == pytest.approx(width + space / 2, abs=0.01)


@pytest.mark.parametrize("layer, width, space, run", WIDE_PASSES)
def test_wide_spacing_just_over(tmp_path, layer, width, space, run):
    result, counts, _ = run_rules(build(tmp_path, cases.wide_pair, layer, width, space, run))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(counts) == 12 and failing(counts) == []


def test_inductor_is_exempt_on_topmetal2(tmp_path):
    result, counts, _ = run_rules(build(tmp_path, cases.wide_pair, "TopMetal2", 5.1, 4.9, 51,
                                        inductor=True))
    assert result.returncode == 0, result.stdout + result.stderr


# checks that cannot run

def test_missing_file(tmp_path):
    result, _, _ = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    result, _, _ = run_rules(path)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_missing_layer_map(tmp_path):
    (tmp_path / "nokit").mkdir()
    result, _, _ = run_rules(build(tmp_path, cases.tie_reach, 10), env=kit_env(tmp_path / "nokit"))
    assert result.returncode == 2
    assert "no layer map" in result.stderr


def test_layer_map_lacking_a_layer(tmp_path):
    folder = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sg13g2.lyp").write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
        "</properties></layer-properties>\n")
    result, _, _ = run_rules(build(tmp_path, cases.tie_reach, 10), env=kit_env(tmp_path / "nokit"))
    assert result.returncode == 2
    assert "lacks pSD.drawing" in result.stderr


def test_cell_not_found(tmp_path):
    result, _, _ = run_rules(build(tmp_path, cases.tie_reach, 10), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_several_top_cells(tmp_path):
    path = build(tmp_path, cases.two_tops)
    result, _, _ = run_rules(path)
    assert result.returncode == 2
    assert "--cell" in result.stderr
    result, counts, _ = run_rules(path, "--cell", "RIGHT")
    assert result.returncode == 0 and "cell RIGHT" in result.stdout


def test_empty_layout(tmp_path):
    result, _, _ = run_rules(build(tmp_path, cases.empty))
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


# floating nets of the extracted netlist

def netlist(tmp_path, *names):
    path = tmp_path / "extracted.spice"
    lines = [".subckt core a b", "R0 a b rppd l=20u w=1u"]
    lines += [f"Rfloat{index} {name} 0 1e15" for index, name in enumerate(names)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_resistor_bodies_are_not_violations(tmp_path):
    gds = build(tmp_path, cases.resistor_bodies)
    result, counts, _ = run_rules(gds, "--netlist", netlist(tmp_path, "net_0_0_61", "net_10_5_3"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts["float"] == 0
    assert "2 of 2 floating nets are poly resistor bodies, 2 bodies drawn" in result.stdout


def test_floating_wire_fails(tmp_path):
    gds = build(tmp_path, cases.resistor_bodies)
    result, counts, worst = run_rules(gds, "--netlist",
                                      netlist(tmp_path, "net_0_0_61", "net_n5_25_2_5"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(counts) == ["float"]
    assert "net_n5_25_2_5 is in no resistor body" in worst["float"]
    assert "at (-5.250, 2.500)" in worst["float"]


def test_second_floating_net_in_one_body_fails(tmp_path):
    gds = build(tmp_path, cases.resistor_bodies)
    result, counts, _ = run_rules(gds, "--netlist", netlist(tmp_path, "net_0_0_61", "net_0_5_10"))
    assert result.returncode == 1
    assert counts["float"] == 1


def test_name_read_two_ways_takes_the_body_left_free(tmp_path):
    # net_n0_2_5 can only be the second body, so net_0_5_10, which reads into either,
    # is the first body's, in both orders of the netlist
    gds = build(tmp_path, cases.ambiguous_bodies)
    for names in (("net_0_5_10", "net_n0_2_5"), ("net_n0_2_5", "net_0_5_10")):
        result, counts, _ = run_rules(gds, "--netlist", netlist(tmp_path, *names))
        assert result.returncode == 0, result.stdout + result.stderr
        assert counts["float"] == 0


def test_name_read_two_ways_with_both_bodies_taken_fails(tmp_path):
    gds = build(tmp_path, cases.ambiguous_bodies)
    names = ("net_0_5_10", "net_n0_2_5", "net_0_6_9_5")
    result, counts, _ = run_rules(gds, "--netlist", netlist(tmp_path, *names))
    assert result.returncode == 1
    assert counts["float"] == 1


def test_floating_net_of_another_name_fails(tmp_path):
    gds = build(tmp_path, cases.resistor_bodies)
    result, counts, _ = run_rules(gds, "--netlist", netlist(tmp_path, "xa_stray"))
    assert result.returncode == 1
    assert counts["float"] == 1


def test_no_floating_net(tmp_path):
    result, counts, _ = run_rules(build(tmp_path, cases.resistor_bodies), "--netlist",
                                  netlist(tmp_path))
    assert result.returncode == 0 and counts["float"] == 0


def test_missing_netlist(tmp_path):
    result, _, _ = run_rules(build(tmp_path, cases.resistor_bodies), "--netlist",
                             tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no extracted netlist" in result.stderr
