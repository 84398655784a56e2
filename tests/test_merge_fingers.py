from pathlib import Path

import pytest

from tools import merge_fingers
from tools.merge_fingers import MergeError, ground_small, merge, parse_number

CASES = Path(__file__).resolve().parent / "cases"

HEAD = ".subckt cell A B G G2 S VDD VSS\n"
TAIL = ".ends cell\n"
FINGER = "X{n} A {gate} S {bulk} sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w={w} l={l}\n"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "mos" in line:
            found[tokens[0]] = (tokens[1:6], dict(token.split("=") for token in tokens[6:]))
    return found


def finger(n, gate="G", bulk="VSS", w="4u", l="0.13u"):
    return FINGER.format(n=n, gate=gate, bulk=bulk, w=w, l=l)


# merging

def test_three_fingers_one_flipped():
    text, before, after = merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (3, 1)
    (nodes, params), = devices(text).values()
    assert nodes == ["A", "G", "S", "VSS", "sg13_lv_nmos"]
    assert params["m"] == "3"
    # drain side on A: 0.76 + 0.9 (the flipped finger's as) + 0.76, over three
    assert parse_number(params["ad"]) == pytest.approx(2.42e-12 / 3, rel=1e-9)
    assert parse_number(params["as"]) == pytest.approx(3.22e-12 / 3, rel=1e-9)
    assert parse_number(params["pd"]) == pytest.approx(14.76e-6 / 3, rel=1e-9)
    assert parse_number(params["ps"]) == pytest.approx(20.36e-6 / 3, rel=1e-9)
    assert params["w"] == "4u" and params["l"] == "0.13u" and params["pre_layout"] == "0"


def test_existing_m_counts_as_that_many_fingers():
    text, _, _ = merge(HEAD + finger(0) + finger(1).replace("ad=1p", "ad=4p m=2") + TAIL)
    (_, params), = devices(text).values()
    assert params["m"] == "3"
    assert parse_number(params["ad"]) == pytest.approx(3e-12, rel=1e-9)


@pytest.mark.parametrize("other", [
    {"gate": "G2"}, {"bulk": "VDD"}, {"l": "0.5u"}, {"w": "2u"},
])
@pytest.mark.parametrize("reverse", [False, True])
def test_differing_fingers_stay_apart(other, reverse):
    lines = [finger(0), finger(1), finger(2, **other)]
    if reverse:
        lines.reverse()
    text, before, after = merge(HEAD + "".join(lines) + TAIL)
    assert (before, after) == (3, 2)
    counts = sorted(params["m"] for _, params in devices(text).values())
    assert counts == ["1", "2"]


def test_different_drain_nets_stay_apart():
    text, _, after = merge(HEAD + finger(0) + finger(1).replace(" S ", " B ") + TAIL)
    assert after == 2


def test_wiring_copied_verbatim():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = merge(source)
    kept = [line for line in source.splitlines() if "sg13_lv_nmos" not in line]
    assert [line for line in text.splitlines() if "sg13_lv_nmos" not in line] == kept


def test_continuation_lines_kept():
    source = HEAD + "Cw0 A\n+ B 1f\n" + finger(0) + TAIL
    text, _, _ = merge(source)
    assert "Cw0 A\n+ B 1f\n" in text


# failures

