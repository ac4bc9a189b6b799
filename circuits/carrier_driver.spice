* Carrier driver

.subckt carrier_driver CLK RST_N TEST VREF EXC_P EXC_N CAR VDD VSS

* clock and control buffers
xick CLKB CLK VDD VSS carrier_inv wn=0.5 wp=1
xitest TESTB TEST VDD VSS carrier_inv wn=0.42 wp=0.42

* Johnson counter on the falling edge of CLK, held while TEST is high
xiq2 Q2B Q2 VDD VSS carrier_inv wn=0.42 wp=0.42
xhold1 H1 TEST Q1 VDD VSS carrier_nand2
xrun1 R1 TESTB Q2B VDD VSS carrier_nand2
xd1 D1 H1 R1 VDD VSS carrier_nand2
xhold2 H2 TEST Q2 VDD VSS carrier_nand2
xrun2 R2 TESTB Q1 VDD VSS carrier_nand2
xd2 D2 H2 R2 VDD VSS carrier_nand2
xff1 D1 CLKB RST_N Q1 VDD VSS carrier_flop
xff2 D2 CLKB RST_N Q2 VDD VSS carrier_flop

* carrier phase output
xicar1 CARB Q2 VDD VSS carrier_inv wn=0.42 wp=0.42
xicar2 CAR CARB VDD VSS carrier_inv wn=0.5 wp=1

* break-before-make phases
* Each NOR waits for the other phase's last gate (the NMOS gate, which falls after its
* PMOS gate has risen), so both switches of a node are off before either turns on.
xnora ARAW CARB BON VDD VSS carrier_nor2 wn=0.42 wp=0.84
xnorb BRAW CAR AON VDD VSS carrier_nor2 wn=0.42 wp=0.84
xia1 AX ARAW VDD VSS carrier_inv wn=0.5 wp=1
xia2 AY AX VDD VSS carrier_inv wn=1.5 wp=3
xia3 AOFF AY VDD VSS carrier_inv wn=4 wp=8 $ fanout 4 taper to the switches
xia4 AON AOFF VDD VSS carrier_inv wn=4 wp=8
xib1 BX BRAW VDD VSS carrier_inv wn=0.5 wp=1
xib2 BY BX VDD VSS carrier_inv wn=1.5 wp=3
xib3 BOFF BY VDD VSS carrier_inv wn=4 wp=8
xib4 BON BOFF VDD VSS carrier_inv wn=4 wp=8

* EXC_P switches, to VREF in phase A and to VSS in phase B
xpp EXC_P AOFF VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ LVT, 0.9 V of gate drive
xpn EXC_P AON VREF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps near VSS
xpg EXC_P BON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ well under 100 Ohm

* EXC_N switches, the mirror image
xnp EXC_N BOFF VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
xnn EXC_N BON VREF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xng EXC_N AON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
cwck CLKB VSS 5f
cwaon AON VSS 10f
cwaoff AOFF VSS 10f
cwbon BON VSS 10f
cwboff BOFF VSS 10f
.ends carrier_driver

.subckt carrier_inv Y A VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends carrier_inv

.subckt carrier_nor2 Y A B VDD VSS wn=0.42 wp=0.84
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa S A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends carrier_nor2

.subckt carrier_nand2 Y A B VDD VSS wn=0.42 wp=0.42
xna Y A S VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb S B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends carrier_nand2

.subckt carrier_nand3 Y A B C VDD VSS wn=0.63 wp=0.42
xna Y A S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb S1 B S2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc S2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends carrier_nand3

* edge-triggered flop of six gates, rising edge of CK, cleared by CLR_N
* Static gates only, so no pass-gate node can race or share charge on a clock edge.
.subckt carrier_flop D CK CLR_N Q VDD VSS
xg1 G1 G4 G2 VDD VSS carrier_nand2
xg2 G2 G1 CLR_N CK VDD VSS carrier_nand3
xg3 G3 G2 CK G4 VDD VSS carrier_nand3
xg4 G4 G3 CLR_N D VDD VSS carrier_nand3
xg5 Q G2 QB VDD VSS carrier_nand2
xg6 QB Q CLR_N G3 VDD VSS carrier_nand3
.ends carrier_flop
