#!/usr/bin/env python3
"""OTA loop gain in both resonators"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import spice, trim  # noqa: E402
from hoisense.stability import phase_margin_at_highest_crossing  # noqa: E402

# Each OTA's loops are broken between its outputs and its network, with the common-mode sense
# on the network side. Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), differential
# and common-mode runs apart. The whole input path, the coupling resistors and the comparator load stay.
CIRCUIT = """* supply, references and codes
vdd vdd 0 {vdd}
vref vref 0 0.9
iiref vdd iref 10u
vlow low 0 0
vhigh high 0 {vdd}
{codes}
xbias iref vref vcm ib1 ib2 vdd 0 bias
xcarrier low low low vref exc_p exc_n car vdd 0 carrier_driver

* bridge at full imbalance with pin parasitics
cb1 exc_p sns_p 4.5p
cb4 exc_n sns_n 4.5p
cb2 exc_p sns_n 3.5p
cb3 exc_n sns_p 3.5p
cpep exc_p 0 1p
cpen exc_n 0 1p
cpsp sns_p 0 1p
cpsn sns_n 0 1p
xrinp sns_p vgp1 0 sky130_fd_pr__res_high_po w=2 l=15.1
xrinn sns_n vgn1 0 sky130_fd_pr__res_high_po w=2 l=15.1

* first resonator, broken at its OTA outputs
xres1 vgp1 vgn1 oap1 oan1 outp1 outn1 {pins1} low vcm ib1 vdd 0 resonator
vb1p outp1 oap1 dc 0 ac 0
vb1n outn1 oan1 dc 0 ac 0
ib1p 0 outp1 dc 0 ac 0
ib1n 0 outn1 dc 0 ac 0

* coupling and second resonator, broken the same way
xr12p outp1 vgp2 0 sky130_fd_pr__res_high_po w=1 l=152.6
xr12n outn1 vgn2 0 sky130_fd_pr__res_high_po w=1 l=152.6
xres2 vgp2 vgn2 oap2 oan2 outp2 outn2 {pins2} low vcm ib2 vdd 0 resonator
vb2p outp2 oap2 dc 0 ac 0
vb2n outn2 oan2 dc 0 ac 0
ib2p 0 outp2 dc 0 ac 0
ib2n 0 outn2 dc 0 ac 0

* comparator and DAC as loads, DAC holding one NRZ state
xcomparator outp2 outn2 low d db vdd 0 comparator
xdac high low high low iref vgp1 vgn1 vgp2 vgn2 vdd 0 dac"""


def loop_control(stage, mode, first):
    """Voltage and current injection at one OTA's outputs, then the return ratio to a file."""
    sign = -1 if mode == "dm" else 1
    v_run, i_run = first, first + 1
    return [
        f"alter @vb{stage}p[acmag]=1",
        f"alter @vb{stage}n[acmag]={sign}",
        "ac dec 25 10k 1g",
        f"let tv = -(v(oap{stage}) + ({sign})*v(oan{stage}))/(v(outp{stage}) + ({sign})*v(outn{stage}))",
        f"alter @vb{stage}p[acmag]=0",
        f"alter @vb{stage}n[acmag]=0",
        f"alter @ib{stage}p[acmag]=1",
        f"alter @ib{stage}n[acmag]={sign}",
        "ac dec 25 10k 1g",
        f"let iamp = i(vb{stage}p) + ({sign})*i(vb{stage}n)",
        "let ti = iamp/(2 - iamp)",
        f"alter @ib{stage}p[acmag]=0",
        f"alter @ib{stage}n[acmag]=0",
        f"let t = (ac{v_run}.tv*ti - 1)/(ac{v_run}.tv + ti + 2)",
        f"wrdata loop_{mode}{stage}.txt real(t) imag(t)",
    ]


def circuit(setting, vdd):
    return CIRCUIT.format(vdd=vdd, codes="\n".join(spice.all_code_sources(setting, vdd)),
                          pins1=" ".join(spice.code_pins(1)), pins2=" ".join(spice.code_pins(2)))


def margins(setting, vdd, name, nodesets):
    """Phase margin of each loop at one set of codes."""
    _, _, folder, _ = spice.signoff_files()
    control = ["op"]
    run_index = 1
    for stage in (1, 2):
        for mode in ("dm", "cm"):
            control += loop_control(stage, mode, run_index)
            run_index += 2
    spice.run(spice.deck(f"OTA loop gain {setting}", [circuit(setting, vdd), *nodesets], control, top=False), name)

    result = {}
    for stage in (1, 2):
        for mode in ("dm", "cm"):
            path = folder / f"loop_{mode}{stage}.txt"
            freq, (real, imag) = spice.read_columns(path, 2)
            result[f"{mode}{stage}"] = phase_margin_at_highest_crossing(freq, real + 1j * imag)
    return result


def main():
    _, _, _, vdd = spice.signoff_files()
    print(f"stability bench at {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)

    # Choose both resonators' codes at this corner and temperature
    trimmer = trim.Trimmer(vdd)
    try:
        chosen = trim.trim_both(trimmer, log=lambda line: print(line, flush=True))
    finally:
        trimmer.close()

    # Both ends of each bank, in both resonators at once, and the chosen codes
    settings = {
        "chosen": chosen,
        "ftrim_0": spice.Setting(0, chosen.qtrim1, 0, chosen.qtrim2),
        "ftrim_511": spice.Setting(511, chosen.qtrim1, 511, chosen.qtrim2),
        "qtrim_0": spice.Setting(chosen.ftrim1, 0, chosen.ftrim2, 0),
        "qtrim_31": spice.Setting(chosen.ftrim1, 31, chosen.ftrim2, 31),
    }
    # Start every operating point from the chosen codes' solution. At ss_cold, -40 C, with both
    # banks at code 0, the whole circuit's operating point otherwise fails its gmin and source
    # stepping and lands in a state where one OTA has no loop gain.
    body = [circuit(chosen, vdd)]
    nodesets = trim.operating_point(body, "loop_op", top=False)

    worst = {}
    for label, setting in settings.items():
        found = margins(setting, vdd, f"loop_{label}", nodesets)
        print(f"{label} (F {setting.ftrim1}/{setting.ftrim2}, Q {setting.qtrim1}/{setting.qtrim2}): "
              + ", ".join(f"{key} {value.phase_margin_deg:.1f} deg at {value.crossing_hz / 1e6:.1f} MHz" for key, value in found.items()),
              flush=True)
        for key, value in found.items():
            if key not in worst or value.phase_margin_deg < worst[key][1].phase_margin_deg:
                worst[key] = (label, value)

    for key in ("dm1", "dm2", "cm1", "cm2"):
        label, value = worst[key]
        print(f"pm_{key}_deg = {value.phase_margin_deg:.2f}")
        print(f"crossing_{key}_hz = {value.crossing_hz:.4g}")
        print(f"worst {key} margin with codes {label}", flush=True)
    trim.print_codes(chosen)


if __name__ == "__main__":
    main()
