#!/usr/bin/env python3
"""Trim of the drawn resonator cell"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import spice, trim  # noqa: E402

# Both resonators as instances of the cell, with the bridge, Rin and R12 around them. IB and VCM
# come from bench sources through the impedances of the bias block; the comparator and the DAC
# are replaced by their input and output capacitances.
BENCH = """* supply, bias current and common mode
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 10n
iib1 vdd ib1 10u
rib1 vdd ib1 100meg
iib2 vdd ib2 10u
rib2 vdd ib2 100meg
vcommon common 0 0.9
rcommon common vcm 2.4meg
ccommon vcm 0 10p
vtest test 0 0

* bridge with the carrier held, pin parasitics and Rin
vexcp exc_p 0 0.9
vexcn exc_n 0 0
cbridge1 exc_p sns_p 4p
cbridge4 exc_n sns_n 4p
cbridge2 exc_p sns_n 4p
cbridge3 exc_n sns_p 4p
cpin_sns_p sns_p 0 1p
cpin_sns_n sns_n 0 1p
xrinp sns_p vgp1 0 sky130_fd_pr__res_high_po w=2 l=15.1
xrinn sns_n vgn1 0 sky130_fd_pr__res_high_po w=2 l=15.1
iinject sns_n sns_p dc 0 ac 1

* resonators and coupling
xres1 vgp1 vgn1 outp1 outn1 outp1 outn1 {pins1} test vcm ib1 vdd 0 resonator
xr12p outp1 vgp2 0 sky130_fd_pr__res_high_po w=1 l=152.6
xr12n outn1 vgn2 0 sky130_fd_pr__res_high_po w=1 l=152.6
xres2 vgp2 vgn2 outp2 outn2 outp2 outn2 {pins2} test vcm ib2 vdd 0 resonator

* DAC outputs and comparator inputs
cdacp1 vgp1 0 100f
cdacn1 vgn1 0 100f
cdacp2 vgp2 0 100f
cdacn2 vgn2 0 100f
ccompp outp2 0 20f
ccompn outn2 0 20f
{codes}"""


def bench(vdd):
    body = BENCH.format(vdd=vdd, pins1=" ".join(spice.code_pins(1)), pins2=" ".join(spice.code_pins(2)),
                        codes="\n".join(spice.all_code_sources(spice.Setting(), vdd)))
    return body.split("\n")


def main():
    _, _, _, vdd = spice.signoff_files()
    print(f"resonator cell trim at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    trimmer = trim.Trimmer(vdd, body=bench(vdd), outputs=("outp1", "outn1", "outp2", "outn2"))
    try:
        setting = trim.trim_both(trimmer, log=lambda line: print(line, flush=True))
        first = trimmer.fit(trim.view(setting, 1), 1)
        second = trimmer.fit(setting, 2)
    finally:
        trimmer.close()
    print(f"f0_error_pct = {(first.f0_hz / trim.TARGET - 1) * 100:.4f}")
    print(f"f2_minus_f1_pct = {(second.f0_hz / first.f0_hz - 1) * 100:.4f}")
    print(f"q1_trimmed = {first.q:.1f}")
    trim.print_codes(setting)


if __name__ == "__main__":
    main()
