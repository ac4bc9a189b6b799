* Single-amplifier resonator

* The amplifier outputs (OAP OAN) and the network (OUTP OUTN) are separate pins, joined one
* level up, so that the stability testbench can break the loop between them.
.subckt resonator VGP VGN OAP OAN OUTP OUTN FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 QT4 QT3 QT2 QT1 QT0 TEST VCM IB VDD VSS

* amplifier
xota VGP VGN OAP OAN OUTP OUTN VCM IB VDD VSS ota

* negative feedback, Rn = 2 units of 6.35 kOhm, each on the 0.69 um model
xrn1p OUTP RNP VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1 $ 6.35 kOhm unit
xrn2p RNP VGN VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1
xrn1n OUTN RNN VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1
xrn2n RNN VGP VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1

* positive feedback, Rp = 1 unit so Rp/Rn is exactly 1/2
xrpp OUTP MP VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1
xrpn OUTN MN VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.36 mult=1

* fixed capacitors from large units, Cp twice Cn's units, and a smaller Cp unit for the damping offset
xcnp OUTP VGN sky130_fd_pr__cap_mim_m3_1 w=28.33 l=28.33 m=8 mult=8
xcnn OUTN VGP sky130_fd_pr__cap_mim_m3_1 w=28.33 l=28.33 m=8 mult=8
xcpp MP VGP sky130_fd_pr__cap_mim_m3_1 w=28.33 l=28.33 m=16 mult=16
xcpn MN VGN sky130_fd_pr__cap_mim_m3_1 w=28.33 l=28.33 m=16 mult=16
xcep MP VGP sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41
xcen MN VGN sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41

* frequency bank, binary
xftinv0 FT0 FTB0 VDD VSS resonator_inverter
xcfnp0 OUTP CFNP0 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=1 mult=1
xsfnp0 CFNP0 VGN FTB0 VDD resonator_switch units=1
xcfnn0 OUTN CFNN0 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=1 mult=1
xsfnn0 CFNN0 VGP FTB0 VDD resonator_switch units=1
xcfpp0 MP CFPP0 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=2 mult=2
xsfpp0 CFPP0 VGP FTB0 VDD resonator_switch units=2
xcfpn0 MN CFPN0 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=2 mult=2
xsfpn0 CFPN0 VGN FTB0 VDD resonator_switch units=2
xftinv1 FT1 FTB1 VDD VSS resonator_inverter
xcfnp1 OUTP CFNP1 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=2 mult=2
xsfnp1 CFNP1 VGN FTB1 VDD resonator_switch units=2
xcfnn1 OUTN CFNN1 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=2 mult=2
xsfnn1 CFNN1 VGP FTB1 VDD resonator_switch units=2
xcfpp1 MP CFPP1 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=4 mult=4
xsfpp1 CFPP1 VGP FTB1 VDD resonator_switch units=4
xcfpn1 MN CFPN1 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=4 mult=4
xsfpn1 CFPN1 VGN FTB1 VDD resonator_switch units=4
xftinv2 FT2 FTB2 VDD VSS resonator_inverter
xcfnp2 OUTP CFNP2 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=4 mult=4
xsfnp2 CFNP2 VGN FTB2 VDD resonator_switch units=4
xcfnn2 OUTN CFNN2 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=4 mult=4
xsfnn2 CFNN2 VGP FTB2 VDD resonator_switch units=4
xcfpp2 MP CFPP2 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=8 mult=8
xsfpp2 CFPP2 VGP FTB2 VDD resonator_switch units=8
xcfpn2 MN CFPN2 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=8 mult=8
xsfpn2 CFPN2 VGN FTB2 VDD resonator_switch units=8
xftinv3 FT3 FTB3 VDD VSS resonator_inverter
xcfnp3 OUTP CFNP3 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=8 mult=8
xsfnp3 CFNP3 VGN FTB3 VDD resonator_switch units=8
xcfnn3 OUTN CFNN3 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=8 mult=8
xsfnn3 CFNN3 VGP FTB3 VDD resonator_switch units=8
xcfpp3 MP CFPP3 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=16 mult=16
xsfpp3 CFPP3 VGP FTB3 VDD resonator_switch units=16
xcfpn3 MN CFPN3 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=16 mult=16
xsfpn3 CFPN3 VGN FTB3 VDD resonator_switch units=16
xftinv4 FT4 FTB4 VDD VSS resonator_inverter
xcfnp4 OUTP CFNP4 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=16 mult=16
xsfnp4 CFNP4 VGN FTB4 VDD resonator_switch units=16
xcfnn4 OUTN CFNN4 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=16 mult=16
xsfnn4 CFNN4 VGP FTB4 VDD resonator_switch units=16
xcfpp4 MP CFPP4 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=32 mult=32
xsfpp4 CFPP4 VGP FTB4 VDD resonator_switch units=32
xcfpn4 MN CFPN4 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=32 mult=32
xsfpn4 CFPN4 VGN FTB4 VDD resonator_switch units=32
xftinv5 FT5 FTB5 VDD VSS resonator_inverter
xcfnp5 OUTP CFNP5 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=32 mult=32
xsfnp5 CFNP5 VGN FTB5 VDD resonator_switch units=32
xcfnn5 OUTN CFNN5 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=32 mult=32
xsfnn5 CFNN5 VGP FTB5 VDD resonator_switch units=32
xcfpp5 MP CFPP5 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=64 mult=64
xsfpp5 CFPP5 VGP FTB5 VDD resonator_switch units=64
xcfpn5 MN CFPN5 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=64 mult=64
xsfpn5 CFPN5 VGN FTB5 VDD resonator_switch units=64
xftinv6 FT6 FTB6 VDD VSS resonator_inverter
xcfnp6 OUTP CFNP6 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=64 mult=64
xsfnp6 CFNP6 VGN FTB6 VDD resonator_switch units=64
xcfnn6 OUTN CFNN6 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=64 mult=64
xsfnn6 CFNN6 VGP FTB6 VDD resonator_switch units=64
xcfpp6 MP CFPP6 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=128 mult=128
xsfpp6 CFPP6 VGP FTB6 VDD resonator_switch units=128
xcfpn6 MN CFPN6 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=128 mult=128
xsfpn6 CFPN6 VGN FTB6 VDD resonator_switch units=128
xftinv7 FT7 FTB7 VDD VSS resonator_inverter
xcfnp7 OUTP CFNP7 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=128 mult=128
xsfnp7 CFNP7 VGN FTB7 VDD resonator_switch units=128
xcfnn7 OUTN CFNN7 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=128 mult=128
xsfnn7 CFNN7 VGP FTB7 VDD resonator_switch units=128
xcfpp7 MP CFPP7 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=256 mult=256
xsfpp7 CFPP7 VGP FTB7 VDD resonator_switch units=256
xcfpn7 MN CFPN7 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=256 mult=256
xsfpn7 CFPN7 VGN FTB7 VDD resonator_switch units=256
xftinv8 FT8 FTB8 VDD VSS resonator_inverter
xcfnp8 OUTP CFNP8 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=256 mult=256
xsfnp8 CFNP8 VGN FTB8 VDD resonator_switch units=256
xcfnn8 OUTN CFNN8 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=256 mult=256
xsfnn8 CFNN8 VGP FTB8 VDD resonator_switch units=256
xcfpp8 MP CFPP8 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=512 mult=512
xsfpp8 CFPP8 VGP FTB8 VDD resonator_switch units=512
xcfpn8 MN CFPN8 sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 m=512 mult=512
xsfpn8 CFPN8 VGN FTB8 VDD resonator_switch units=512

