# hoisense capacitance-to-digital converter

hoisense digitizes a differential capacitive bridge on SKY130. A fourth-order continuous-time bandpass delta-sigma modulator samples at fs = 2 MHz and places its noise notch at the bridge's own excitation frequency, fs/4 = 500 kHz. The bridge imbalance is the fs/4 phasor of the one-bit output DOUT, so no demodulator or lowpass converter is needed. Both loop stages are single-amplifier resonators. Positive feedback around one fully differential OTA raises each resonator's Q, and two MIM capacitor banks trim its centre frequency and its Q.

```
 CLK --> carrier_driver --EXC_P/EXC_N--> [bridge 4 x C] --SNS_P/SNS_N--> Rin 2.5k --+
           | CAR                                                                   |
           v                                                                       v
   DAC1 NRZ + RZ -------------> resonator 1 (OTA, Rn Cn Rp Cp, F and Q banks, test limiter)
                                     | R12 50k
   DAC2 NRZ + RZ -------------> resonator 2 (same cell, own codes)
        ^                            |
        |                    comparator (StrongARM + SR latch, CLK)
        +----------- D, DB ----------+----> DOUT ----> toggle_counter (TEST) --> COUNT, DONE
 bias: IREF -> OTA and DAC currents; VCM = VREF through an RC low-pass
```

## Features

- Bridge excited between VREF and VSS at fs/4. Each arm is C0 +/- dC/2 with C0 = 4 pF (C0 + dC/2 from EXC_P to SNS_P and from EXC_N to SNS_N). The imbalance is dC, with a full scale of +/-1 pF.
- Fourth-order one-bit bandpass noise shaping with both zero pairs at fs/4, from NRZ and return-to-zero DAC pulses into both resonators.
- 9-bit frequency bank and 5-bit Q bank in each resonator, set from pins.
- Production test mode with an on-chip toggle counter that reports the first resonator's oscillation frequency.
- 1.62 to 1.98 V and -40 to 125 C, with the frequency codes chosen at the operating temperature and supply.

## Characteristics

The figures come from the clean-clone CI run of commit 8ab98b0, which ended SIGNOFF PASS for both configurations. Min and max are taken over the three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors low) and ff_hot (1.98 V, 125 C, resistors and capacitors high). Typ is tt. Transistor figures come from the whole circuit with both resonators simulated from the drawn cell's extracted netlist and every other block from its schematic.

| Parameter | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Imbalance error at +0.45 pF, 256 cycles | -0.34 | +0.04 | +0.55 | +/-3 (tt), +/-5 | % FS | transistors (1) |
| Imbalance error at -0.9 pF, 256 cycles | -1.22 | -0.21 | +0.76 | +/-3 (tt), +/-5 | % FS | transistors (1) |
| Peak SNDR in 1 kHz at fs/4, production trim | 81.7 | 83.5 | 83.5 | 80 min | dB | model (2) |
| Thermal SNR at full scale, estimate | 85.1 | 86.2 | 86.2 |  | dB | .noise (2) |
| Centre frequency of resonator 1 after trim | -0.080 | +0.061 | +0.061 | +/-1 | % | transistors (3) |
| Centre frequency before trim, middle code | -32.4 | -6.6 | +29.4 |  | % | transistors (3) |
| Largest frequency-bank step | 0.484 | 0.491 | 0.494 | 1 max | % | transistors (3) |
| Test-mode frequency against AC centre frequency | -0.317 | -0.044 | -0.044 | +/-1 | % | transistors (4) |
| OTA phase margin, differential | 59.1 | 63.0 | 68.1 | 55 min | deg | transistors (5) |
| OTA phase margin, common mode | 76.6 | 79.8 | 82.3 | 55 min | deg | transistors (5) |
| Power while converting, 1.8 V, 27 C | | 1.73 | | 2.5 max | mW | transistors (6) |
| Mismatch samples passing, 1.62 V, -40 C, slow | 40 of 40 | | | 39 of 40 min | | transistors (7) |

