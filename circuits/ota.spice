* Two-stage Miller OTA

* The common-mode sense inputs (SENP SENN) are pins of their own so that the stability
* testbench can break both loops between the outputs and the network.
.subckt ota INP INN OUTP OUTN SENP SENN VCM IB VDD VSS

* bias diode, 10 uA unit at 1.25 uA/um for a 0.13 V saturation voltage
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1

* tail, 17 units, long for output resistance
xmt TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=136 l=2 ad=39.44 as=39.44 pd=272.58 ps=272.58

* input pair, 85 uA each in weak inversion (gm/Id of about 23) for noise
xm1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 mult=4
xm2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 mult=4

* First-stage loads, 8.5 times the common-mode diode and its resistor. The 0.3 V across
* the source resistors sets the load noise, and the low threshold keeps CMC near 0.6 V at ss_cold.
xm3 XP CMC SP VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=0.5 ad=19.72 as=19.72 pd=136.58 ps=136.58
xm4 XN CMC SN VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=0.5 ad=19.72 as=19.72 pd=136.58 ps=136.58
xrsp3 VDD SP VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=58 m=17 mult=17
xrsn4 VDD SN VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=58 m=17 mult=17

* second stage, 120 uA each, 1.7 mS keeps the output pole above the loop crossing
xm5 OUTP XP VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm6 OUTN XN VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm7 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xm8 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* Miller compensation, 3.6 pF for the input pair's 1.9 mS, as two 30 um units because the
* kit's generator stops at 30 um. The zero resistor is 1.4 kOhm, about 2.4/gm of the second
* stage, so the zero sits in the left half plane: at 950 Ohm the second resonator's margin fell
* to 54.7 degrees at ss_cold, 125 C, code 511.
xrzp XP ZP VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.5
xrzn XN ZN VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.5
xccp OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
xccn OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* output common-mode sense, 100 kOhm against the 3 kOhm load
xrsp SENP CMS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
xrsn SENN CMS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
xcsp SENP CMS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn SENN CMS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Common-mode amplifier with split tails. The degeneration sets the common-mode
* crossing near 3 MHz, and CMR copies the CMC drain voltage to cancel drain-induced offset.
xm9 CMC CMS S9 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xm10 CMR VCM S10 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmt9 S9 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt10 S10 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdeg S9 S10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=110
xm12 CMC CMC S12 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm13 CMR CMR S13 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The diode resistors stay on the generic model, which has the same value and is drawn and
* compared as the 0.35 um one. With the fixed-width model on both the loads and the diodes,
* ngspice's operating point lands in the stuck state (XP and XN low, outputs at VDD).
xrs12 VDD S12 VSS sky130_fd_pr__res_high_po w=0.35 l=58 m=2 mult=2
xrs13 VDD S13 VSS sky130_fd_pr__res_high_po w=0.35 l=58 m=2 mult=2

* Start-up: DET falls only when the load diode starves, then KICK pulls both first-stage
* outputs low. In normal operation both legs draw only the 0.13 uA of xmds. The kick devices
* are weak, because a strong kick gave the whole circuit's operating point a false solution.
xmdet DET CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its leakage at ff_hot stays far below xmds
xmds DET IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp KICK DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn KICK IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp XP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn XN KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
