* Carrier driver

.subckt carrier_driver CLK RST_N TEST VREF EXC_P EXC_N CAR VDD VSS

* clock and control buffers
xick CLKB CLK VDD VSS carrier_inv wn=0.5 wp=1
xicka CLKA CLKB VDD VSS carrier_inv wn=0.42 wp=0.84
xitest TESTB TEST VDD VSS carrier_inv wn=0.42 wp=0.42

* Johnson counter on the falling edge of CLK, held while TEST is high
* The feedback is delayed by several ns, so a master is long closed when its D moves.
xireset CLR RST_N VDD VSS carrier_inv wn=0.42 wp=0.42
xdelay1 Q1 Q1D VDD VSS carrier_delay
xdelay2 Q2B Q2BD VDD VSS carrier_delay
xhold1 H1 TEST Q1 VDD VSS carrier_nand2
xrun1 R1 TESTB Q2BD VDD VSS carrier_nand2
xd1 D1 H1 R1 VDD VSS carrier_nand2
xhold2 H2 TEST Q2 VDD VSS carrier_nand2
xrun2 R2 TESTB Q1D VDD VSS carrier_nand2
xd2 D2 H2 R2 VDD VSS carrier_nand2
xff1 D1 CLKA CLKB RST_N CLR Q1 Q1B VDD VSS carrier_flop
xff2 D2 CLKA CLKB RST_N CLR Q2 Q2B VDD VSS carrier_flop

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

* clocked-inverter master-slave flop, master open while CLK is high, slave while it is low
* Each stage holds its level on a capacitor with no loop to regenerate, so a closed stage keeps
* its level when a long time step spans an edge of its input. The levels are held for half a
* clock period only, so CLK must keep running while TEST holds the count. CLR_N low forces MB
* high and SN low at any clock level, which also sets both nodes at the operating point.
.subckt carrier_flop D MEN SEN CLR_N CLR Q QB VDD VSS
* master, MB is the inverted input
xmpd PM D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for equal drive
xmpc MB SEN PM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ at 0.15 um it leaks 0.15 uA at ff_hot
xmnc MB MEN NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clock devices next to the held node
xmnd NM D NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnr NR CLR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpr MB CLR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage, as xmpc
xmc MB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1 $ 18 fF keeps clock feedthrough near 60 mV

* slave, SN follows the input
xspr PR CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspd PS MB PR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xspc SN MEN PS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsnc SN SEN NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnd NS MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnr SN CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc SN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1

* outputs
xqb QB SN VDD VSS carrier_inv wn=0.42 wp=0.84
xq Q QB VDD VSS carrier_inv wn=0.42 wp=0.84
.ends carrier_flop

* delay of several ns, a starved inverter into two MIM units
.subckt carrier_delay A Y VDD VSS
xn X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channels set the current
xp X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc X VSS sky130_fd_pr__cap_mim_m3_1 w=4.184 l=4.184 m=2 mult=2
xout Y X VDD VSS carrier_inv wn=0.42 wp=0.84
.ends carrier_delay
