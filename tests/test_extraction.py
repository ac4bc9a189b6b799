# Extracted netlist with merged MIM units

import pytest

from hoisense import extraction

PORTS = ["A", "B", "VSS"]

MAGIC = """* NGSPICE file created from resonator.ext - technology: sky130A

.subckt resonator
X0 A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 l=4.46 w=4.46
X1 A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 l=4.46 w=4.46
X2 m4_10_n20# A sky130_fd_pr__cap_mim_m3_1 l=4.46 w=4.46
X3 A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 l=28.33 w=28.33
X4 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X5 A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 l=4.46
+ w=4.46
C0 A VSS 2.5f
C1 m4_10_n20# VSS 1.25f $ **FLOATING
.ends
"""


def merged_mim(text):
    """(top, bottom, width, count) of every merged MIM line."""
    rows = []
    for line in text.splitlines():
        if line.startswith("Xmim"):
            words = line.split()
            values = dict(word.split("=") for word in words[4:])
            assert values["m"] == values["mult"]
            rows.append((words[1], words[2], values["w"], int(values["m"])))
    return rows


def test_parallel_units_merge():
    print("three equal units in parallel become one device of m = mult = 3")
    text = extraction.merge(MAGIC, PORTS, "resonator")
    rows = merged_mim(text)
    assert ("A", "m4_10_n20_h", "4.46", 3) in rows
    assert ("A", "m4_10_n20_h", "28.33", 1) in rows
    print("plates swapped stay apart, because a MIM's top plate comes first")
    assert ("m4_10_n20_h", "A", "4.46", 1) in rows
    assert sum(count for *_, count in rows) == 5


def test_ports_follow_schematic_and_others_stay():
    text = extraction.merge(MAGIC, ["VSS", "B", "A"], "resonator")
    assert ".subckt resonator VSS B A" in text
    assert "X4 B A VSS VSS sky130_fd_pr__nfet_01v8" in text
    assert "C0 A VSS 2.5f" in text
    assert "C1 m4_10_n20_h VSS 1.25f" in text
    assert "#" not in text


def test_port_missing_fails():
    with pytest.raises(extraction.ExtractionError, match="OUTP"):
        extraction.merge(MAGIC, PORTS + ["OUTP"], "resonator")


@pytest.mark.parametrize("garbled", [
    MAGIC.replace("C0 A VSS 2.5f", "L0 A VSS 1n"),
    MAGIC.replace("C0 A VSS 2.5f", "C0 A VSS"),
    MAGIC.replace("sky130_fd_pr__nfet_01v8 ad", "nfet ad"),
    MAGIC.replace("l=0.15", "l="),
    MAGIC.replace(".ends", ""),
    MAGIC.replace("A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 l=28.33", "A m4_10_n20# sky130_fd_pr__cap_mim_m3_1 m=2 mult=3 l=28.33"),
    "",
])
def test_garbled_extraction_fails(garbled):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(garbled, PORTS, "resonator")


def test_schematic_ports(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* cell\n.subckt other X Y\n.ends\n.subckt resonator A B\n+ VSS units=2\n.ends\n")
    assert extraction.subckt_ports(schematic, "resonator") == ["A", "B", "VSS"]
    with pytest.raises(extraction.ExtractionError):
        extraction.subckt_ports(schematic, "absent")


def test_missing_file_fails(tmp_path):
    assert extraction.main([str(tmp_path / "absent.spice"), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
