import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)


def instances(path):
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            table[tuple(words[1:5])] = parameters
    return table


def test_parallel_fingers_merge_with_summed_areas(tmp_path):
    print("merge_fingers: three fingers of one switch, one of them reversed")
    done = run(CASES / "fingers_extracted.spice", tmp_path / "merged.spice")
    assert done.returncode == 0, done.stderr
    table = instances(tmp_path / "merged.spice")
    first = table[("a", "gate_a", "mid", "vss")]
    assert first["ng"] == "3"
    assert float(first["w"]) == pytest.approx(9e-6)
    assert float(first["ad"]) == pytest.approx(2.16e-12)
    assert float(first["as"]) == pytest.approx(2.16e-12)
    assert float(first["pd"]) == pytest.approx(13.44e-6)
    assert first["pre_layout"] == "0"


def test_other_length_and_gate_stay_apart(tmp_path):
    print("merge_fingers: a finger of another length is not merged")
    run(CASES / "fingers_extracted.spice", tmp_path / "merged.spice")
    lines = [line for line in (tmp_path / "merged.spice").read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 3
    assert sorted(line.split("ng=")[1].split()[0] for line in lines) == ["1", "2", "3"]


def test_capacitors_are_kept(tmp_path):
    print("merge_fingers: wiring capacitors pass through")
    run(CASES / "fingers_extracted.spice", tmp_path / "merged.spice")
    text = (tmp_path / "merged.spice").read_text()
    assert "C0 a b 1.5f" in text and "C1 mid vss 2f" in text
    assert text.rstrip().endswith(".ends")


def test_missing_netlist_fails(tmp_path):
    print("merge_fingers: no input file")
    done = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert done.returncode != 0 and "merge_fingers:" in done.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_garbled_parameter_fails(tmp_path):
    print("merge_fingers: a width that is not a number")
    source = tmp_path / "garbled.spice"
    source.write_text((CASES / "fingers_extracted.spice").read_text().replace("w=3u l=0.13u pre_layout=0\nX2", "w=3x2 l=0.13u pre_layout=0\nX2"))
    done = run(source, tmp_path / "merged.spice")
    assert done.returncode != 0 and "not a SPICE number" in done.stderr


def test_merged_devices_take_schematic_names(tmp_path):
    print("merge_fingers: merged devices named as in the schematic, the odd finger keeps its own name")
    done = subprocess.run([sys.executable, SCRIPT, str(CASES / "fingers_extracted.spice"), str(tmp_path / "merged.spice"),
                           "--schematic", str(CASES / "fingers_schematic.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = sorted(line.split()[0] for line in (tmp_path / "merged.spice").read_text().splitlines() if line.startswith("X"))
    assert names == ["X5", "XSWITCH_A", "XSWITCH_B"]


def test_passives_take_schematic_names_where_unique(tmp_path):
    print("merge_fingers: a capacitor and a resistor named as in the schematic, unmatched ones keep their names")
    done = subprocess.run([sys.executable, SCRIPT, str(CASES / "passives_extracted.spice"), str(tmp_path / "merged.spice"),
                           "--schematic", str(CASES / "passives_schematic.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = {line.split()[0]: line.split()[1:3] for line in (tmp_path / "merged.spice").read_text().splitlines() if line.startswith("X")}
    assert names["XCOUPLE"] == ["b", "a"]
    assert names["XFILTER_A"] == ["a", "vss"]
    assert names["XFILTER_B"] == ["b", "vss"]
    assert names["XSERIES"] == ["b", "c"]
    assert names["X7"] == ["c", "vss"]


def test_shorted_dummies_are_dropped(tmp_path):
    print("merge_fingers: a dummy with every terminal on vss is left out")
    source = tmp_path / "dummy.spice"
    source.write_text((CASES / "fingers_extracted.spice").read_text().replace(".ends", "X9 vss vss vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0\n.ends"))
    done = run(source, tmp_path / "merged.spice")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "merged.spice").read_text()
    assert "vss vss vss vss" not in text
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 3


def test_parallel_units_become_one_device(tmp_path):
    print("merge_fingers: four resistor units become one of their summed width, two capacitor units one with m=2")
    done = subprocess.run([sys.executable, SCRIPT, str(CASES / "passives_extracted.spice"), str(tmp_path / "merged.spice"),
                           "--schematic", str(CASES / "passives_schematic.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = {line.split()[0]: line for line in (tmp_path / "merged.spice").read_text().splitlines() if line.startswith("X")}
    assert "w=3.2e-05" in lines["XWIDE"] and "m=" not in lines["XWIDE"]
    assert not any(name in lines for name in ("X10", "X11", "X12", "X14"))
    assert lines["X13"].endswith("m=2")


def test_small_couplings_go_to_ground(tmp_path):
    print("merge_fingers: a 0.4 fF coupling goes to vss at both ends, a 2 fF one stays")
    done = run(CASES / "passives_extracted.spice", tmp_path / "merged.spice")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "merged.spice").read_text()
    assert "C0 a vss 4e-16" in text and "C0b b vss 4e-16" in text and "C0 a b" not in text
    assert "C1 a c 2f" in text