(1) 256 clock cycles of the whole circuit after a trim by AC pole fit, with the bridge as four capacitors and 1 pF of pin capacitance on each node. Each arm is C0 +/- dC/2 with C0 = 4 pF (C0 + dC/2 from EXC_P to SNS_P and from EXC_N to SNS_N). The imbalance is dC, with a full scale of +/-1 pF. The error is the recovered imbalance less the true one, in percent of the 1 pF full scale.
(2) Real-number model with its parameters measured from block simulations at the corner, both resonators detuned as the four-window production trim leaves them. A sine of the imbalance at 214 Hz gives two sidebands at fs/4 +/- 214 Hz, each record holds 2^18 samples after 4096 settling cycles with a Hann window, and the 1 kHz band holds 132 bins of 7.6 Hz. The thermal SNR is an estimate from `.noise` with CLK held, for a constant full-scale imbalance.
(3) AC runs of the whole circuit with CLK held and pole fits of the first resonator with all its real loads. The untrimmed figure is taken at frequency code 256.
(4) Steps 1 to 3 of the trim procedure below at a frequency code 40 codes from the trimmed one, with a 1.2 uA kick into the sense pins and 240 cycles of growth in place of the 1 ms wait, and one 512-cycle window, against the AC centre frequency at the same frequency code.
(5) Loop gain of each OTA inside its resonator by double injection, worst over both ends of both banks and the chosen codes, at -40, 27 and 125 C.
(6) VDD, VREF and IREF power averaged over 32 converting cycles.
(7) 40 fixed-seed mismatch samples of the PDK's models, each with its own frequency trim, passing when f0 lies within 1% of fs/4 and the OTA's gain at 500 kHz is 34 dB or more.

## Interface

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2 MHz sampling clock, 50% duty. The comparator decides on the rising edge. |
| RST_N | input | Active-low reset of the carrier divider and the counter |
| VREF | input | 0.9 V bridge excitation and common-mode reference |
| IREF | input | 10 uA into the pin, which sets every DAC current and both OTAs' bias |
| EXC_P, EXC_N | output | Bridge excitation, VREF and VSS in antiphase at fs/4 |
| SNS_P, SNS_N | input | Bridge sense nodes, each with about 2.5 kOhm of on-chip Rin to the first resonator |
| DOUT | output | One-bit output, valid a few nanoseconds after each CLK rising edge |
| CAR | output | Carrier phase, high while EXC_P is at VREF |
| FTRIM1[8:0], QTRIM1[4:0] | input | Frequency and Q codes of resonator 1 |
| FTRIM2[8:0], QTRIM2[4:0] | input | Frequency and Q codes of resonator 2 |
| TEST | input | Production test mode |
| COUNT[9:0] | output | Comparator toggles in the last 512-cycle window while TEST is high |
| DONE | output | High once the first window after TEST rose has closed |

| Field | Bits | Function |
|---|---|---|
| FTRIM1, FTRIM2 | 9 | Frequency bank. Each code adds one 42.5 fF unit to Cn and two to Cp on each side, so f0 falls as the code rises. |
| QTRIM1, QTRIM2 | 5 | Q bank. Each step adds 50 fF to Cp and removes 25 fF from Cn, which lowers the damping with little change of f0. Code 0 is damped at every corner and code 31 oscillates. |
| TEST | 1 | High: DAC parked, carrier held, limiter and growth path on, counter running. Low: normal conversion, counter cleared. |

The analog top level is `circuits/hoisense.spice` and the counter is `rtl/toggle_counter.sv`.

## Using the converter

Hold RST_N low while the supplies, VREF, IREF and CLK settle, then release it with CLK running. CLK must keep running while RST_N is high, because the carrier divider holds its state on capacitors. EXC_P and EXC_N then drive the bridge in antiphase between VREF and VSS, changing on falling edges of CLK, and CAR is high while EXC_P is at VREF.

The comparator decides on each rising edge of CLK, and DOUT is valid a few nanoseconds later. To recover the imbalance, correlate DOUT with CAR and with CAR delayed by one clock, weight the record with a Hann window, and divide the complex result by the design gain. The gain follows from VREF, IREF, the DAC weights with their pulse phasors, and the input network 1/(1 + j w0 Rin 2 C0). `hoisense/imbalance.py` implements this estimator for a 256-cycle record. For a full 1 kHz band, a decimation filter on the same bitstream is needed, which this IP does not contain.

Each resonator needs its frequency code and Q code. In normal operation each uses the frequency code nearest fs/4 and the highest Q code that is still damped.

## Trim and test mode

The production trim measures each resonator's centre frequency with the loop open.

