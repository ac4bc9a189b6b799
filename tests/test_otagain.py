# OTA gain read in place

import pytest

from hoisense import otagain, spice


def write(tmp_path, text):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    return path


def test_known_gain(tmp_path):
    print("3-4-5 triangle at 500 kHz")
    assert otagain.gain_db(write(tmp_path, "5.0e5 30 -40\n")) == pytest.approx(33.9794, abs=1e-4)
    assert otagain.gain_db(write(tmp_path, "5.0e5 -0.06 0.08\n")) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("text", ["", "5e5 30\n", "5e5 30 40\n5e5 30 40\n", "4e5 30 40\n", "5e5 nan 40\n", "5e5 0 0\n",
                                  "frequency real imaginary\n"])
def test_garbled_table_fails(tmp_path, text):
    print(f"refuses {text!r}")
    with pytest.raises(spice.SimulationError):
        otagain.gain_db(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        otagain.gain_db(tmp_path / "absent.txt")


def test_lines_set_codes_and_probe_first_resonator():
    print("control lines for FTRIM1 = 300, QTRIM1 = 16")
    lines = otagain.gain_lines(spice.Setting(ftrim1=300, qtrim1=16), 1.62, "g.txt")
    assert "alter vftrim1_8 dc=1.62" in lines and "alter vftrim1_2 dc=1.62" in lines and "alter vftrim1_0 dc=0.0" in lines
    assert "alter vqtrim1_4 dc=1.62" in lines and "alter vqtrim1_3 dc=0.0" in lines
    assert "ac lin 1 500000 500000" in lines
    assert any("v(xdut.outp1) - v(xdut.outn1)) / (v(xdut.vgp1) - v(xdut.vgn1))" in line for line in lines)