@pytest.mark.parametrize("line", [
    "X9 A G S sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u\n",
    "X9 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p w=4u l=0.13u\n",
    "X9 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4x l=0.13u\n",
    "X9 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u 7\n",
    "Cw9 A B\n",
    "Rx A B ten\n",
    "M1 A G S VSS nmos w=4u\n",
    "garbage\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(MergeError):
        merge(HEAD + finger(0) + line + TAIL)


def test_missing_ends_fails():
    with pytest.raises(MergeError, match="ends"):
        merge(HEAD + finger(0))


def test_empty_input_fails():
    with pytest.raises(MergeError, match="empty"):
        merge("\n")


def test_missing_file_fails(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    out.write_text("stale\n")
    assert merge_fingers.main([str(tmp_path / "nothing.spice"), str(out)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not out.exists()


def test_width_check_catches_a_lost_finger(monkeypatch):
    real = merge_fingers.merge_group

    def short(fingers):
        merged = real(fingers)
        merged.params["m"] = str(len(fingers) - 1)
        return merged

    monkeypatch.setattr(merge_fingers, "merge_group", short)
    with pytest.raises(MergeError, match="w\\*m"):
        merge((CASES / "fingers.spice").read_text())


def test_command_writes_output(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(out)]) == 0
    assert "3 MOS fingers merged into 1 instances" in capsys.readouterr().out
    assert "m=3" in out.read_text()


def test_flipped_finger_first_sets_the_orientation():
    source = (CASES / "fingers.spice").read_text().splitlines(keepends=True)
    source[2], source[3] = source[3], source[2]
    text, _, _ = merge("".join(source))
    (nodes, params), = devices(text).values()
    assert nodes[:3] == ["S", "G", "A"]
    assert parse_number(params["ad"]) == pytest.approx(3.22e-12 / 3, rel=1e-9)
    assert parse_number(params["as"]) == pytest.approx(2.42e-12 / 3, rel=1e-9)


# grounding small coupling capacitors

COUPLED = (".subckt cell A B C VSS\n"
           "Cw0 A B 0.05f\n"
           "Cw1 A VSS 1f\n"
           "Cw2 B C 0.3f\n"
           "Cw3 C B 0.2f\n"
           "Cw4 VSS C 2f\n"
           "X0 A B VSS rsil l=17.17u w=0.5u\n"
           ".ends cell\n")


def capacitors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("C"):
            pair = tuple(sorted(tokens[1:3]))
            assert pair not in found
            found[pair] = parse_number(tokens[3])
    return found


def test_small_coupling_goes_to_ground_at_both_nets():
    text, before, after = ground_small(COUPLED, 0.1e-15)
    assert (before, after) == (5, 4)
    found = capacitors(text)
    assert found == pytest.approx({("A", "VSS"): 1.05e-15, ("B", "VSS"): 0.05e-15,
                                   ("B", "C"): 0.5e-15, ("C", "VSS"): 2e-15}, rel=1e-9)
    assert "X0 A B VSS rsil l=17.17u w=0.5u" in text


def test_threshold_is_a_bound_not_a_factor():
    found = capacitors(ground_small(COUPLED, 0.25e-15)[0])
    # the pair B-C is summed (0.5 fF) only after each of its capacitors is judged alone
    assert found == pytest.approx({("A", "VSS"): 1.05e-15, ("B", "VSS"): 0.55e-15,
                                   ("C", "VSS"): 2.5e-15, ("B", "C"): 0.2e-15}, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_each_net_keeps_its_total(reverse):
    lines = COUPLED.splitlines(keepends=True)
    body = lines[1:-1]
    if reverse:
        body.reverse()
    source = lines[0] + "".join(body) + lines[-1]
    found = capacitors(ground_small(source, 1e-15)[0])
    total = {net: sum(value for pair, value in found.items() if net in pair) for net in "ABC"}
    assert total == pytest.approx({"A": 1.05e-15, "B": 0.55e-15, "C": 2.5e-15}, rel=1e-9)
    assert ("B", "C") not in found


def test_ground_not_a_port_fails():
    with pytest.raises(MergeError, match="ground net"):
        ground_small(COUPLED.replace(" VSS\n", " GND\n", 1), 0.1e-15)


@pytest.mark.parametrize("line", ["Cw9 A A 1f\n", "Cw9 A B -1f\n", "Cw9 A B 1x\n"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MergeError):
        ground_small(COUPLED.replace(".ends", line + ".ends"), 0.1e-15)


def test_zero_threshold_fails():
    with pytest.raises(MergeError, match="above zero"):
        ground_small(COUPLED, 0.0)


def test_command_grounds_after_merging(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(out), "--ground-below", "0.5f"]) == 0
    assert "2 capacitors replaced by 3" in capsys.readouterr().out
    found = capacitors(out.read_text())
    assert found == pytest.approx({("A", "VSS"): 0.26195e-15, ("B", "VSS"): 0.26195e-15,
                                   ("S", "VSS"): 0.1106e-15}, rel=1e-9)
    assert "m=3" in out.read_text()
