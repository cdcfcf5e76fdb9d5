import subprocess
import sys
from pathlib import Path

import pytest

from tidetank import merge

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def instances(text):
    """Element lines by name, each as nodes and parameters."""
    found = {}
    for line in text.splitlines():
        if not line or line[0] in "*.+":
            continue
        tokens = line.split()
        params = {key: value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}
        found[tokens[0]] = ([token for token in tokens[1:] if "=" not in token], params)
    return found


def value(params, key):
    return merge.number(params[key], key)


def total(params, key):
    return value(params, key) * value(params, "m")


def test_fingers_in_both_orders_become_one_instance():
    merged, before, after = merge.merge((CASES / "merge_fingers.spice").read_text())
    found = instances(merged)
    assert (before, after) == (5, 3)
    assert "X1" not in found and "X4" not in found

    nodes, params = found["X0"]
    assert nodes == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert params["m"] == "3"
    assert value(params, "w") == pytest.approx(2e-6)
    assert "ng" not in params
    assert params["pre_layout"] == "0"
    assert total(params, "ad") == pytest.approx(1.1e-12)
    assert total(params, "pd") == pytest.approx(6.6e-6)
    assert total(params, "as") == pytest.approx(1.5e-12)
    assert total(params, "ps") == pytest.approx(10e-6)


def test_other_nets_and_elements_pass_unchanged():
    text = (CASES / "merge_fingers.spice").read_text()
    merged, _, _ = merge.merge(text)
    kept = [line for line in text.splitlines() if not line.startswith(("X0", "X1", "X4", "+"))]
    assert [line for line in merged.splitlines() if not line.startswith("X0")] == kept
    assert "* wiring" in merged
    assert "C0 d s 1.5e-15" in merged
    assert "X5 d s sn cap_cmim l=10u w=10u" in merged


def test_different_devices_stay_apart():
    text = (CASES / "merge_apart.spice").read_text()
    merged, before, after = merge.merge(text)
    assert (before, after) == (8, 8)
    assert merged == text


def test_zero_area_fingers_merge_only_among_themselves():
    merged, before, after = merge.merge((CASES / "merge_zero_area.spice").read_text())
    found = instances(merged)
    assert (before, after) == (6, 4)

    nodes, params = found["X0"]
    assert nodes[:4] == ["a", "g", "b", "vss"]
    assert params["m"] == "2"
    assert params["as"] == "0" and params["ps"] == "0"
    assert total(params, "ad") == pytest.approx(2.65e-12)

    assert "X2 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1.5u pre_layout=0" in merged
    assert "X3 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=32p ps=227u w=5u l=1.5u pre_layout=0" in merged

    nodes, params = found["X4"]
    assert params["m"] == "2"
    assert total(params, "ad") == pytest.approx(1.06e-12)
    assert total(params, "as") == pytest.approx(0.3e-12)
    assert total(params, "pd") == pytest.approx(7.06e-6)
    assert total(params, "ps") == pytest.approx(2.0e-6)


@pytest.mark.parametrize("text, value", [("0.38p", 0.38e-12), ("2.38u", 2.38e-6), ("1.25848m", 1.25848e-3),
                                         ("1e15", 1e15), ("3meg", 3e6), ("5", 5.0), ("0.18701n", 0.18701e-9)])
def test_numbers(text, value):
    assert merge.number(text, "test") == pytest.approx(value)
    assert merge.number(merge.engineering(value), "test") == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("case, message", [("merge_garbled_value", "2q"), ("merge_garbled_nodes", "four nodes"),
                                           ("merge_garbled_truncated", "no .ends"),
                                           ("merge_garbled_parameter", "no name=value")])
def test_garbled_netlists_are_refused(case, message):
    with pytest.raises(merge.NetlistError, match=message):
        merge.merge((CASES / f"{case}.spice").read_text())


@pytest.mark.parametrize("text", ["", "* only a comment\n", "+ w=2u\n.subckt a b\n.ends\n", ".ends a\n",
                                  ".subckt a b\n.subckt c d\n.ends\n.ends\n", ".subckt a b\n1 2 3\n.ends\n"])
def test_broken_structure_is_refused(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(text)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tidetank.merge", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_merged_netlist(tmp_path):
    out = tmp_path / "pair.spice"
    result = run(CASES / "merge_fingers.spice", out)
    assert result.returncode == 0, result.stderr
    assert "5 MOS instances into 3" in result.stdout
    assert out.read_text() == merge.merge((CASES / "merge_fingers.spice").read_text())[0]


def test_command_fails_on_missing_or_garbled_input(tmp_path):
    out = tmp_path / "out.spice"
    result = run(tmp_path / "absent.spice", out)
    assert result.returncode != 0 and "absent.spice" in result.stderr
    result = run(CASES / "merge_garbled_truncated.spice", out)
    assert result.returncode != 0 and "no .ends" in result.stderr
    assert not out.exists()


def chain_netlist(segments):
    lines = [".subckt bias_chain top bottom vss", "xgate top top vss vss sg13_lv_nmos w=1u l=1u"]
    nodes = ["top"] + [f"j{k}" for k in range(1, segments)] + ["bottom"]
    for k in range(segments):
        lines.append(f"x{k} {nodes[k]} {nodes[k + 1]} vss rppd l=10u w=0.5u")
    for k in range(1, segments):
        lines.append(f"c{k} j{k} vss 1f")
    lines.append("cport j1 top 2f")
    return "\n".join(lines + [".ends bias_chain"]) + "\n"


def test_resistor_chain_keeps_every_fourth_joint():
    text, segments, pieces = merge.collapse_chains(chain_netlist(8))
    assert (segments, pieces) == (8, 3)
    resistors = [line.split() for line in text.splitlines() if " rppd " in line]
    assert sorted(r[5] for r in resistors) == ["l=20u", "l=20u", "l=40u"]
    assert {(r[1], r[2]) for r in resistors} == {("top", "j2"), ("j2", "j6"), ("j6", "bottom")}

    # every joint's capacitance lands on a kept joint, none on the chain's ends
    capacitors = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("c"):
            capacitors[tuple(sorted(words[1:3]))] = merge.number(words[3], "test")
    assert capacitors[("j2", "vss")] == pytest.approx(4e-15)
    assert capacitors[("j6", "vss")] == pytest.approx(3e-15)
    assert capacitors[("j2", "top")] == pytest.approx(2e-15)
    assert ("bottom", "vss") not in capacitors


def test_short_chain_passes_unchanged():
    text = chain_netlist(2)
    assert merge.collapse_chains(text) == (text, 0, 0)