1. Raise TEST. The DAC is parked, the carrier stops, the limiter and the growth path of both resonators are switched in, and the counter starts.
2. Set the Q code of the resonator under test to 31 and the other resonator's Q code to 0. Set the frequency code under test.
3. Wait at least 1 ms (four counter windows), then read COUNT. The oscillation frequency is f = COUNT x fs / 1024, and DONE is high once the first window has closed.
4. Predict the code nearest fs/4 from the reading, taking f to fall about as 1/(332 + code). This law is only a starting guess, because the fixed part moves with the corner. Set the predicted code and repeat steps 3 and 4 from it until the predicted code moves by no more than three codes.
5. At that code and at each neighbour, add the COUNT of four consecutive windows, read every 512 cycles of CLK after DONE rises. The sum gives f = sum x fs / 4096. Keep the code whose f is nearest fs/4. If the code kept is the higher or the lower of the three, move one code further that way and compare again, until both neighbours of the kept code lie further from fs/4.
6. Trim the second resonator the same way, with the first at Q code 0.
7. Lower TEST and set each resonator's Q code to the highest code that is still damped.

The frequency codes hold only at the temperature and supply at which they were chosen. At fixed codes the centre frequency moves by several percent between 27 C and either end of the temperature range, so choose them again whenever the temperature or the supply moves.

COUNT counts comparator toggles over 512 clock cycles, so one count is 0.39% of fs/4, and the sum of four windows resolves 0.1%. The windows follow each other without a gap, so their sum is the count of one 2048-cycle window. The test-mode frequency lies a little below the AC centre frequency because of the limiter, and the results table gives that offset at each corner. A trim from single windows can leave both resonators about 1% off at ss_cold, which the model puts below 80 dB of SNDR.

## Power

The converter draws 1.73 mW at 1.8 V and 27 C while converting (typical corner, the `power` bench in the CI run above). VDD carries 1.72 mW, and VREF and IREF carry 0.007 mW each. The OTA and DAC currents are mirrored from IREF.

## Noise and the model

ngspice has no periodic noise analysis, and its devices are silent in a transient. The thermal noise figures here are therefore an estimate from `.noise` of the input path with CLK held, referred to an equivalent input current at the first resonator's virtual ground at fs/4. The estimate leaves out the switched DAC's noise while its cells steer, the comparator's noise and any noise folded by sampling.

The peak SNDR comes from the real-number SystemVerilog model (`model/hoisense_model.sv`), run in Verilator. The `model` bench measures its parameters at each corner from block simulations of the transistors: both resonators' pole fits with their real loads at the trim codes, the DAC's pulse currents and edges, the comparator-to-DAC delay, the input network's time constant and the `.noise` estimate. The SNDR sweep runs with both resonators detuned as the production trim leaves them: by the test-mode offset at that corner, one count of the four-window sum (0.10%) and half the largest bank step (0.25%), with the second resonator once on each side of the first. Note (2) of the table gives the record. The model and the transistors convert the same 256-cycle records at +0.45 and -0.9 pF, and their recovered imbalances agree within 0.2% FS at every corner except -0.9 pF at ff_hot, where the model reads 0.53% FS lower. The model treats the two resonators as a cascade. Near f0 the second resonator's virtual ground also drives the first one back through R12, which the model leaves out.

## Plots

![Centre frequency against FTRIM1 code](centre_frequency.png)

The first resonator's centre frequency against its frequency code at the three corners, at Q code 16. The points are the AC pole fits that the trim bench made in the CI run above, and the curves join them with 1/f^2 linear in the code.

![Output spectrum](spectrum.png)

The model's output spectrum at tt with a full-scale sine of the imbalance, on the parameters that the `model` bench measured in the CI run above, at the AC-fitted codes. The band is shaded.

![SNDR against amplitude](sndr_sweep.png)

SNDR in the 1 kHz band against the imbalance amplitude at the AC-fitted codes. The floor is the `.noise` estimate, so SNDR rises by 1 dB a dB up to full scale.

![Resonator layout](resonator_layout.png)

The drawn resonator: the OTA at the top, the fixed Cn and Cp below it, the frequency bank's array with the Q banks at its two sides, and the bank switches and code inverters at the bottom. It covers 1.23 mm2.

`make plots` redraws the first three from the run folders of the last `signoff run signoff/hoisense.toml`, and `make picture` the layout.
