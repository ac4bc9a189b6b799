# hoisense

hoisense is a capacitance-to-digital front end for industrial and automotive position sensors, designed on the SkyWater SKY130 process. A fourth-order continuous-time bandpass delta-sigma modulator samples at fs = 2 MHz and places its noise notch at the bridge's carrier, fs/4 = 500 kHz, so correlating the one-bit output with the carrier gives the bridge imbalance directly, with no separate demodulator, filter or lowpass converter. Each loop stage is a single-amplifier resonator whose Q is raised by positive feedback around one OTA, and whose centre frequency and Q are trimmed by MIM capacitor banks.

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

## Key features

- Bridge of 4 pF with up to +/-1 pF imbalance, excited at fs/4 between VREF and ground.
- Fourth-order one-bit bandpass NTF with both zero pairs at fs/4, out-of-band gain 1.5, four DAC coefficients from NRZ and return-to-zero pulses into both resonators.
- Single-amplifier resonators on fully differential two-stage Miller OTAs with continuous-time common-mode feedback.
- 9-bit frequency bank (binary, scales Cn and Cp together) and 5-bit Q bank (each step adds u to Cp and removes u/2 from Cn) in each resonator.
- Production test mode: the loop opens, the first resonator oscillates against a TEST-only amplitude limiter, and a SystemVerilog counter reports its frequency.
- 1.62 to 1.98 V, -40 to 125 C, 1.69 mW at 1.8 V.

## Results

All transistor figures are from the schematic (no layout is drawn yet) and come from `signoff run signoff/hoisense.toml` or `signoff sim signoff/hoisense.toml BENCH --corner CORNER` on the netlists in `circuits/`. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors low) and ff_hot (1.98 V, 125 C, resistors and capacitors high).

| Parameter | ss_cold | tt | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Imbalance error at +0.45 pF, 256 cycles (1) | 0.73 | 1.06 | 2.29 | 3 (tt), 5 | % FS |
| Imbalance error at -0.9 pF, 256 cycles (1) | 1.44 | 2.12 | 4.58 | 3 (tt), 5 | % FS |
| Peak swing per side of resonators 1 and 2 at -0.9 pF (1) | 0.18, 0.16 | 0.22, 0.23 | 0.26, 0.27 | | V |
| Centre frequency of resonator 1 after trim (2) | +0.031 | +0.015 | -0.045 | +/-1 | % |
| Largest step between adjacent frequency codes (2) | 0.212 | 0.214 | 0.216 | 1 | % |
| Centre frequency before trim, middle code (2) | +32.5 | -7.0 | -34.2 | reported | % |
| Chosen frequency code, resonator 1 (2) | 492 | 206 | 10 | 0 to 511 | |
| Q of resonator 1 at Q code 0, at 31 and trimmed (2) | 46, -46, 991 | 34, -31, 509 | 23, -22, 471 | | |
| f2 - f1 at the chosen codes (2) | -0.053 | +0.056 | -0.051 | | % |
| Mismatch samples passing at 1.62 V, -40 C (3) | 35 of 40 | | | 39 of 40 | |
| Test-mode frequency against AC centre frequency (4) | not measured | not measured | not measured | +/-1 | % |
| Phase margin, differential, worst of -40/27/125 C (5) | 66.1, 58.3 | 68.6, 62.0 | 72.8, 67.1 | 55 | deg |
| Phase margin, common mode, worst of -40/27/125 C (5) | 57.5, 58.3 | 72.6, 74.5 | 77.0, 78.8 | 55 | deg |
| Power while converting (6) | | 1.69 | | 2.5 | mW |
| Imbalance error after a supply ramp from zero (7) | 1.28 | | | 10 | % FS |

