* Bias currents and common-mode reference

.subckt bias IREF VREF VCM IB1 IB2 VDD VSS

* input copy of the DAC's reference diode, which takes IREF itself
xmn PA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40 $ same unit as the DAC, 10 uA

* low-threshold PMOS diode for headroom at 1.62 V, cascode gate held 0.25 V below the mirror gate by rp
xrp PG PA VSS sky130_fd_pr__res_high_po w=0.35 l=25
xmpc PG PA PS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp PS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded outputs, 10 uA each
xmp1 PS1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc1 IB1 PA PS1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 PS2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc2 IB2 PA PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VCM low-pass, 2.4 MOhm and 10 pF
xrf1 VREF F1 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf2 F1 F2 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf3 F2 F3 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf4 F3 F4 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf5 F4 F5 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf6 F5 F6 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf7 F6 F7 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrf8 F7 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=293
xcf VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads
cwpg PG VSS 5f
cwpa PA VSS 5f
.ends bias
