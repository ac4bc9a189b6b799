* hoisense top level

.subckt hoisense VDD VSS CLK RST_N VREF IREF EXC_P EXC_N SNS_P SNS_N DOUT CAR
+ FTRIM1_8 FTRIM1_7 FTRIM1_6 FTRIM1_5 FTRIM1_4 FTRIM1_3 FTRIM1_2 FTRIM1_1 FTRIM1_0
+ QTRIM1_4 QTRIM1_3 QTRIM1_2 QTRIM1_1 QTRIM1_0
+ FTRIM2_8 FTRIM2_7 FTRIM2_6 FTRIM2_5 FTRIM2_4 FTRIM2_3 FTRIM2_2 FTRIM2_1 FTRIM2_0
+ QTRIM2_4 QTRIM2_3 QTRIM2_2 QTRIM2_1 QTRIM2_0
+ TEST

* references
xbias IREF VREF VCM IB1 IB2 VDD VSS bias
xcarrier CLK RST_N TEST VREF EXC_P EXC_N CAR VDD VSS carrier_driver

* bridge input resistors
xrinp SNS_P VGP1 VSS sky130_fd_pr__res_high_po w=2 l=15.1 $ 2.5 kOhm, 20 ns with the 8 pF bridge
xrinn SNS_N VGN1 VSS sky130_fd_pr__res_high_po w=2 l=15.1

* first resonator
xres1 VGP1 VGN1 OUTP1 OUTN1 OUTP1 OUTN1
+ FTRIM1_8 FTRIM1_7 FTRIM1_6 FTRIM1_5 FTRIM1_4 FTRIM1_3 FTRIM1_2 FTRIM1_1 FTRIM1_0
+ QTRIM1_4 QTRIM1_3 QTRIM1_2 QTRIM1_1 QTRIM1_0
+ TEST VCM IB1 VDD VSS resonator

* coupling resistors
xr12p OUTP1 VGP2 VSS sky130_fd_pr__res_high_po w=1 l=152.6 $ 50 kOhm, sets the DAC2 weights
xr12n OUTN1 VGN2 VSS sky130_fd_pr__res_high_po w=1 l=152.6

* second resonator
xres2 VGP2 VGN2 OUTP2 OUTN2 OUTP2 OUTN2
+ FTRIM2_8 FTRIM2_7 FTRIM2_6 FTRIM2_5 FTRIM2_4 FTRIM2_3 FTRIM2_2 FTRIM2_1 FTRIM2_0
+ QTRIM2_4 QTRIM2_3 QTRIM2_2 QTRIM2_1 QTRIM2_0
+ TEST VCM IB2 VDD VSS resonator

* quantizer and feedback
xcomparator OUTP2 OUTN2 CLK D DB VDD VSS comparator
xdac D DB CLK TEST IREF VGP1 VGN1 VGP2 VGN2 VDD VSS dac
xdout D DOUT VDD VSS hoisense_buffer

* wire loads
cwvgp1 VGP1 VSS 150f
cwvgn1 VGN1 VSS 150f
cwvgp2 VGP2 VSS 150f
cwvgn2 VGN2 VSS 150f
cwd D VSS 30f
cwdb DB VSS 30f
.ends hoisense

* Output buffer
.subckt hoisense_buffer A Y VDD VSS
xn1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pin load
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hoisense_buffer