* Q bank, units of 25 fF: each code step adds u = 50 fF to Cp and takes u/2 from Cn
xqtinv0 QT0 QTB0 VDD VSS resonator_inverter
xcqnp0 OUTP CQNP0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=1 mult=1
xsqnp0 CQNP0 VGN QT0 VDD resonator_switch units=1
xcqnn0 OUTN CQNN0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=1 mult=1
xsqnn0 CQNN0 VGP QT0 VDD resonator_switch units=1
xcqpp0 MP CQPP0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=2 mult=2
xsqpp0 CQPP0 VGP QTB0 VDD resonator_switch units=2
xcqpn0 MN CQPN0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=2 mult=2
xsqpn0 CQPN0 VGN QTB0 VDD resonator_switch units=2
xqtinv1 QT1 QTB1 VDD VSS resonator_inverter
xcqnp1 OUTP CQNP1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=2 mult=2
xsqnp1 CQNP1 VGN QT1 VDD resonator_switch units=2
xcqnn1 OUTN CQNN1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=2 mult=2
xsqnn1 CQNN1 VGP QT1 VDD resonator_switch units=2
xcqpp1 MP CQPP1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=4 mult=4
xsqpp1 CQPP1 VGP QTB1 VDD resonator_switch units=4
xcqpn1 MN CQPN1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=4 mult=4
xsqpn1 CQPN1 VGN QTB1 VDD resonator_switch units=4
xqtinv2 QT2 QTB2 VDD VSS resonator_inverter
xcqnp2 OUTP CQNP2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=4 mult=4
xsqnp2 CQNP2 VGN QT2 VDD resonator_switch units=4
xcqnn2 OUTN CQNN2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=4 mult=4
xsqnn2 CQNN2 VGP QT2 VDD resonator_switch units=4
xcqpp2 MP CQPP2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=8 mult=8
xsqpp2 CQPP2 VGP QTB2 VDD resonator_switch units=8
xcqpn2 MN CQPN2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=8 mult=8
xsqpn2 CQPN2 VGN QTB2 VDD resonator_switch units=8
xqtinv3 QT3 QTB3 VDD VSS resonator_inverter
xcqnp3 OUTP CQNP3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=8 mult=8
xsqnp3 CQNP3 VGN QT3 VDD resonator_switch units=8
xcqnn3 OUTN CQNN3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=8 mult=8
xsqnn3 CQNN3 VGP QT3 VDD resonator_switch units=8
xcqpp3 MP CQPP3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=16 mult=16
xsqpp3 CQPP3 VGP QTB3 VDD resonator_switch units=16
xcqpn3 MN CQPN3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=16 mult=16
xsqpn3 CQPN3 VGN QTB3 VDD resonator_switch units=16
xqtinv4 QT4 QTB4 VDD VSS resonator_inverter
xcqnp4 OUTP CQNP4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=16 mult=16
xsqnp4 CQNP4 VGN QT4 VDD resonator_switch units=16
xcqnn4 OUTN CQNN4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=16 mult=16
xsqnn4 CQNN4 VGP QT4 VDD resonator_switch units=16
xcqpp4 MP CQPP4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=32 mult=32
xsqpp4 CQPP4 VGP QTB4 VDD resonator_switch units=32
xcqpn4 MN CQPN4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 m=32 mult=32
xsqpn4 CQPN4 VGN QTB4 VDD resonator_switch units=32