(1) `imbalance` bench, schematic: both resonators trimmed by AC pole fit at the corner, then 256 clock cycles of the whole circuit (`circuits/hoisense.spice` with every block in transistors) with the bridge as four capacitors, pin parasitics of 1 pF, CLK through 50 Ohm with 2 ns edges, VREF through 50 Ohm and IREF through 100 MOhm. The error is the recovered imbalance less the true one, in percent of the 1 pF full scale. The error grows in proportion to the imbalance (a gain error of 1.6% at ss_cold, 2.4% at tt and 5.1% at ff_hot), which points at the loop's in-band gain rather than at noise.
(2) `trim` bench, schematic: AC runs of the whole circuit with CLK held high and the carrier in reset, pole fit of each resonator with all its real loads.
(3) `mismatch` bench, schematic, 40 fixed seeds of the kit's mismatch models. Two samples fail in the OTA's open-loop gain fixture (about 6 dB, an operating point the fixture converges to) and three in the frequency search, where the AC centre frequency stops falling with the code. See `signoff/pending`.
(4) `testmode` bench, schematic: FTRIM1 40 codes away from the trimmed code, Q code six steps past the highest damped one, a 40 mV kick, 100 cycles of growth and one 512-cycle window of the counter in Icarus through d_cosim.
(5) `stability` bench, schematic: Middlebrook double injection at each OTA's outputs inside its resonator, with the bridge, Rin, the coupling resistors, the DAC and the comparator in place. Pairs are resonator 1, resonator 2.
(6) `power` bench, schematic: VDD, VREF and IREF power averaged over 32 converting cycles at 1.8 V, 27 C.
(7) `startup` bench, schematic: supply ramp over 10 us with every node at 0 V, then 120 converting cycles at +0.45 pF. Project row, not a specification limit.

All of these figures come from `.ci/run` on a clean clone of commit b14e968, on 8 cores, which took 75 minutes. In that run no test-mode corner finished its 512-cycle window within the bench's 40-minute limit (now 60 minutes), and at ff_hot the bench stepped off the bank, which it no longer does.

The figures of the real-number model (peak SNDR, thermal SNR, model centre frequency) do not exist yet. They are listed in `signoff/pending`.

## Interface

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2 MHz sampling clock, 50% duty; the comparator decides on the rising edge |
| RST_N | input | active-low reset of the carrier divider and the counter |
| VREF | input | 0.9 V bridge excitation and common-mode reference |
| IREF | input | 10 uA into the pin. It flows into the DAC's unit diode, which sets every DAC current, and the bias block copies it to both OTAs |
| EXC_P, EXC_N | output | bridge excitation, VREF and VSS in antiphase at fs/4 |
| SNS_P, SNS_N | input | bridge sense nodes |
| DOUT | output | one-bit output, valid from a few ns after each CLK rising edge |
| CAR | output | carrier phase, high while EXC_P is at VREF |
| FTRIM1[8:0], QTRIM1[4:0] | input | frequency and Q codes of resonator 1 |
| FTRIM2[8:0], QTRIM2[4:0] | input | frequency and Q codes of resonator 2 |
| TEST | input | production test mode |
| COUNT[9:0], DONE | output | toggle counter (logic block `rtl/toggle_counter.sv`) |

The analog top level is `circuits/hoisense.spice`. The counter is synthesisable logic, which the testbenches run through ngspice's d_cosim with Icarus Verilog on DOUT.

### Configuration

| Field | Bits | Function |
|---|---|---|
| FTRIM1, FTRIM2 | 9 | Frequency bank. Each code adds one 42.5 fF unit to Cn and two to Cp on each side, so f0 falls as the code rises. The LSB is 0.29% of the fixed part of 343 units. |
| QTRIM1, QTRIM2 | 5 | Q bank. Each step adds 50 fF to Cp and removes 25 fF from Cn, which lowers the damping with little change of f0. Code 0 is damped at every corner and code 31 oscillates. |
| TEST | 1 | High: DAC parked, carrier held, limiter on, counter running. Low: the limiter is disconnected. |

In normal operation each resonator uses the frequency code nearest fs/4 and the highest Q code that is still damped.

