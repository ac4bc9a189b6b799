* One-bit current-steering DAC

.subckt dac D DB CLK TEST IREF VGP1 VGN1 VGP2 VGN2 VDD VSS

* unit current, IREF/40 in every unit device
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40 $ 40 units take IREF
xmpr VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20 mult=20 $ 5 uA for the PMOS diode
xmpd VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 $ 20 PMOS units

* input buffers
xid1 DX D VDD VSS dac_inv
xid2 DI DX VDD VSS dac_inv
xidb1 DBX DB VDD VSS dac_inv
xidb2 DBI DBX VDD VSS dac_inv
xit TESTB TEST VDD VSS dac_inv

* RZ timing, both edges of ZRB come from this one gate
xick CKB CLK VDD VSS dac_inv
xick2 CKI CKB VDD VSS dac_inv
xzr ZRB CKI TEST VDD VSS dac_nor2

* NRZ cells are negative, so they steer with DB
xnrz1 VGP1 VGN1 DBI DI TESTB IREF VBP VDD VSS dac_cell units={dac_nrz1_units/2}
xnrz2 VGP2 VGN2 DBI DI TESTB IREF VBP VDD VSS dac_cell units={dac_nrz2_units/2}

* RZ cells are positive and split while ZRB is low
xrz1 VGP1 VGN1 DI DBI ZRB IREF VBP VDD VSS dac_cell units={dac_rz1_units/2}
xrz2 VGP2 VGN2 DI DBI ZRB IREF VBP VDD VSS dac_cell units={dac_rz2_units/2}

* wire loads
cwvbp VBP VSS 20f
cwvbn IREF VSS 20f
cwzrb ZRB VSS 10f
cwdi DI VSS 10f
cwdbi DBI VSS 10f
.ends dac

* With EN high, X high sends the source to P and sinks from N. With EN low, half A
* sources into P and sinks from P, half B does the same on N.
.subckt dac_cell P N X XB EN VBN VBP VDD VSS units=1
xg1 S1 EN XB VDD VSS dac_nand2
xg2 S2 EN X VDD VSS dac_nand2
xi1 S1B S1 VDD VSS dac_inv
xi2 S2B S2 VDD VSS dac_inv
xha P N S1B S1 S2 S2B VBN VBP VDD VSS dac_half units={units}
xhb P N S2 S2B S1B S1 VBN VBP VDD VSS dac_half units={units}
.ends dac_cell

* half cell, PMOS switch gates active low and NMOS switch gates active high
* Regular-threshold NMOS switches sat near threshold with their source at 0.75 V
* (ss_cold) and dropped 0.3 V, so the steering switches are LVT.
.subckt dac_half P N GPP GPN GNP GNN VBN VBP VDD VSS units=1
xsrc SRC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units} $ L = 8 um keeps 0.3 %/V
xspp P GPP SRC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, 0.9 V of gate drive
xspn N GPN SRC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} mult={units} $ 0.25 uA a unit
xsnp P GNP SNK VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT, source near 0.9 V
xsnn N GNN SNK VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_half

.subckt dac_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_inv

.subckt dac_nand2 Y A B VDD VSS
xna Y A S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb S B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_nand2

.subckt dac_nor2 Y A B VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_nor2