* test-mode amplitude limiter
xlim OUTP OUTN MP MN VGP VGN TEST IB VDD VSS resonator_limiter

.ends resonator

* Bank switch, 1 um of width per bank unit, on while its gate is low
* A low-threshold PMOS alone conducts at every corner with the plates at 0.9 V, 11 to 18 kOhm
* a unit, while the NMOS of a transmission gate is off at ss_cold, so it is left out.
* A group is one finger, or two of 256 um with the bank node between them, as it is drawn.
.subckt resonator_switch A B GATE VDD units=1
xp A GATE B VDD sky130_fd_pr__pfet_01v8_lvt w={units/ceil(units/256)} l=0.35 ad={0.29*units/ceil(units/256)} as={0.29*units/ceil(units/256)} pd={2*units/ceil(units/256)+0.58} ps={2*units/ceil(units/256)+0.58} m={ceil(units/256)} mult={ceil(units/256)} $ w R C = 2e-3 on 42.5 fF at ss_cold
.ends resonator_switch

* Bank control inverter
.subckt resonator_inverter A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends resonator_inverter

* Test-mode amplitude limiter
* Each PMOS joins one output to the opposite side's Rp-Cp midpoint. Its current reaches the
* opposite virtual ground through Cp, which damps the resonator with a third of the frequency
* shift of a conductance across Rn. The gate sits one replica gate-source voltage below the
* outputs' common mode, so the current grows exponentially once a terminal rises above it.
.subckt resonator_limiter OUTP OUTN MP MN VGP VGN TEST IB VDD VSS
xlp OUTP GL MN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide to stay in weak inversion at the limit
xln OUTN GL MP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* replica, 6.7 times the width of one limiter device
xmr GL GL CM VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 m=2 mult=2
xrcp OUTP CP VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220 $ 300 kOhm, replica current drops 20 mV
xrcn OUTN CN VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220

* Open the common-mode resistors outside test mode. Joined to the outputs while TEST was low,
* they let the trim's operating point at ss_cold settle in a stuck state of the OTA.
xtinv TEST TESTB VDD VSS resonator_inverter
xscp CP TESTB CM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscn CN TESTB CM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica current 0.13 uA from IB, only in test mode
xms GL TEST SK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk SK IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate to VDD outside test mode
xmoff GL TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Growth path, test mode only
* A conductance from each output to the virtual ground on its own positive-feedback side adds
* negative damping of Rn/R in 1/Q whatever the frequency code. The Q bank's reach shrinks as the
* frequency bank fills, and at ss_cold Q code 31 alone no longer outgrew the limiter's small-signal
* damping. This path also pulls the frequency down by about the shift that the limiter adds.
xrgp1 OUTP GP1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220 $ four 300 kOhm units, 1/Q about -0.014
xrgp2 GP1 GP2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgp3 GP2 GP3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgp4 GP3 GP4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgn1 OUTN GN1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgn2 GN1 GN2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgn3 GN2 GN3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xrgn4 GN3 GN4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=220
xsgp GP4 TESTB VGP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch at the virtual ground, so the off chain only loads the output
xsgn GN4 TESTB VGN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends resonator_limiter