## Operation

Normal operation needs CLK, VREF, IREF, the trim codes and RST_N high. The bridge imbalance is the real part of the bitstream's fs/4 phasor, taken from DOUT against CAR and CAR delayed by one clock with a Hann window, divided by the design's own gain: VREF, IREF and the DAC weights with their pulse phasors, and the nominal input network 1/(1 + j w0 Rin 2 C0). Nothing is fitted to the answer. `hoisense/imbalance.py` holds the estimator and `circuits/dac_weights.spice` the DAC weights.

To measure a resonator's centre frequency in production, raise TEST with the frequency code under test, set that resonator's Q code to 31 and the other resonator's Q code to 0, and read COUNT no earlier than 1 ms (four windows) after TEST rises. The resonator oscillates near its centre frequency, held to 0.1 to 0.16 V per side by the limiter, and COUNT gives f = COUNT x fs / 1024 after every 512-cycle window. Because f falls as 1/(343 + code), one reading predicts the code nearest fs/4, and a second reading at that code confirms it.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, make and Python 3 with numpy, scipy and pytest. `scripts/setup.sh` installs whatever of these is missing, except `signoff` itself. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

To run one conversion of a +0.45 pF bridge at the typical corner, which prints the recovered imbalance (`recovered_pf`) after a trim and a 256-cycle transient of about 15 to 25 minutes:

```
bash scripts/setup.sh && make convert
```

To build everything, run the tests and the whole sign-off, and print the open items:

```
bash scripts/setup.sh && make check
```

`.ci/run` runs the second command. On 8 cores it took 75 minutes, mostly in 256-cycle and 512-cycle transients of the whole circuit, so it misses the aim of 30 minutes; on two cores it would not finish within two hours.

## Benches

| Bench | Figures | How |
|---|---|---|
| `imbalance` | `error_pct_fs`, `recovered_pf`, `swing1_v`, `swing2_v` | AC pole-fit trim of both resonators, then 256 cycles of the whole circuit and the quadrature correlation |
| `trim` | `f0_error_pct`, `step_max_pct`, `f0_untrimmed_pct`, Q at codes 0, 31 and chosen, `f2_minus_f1_pct` | AC runs of the whole circuit in test mode, pole fit of each resonator, code search at the corner |
| `mismatch` | `pass`, `f0_error_pct`, `ota_gain_500k_db` | one mismatch sample: frequency trim, then the OTA's open-loop gain at 500 kHz |
| `testmode` | `freq_error_pct`, `single_count_f0_error_pct`, window swing | test mode with FTRIM1 40 codes off the trim, counter through d_cosim, COUNT against the AC centre frequency |
| `power` | `total_mw` | supply, VREF and IREF power over 32 converting cycles |
| `stability` | `pm_dm1_deg`, `pm_dm2_deg`, `pm_cm1_deg`, `pm_cm2_deg` | Middlebrook double injection at each OTA's outputs inside its resonator, margin at the highest unity crossing |
| `startup` | `error_pct_fs`, `common_mode_error_v` | supply ramp from discharged nodes, then 120 converting cycles |

The Python measurement code in `hoisense/` (estimator, pole fit, phase margin, code search, loop synthesis) has its own tests in `tests/`. `scripts/loop_coefficients.py` synthesizes the NTF, maps it to the four DAC weights and writes `circuits/dac_weights.spice`, which is committed with it.

## Documents

- `doc/design_review.rst`: findings of the plan's review and the test that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every unmet figure and every part not built yet, with its reason.

## References

- Low Power Continuous-time Bandpass Delta-Sigma Modulators, doctoral dissertation, University of Michigan, 2013: sections 1.4 and 2.2.1 (single op-amp resonator), 2.1.2 and 2.2.2 (DACs), 2.2.3 (comparator).
- A Continuous Time Frequency Translating Delta Sigma Modulator, master's thesis: chapter 3 (continuous-time loop mapping).
