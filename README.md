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

- Bridge excited at fs/4 between VREF and ground. Each arm is C0 +/- dC/2 with C0 = 4 pF (C0 + dC/2 from EXC_P to SNS_P and from EXC_N to SNS_N). The imbalance is dC, with a full scale of +/-1 pF.
- Fourth-order one-bit bandpass NTF with both zero pairs at fs/4, out-of-band gain 1.5, four DAC coefficients from NRZ and return-to-zero pulses into both resonators.
- Single-amplifier resonators on fully differential two-stage Miller OTAs with continuous-time common-mode feedback.
- 9-bit frequency bank (binary, scales Cn and Cp together) and 5-bit Q bank (each step adds u to Cp and removes u/2 from Cn) in each resonator.
- Production test mode: the loop opens, the first resonator oscillates against a TEST-only amplitude limiter, and a SystemVerilog counter reports its frequency.
- 1.62 to 1.98 V and -40 to 125 C, with the frequency codes chosen at the operating temperature and supply. 1.73 mW at 1.8 V (extracted resonators, results table below).
- First resonator drawn in Magic from the PDK's device generators, clean in DRC and LVS, and simulated from its extracted netlist in every whole-circuit bench.
- A real-number SystemVerilog model of the modulator, run in Verilator and Icarus, whose parameters come from block simulations of the transistors at each corner and which carries the SNDR records.
- The test-mode counter signed off in logic: a self-checking testbench around the model, a reset test in Icarus, and the stock OpenROAD flow on sky130hd.
- The user guide with the main curves is `doc/datasheet.md`.

## Results

The figures below come from `.ci/run` on a clean clone of commit 8ab98b0 on 8 cores, which ended SIGNOFF PASS for both `signoff/hoisense.toml` and `signoff/resonator.toml`, with `signoff/pending` empty. Every whole-circuit bench simulated both resonators from the drawn cell's extracted netlist (the project's own extraction, see Layout) and every other block from its schematic in `circuits/`. signoff labels these figures as schematic ones, because four of the five blocks are. Model figures are marked (9). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors low) and ff_hot (1.98 V, 125 C, resistors and capacitors high).

| Parameter | ss_cold | tt | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Imbalance error at +0.45 pF, 256 cycles (1) | +0.55 | +0.04 | -0.34 | 3 (tt), 5 | % FS |
| Imbalance error at -0.9 pF, 256 cycles (1) | -1.22 | -0.21 | +0.76 | 3 (tt), 5 | % FS |
| Peak swing per side of resonators 1 and 2 at -0.9 pF (1) | 0.20, 0.20 | 0.23, 0.22 | 0.27, 0.29 |  | V |
| Centre frequency of resonator 1 after trim (2) | +0.015 | +0.061 | -0.080 | +/-1 | % |
| Centre frequency after trim, drawn cell alone (3) | +0.026 | +0.056 | +0.065 | +/-1 | % |
| Largest step between adjacent frequency codes (2) | 0.494 | 0.491 | 0.484 | 1 | % |
| Centre frequency before trim, middle code (2) | +29.4 | -6.6 | -32.4 | reported | % |
| Chosen frequency and Q code of resonator 1 (2) | 444, 23 | 216, 19 | 63, 19 | 0 to 511, 0 to 31 |  |
| Q of resonator 1 at Q code 0, at 31 and trimmed (2) | 29, -86, 1586 | 24, -40, 921 | 17, -28, 629 |  |  |
| f2 - f1 at the chosen codes (2) | +0.024 | -0.026 | +0.208 |  | % |
| Mismatch samples passing at 1.62 V, -40 C (4) | 40 of 40 |  |  | 39 of 40 |  |
| OTA gain at 500 kHz in place, least of 40 samples (4) | 39.8 |  |  | 34 | dB |
| Test-mode frequency against AC centre frequency (5) | -0.317 | -0.044 | -0.060 | +/-1 | % |
| Test-mode swing per side over the counted window (5) | 0.117 to 0.118 | 0.123 to 0.123 | 0.170 to 0.171 |  | V |
| Phase margin, differential, worst of -40/27/125 C (6) | 64.9, 59.1 | 68.1, 63.0 | 72.5, 68.1 | 55 | deg |
| Phase margin, common mode, worst of -40/27/125 C (6) | 76.6, 77.8 | 79.8, 81.0 | 82.3, 83.4 | 55 | deg |
| Power while converting (7) |  | 1.73 |  | 2.5 | mW |
| Imbalance error after a supply ramp from zero (8) | 0.10 |  |  | 10 | % FS |
| Peak SNDR in 1 kHz at fs/4, production trim (9) | 81.7 | 83.5 | 82.0 | 80 | dB |
| Peak SNDR at the AC-fitted codes (9) | 83.6 | 83.7 | 82.6 |  | dB |
| Thermal SNR at full scale, estimate from .noise (9) | 86.2 | 86.2 | 85.1 | reported | dB |
| Model centre frequency, Verilator and Icarus (9) | -0.0006, -0.0006 | -0.0006, -0.0006 | -0.0006, -0.0006 | +/-0.5 | % |
| Model imbalance error at +0.45 and -0.9 pF (9) | +0.68, -1.38 | +0.18, -0.40 | -0.15, +0.23 |  | % FS |
| Model less transistors, imbalance at +0.45 and -0.9 pF (9) | +0.13, -0.16 | +0.14, -0.19 | +0.19, -0.53 |  | % FS |

(1) `imbalance` bench: both resonators trimmed by AC pole fit at the corner, then 256 clock cycles of the whole circuit (`circuits/hoisense.spice`) with the bridge as four capacitors (each arm is C0 +/- dC/2 with C0 = 4 pF, C0 + dC/2 from EXC_P to SNS_P and from EXC_N to SNS_N, and the imbalance is dC, with a full scale of +/-1 pF), pin parasitics of 1 pF, CLK through 50 Ohm with 2 ns edges, VREF through 50 Ohm and IREF through 100 MOhm. The error is the recovered imbalance less the true one, in percent of the 1 pF full scale, with its sign.
(2) `trim` bench: AC runs of the whole circuit with CLK held high and the carrier in reset, pole fit of each resonator with all its real loads. The first resonator is read with the second at Q code 0.
(3) `trim` bench of `signoff/resonator.toml`: two instances of the drawn cell with the bridge, Rin, R12, and IB and VCM from bench sources.
(4) `mismatch` bench, 40 fixed seeds of the kit's mismatch models: frequency trim of the first resonator, then the OTA's gain at 500 kHz read in place from the same AC session.
(5) `testmode` bench: the tester's procedure with FTRIM1 40 codes away from the trimmed code, QTRIM1 at 31, QTRIM2 at 0, a 1.2 uA kick into the sense pins, 240 cycles of growth and one 512-cycle window of the counter in Icarus through d_cosim. The AC reference is the first resonator at the same frequency code and its normal-operation Q code.
(6) `stability` bench: Middlebrook double injection at each OTA's outputs inside its resonator, with the bridge, Rin, the coupling resistors, the DAC and the comparator in place, at -40, 27 and 125 C. Each margin is the worst over both ends of the frequency bank, both ends of the Q bank and the codes chosen at that corner and temperature. Pairs are resonator 1, resonator 2.
(7) `power` bench: VDD, VREF and IREF power averaged over 32 converting cycles at 1.8 V, 27 C.
(8) `startup` bench: supply ramp over 10 us with every node at 0 V, then 120 converting cycles at +0.45 pF. Project row, not a specification limit.
(9) `model` bench: the parameters of the real-number model come from this corner's block simulations (`hoisense/modelparams.py`). The SNDR sweep detunes both resonators as the production trim leaves them, by the test-mode error of (5) in the clean-clone run of 14844c7 plus one count of four summed windows (0.10%) and half the largest bank step (0.25%), with the second resonator once on the same side and once on the other, and reports the worse. Each record holds 2^18 samples after 4096 settling cycles with a Hann window, the 1 kHz band holds 132 bins of 7.6 Hz, and the imbalance is a sine of 214 Hz at 0.5 to 1.0 of full scale, so the signal is two sidebands at fs/4 +/- 214 Hz. The noise is an estimate from `.noise` of the input path with CLK held, injected as a white current at the first resonator's virtual ground. The model's imbalance error comes from the same 256-cycle conversion and estimator as (1), without noise, and the last row is its difference from (1).

The counter's own checks ran once, at tt, because no corner bears on them. The self-checking testbench found 0 failures in 6819 checks over 12 windows, the reset test found 0 unknown outputs in its 18 cases, and the stock flow routed the counter with 0 violations, a worst setup slack of 394.14 ns and a worst hold slack of 0.29 ns over the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate.

Outside CI, on the parameters that the `model` bench measured in the clean-clone run of 1ba9a99, a production trim from single COUNT windows gave 79.3, 82.0 and 80.4 dB of peak SNDR at ss_cold, tt and ff_hot, which misses the limit at ss_cold. The four-window trim of the datasheet gave 81.4, 83.5 and 82.0 dB on the same parameters.

## Outside the locked corners

The short benches were also run once outside CI, at five crossings of the specification's ranges that the locked corners do not cover, on commit a8e35ec with the project's merged extraction of the drawn resonator and every other block from its schematic. Every figure met its limit, and every CAR period lasted exactly four clocks (12 periods in each power deck, 64 in each imbalance run and 30 in each start-up run).

| Crossing | Process, supply, temperature, passives | f0 after trim, largest step (%) | Worst phase margin (deg) | Power (mW) | Start-up error (% FS) | CAR period (clocks) | Drawn cell f0 (%) | Imbalance at -0.9, +0.45 pF (% FS) |
|---|---|---|---|---|---|---|---|---|
| X1 | ss, 1.62 V, -40 C, high | -0.022, 0.469 | 76.0 | 1.55 | 1.10 | 4 | -0.010 | 0.53, 0.38 |
| X2 | ff, 1.62 V, 125 C, high | -0.003, 0.465 | 68.2 | 1.57 | 0.35 | 4 | -0.033 | 0.49, 0.19 |
| X3 | ff, 1.62 V, 125 C, low | +0.129, 0.485 | 59.3 | 1.57 | 0.20 | 4 | +0.092 | 0.38, 0.22 |
| X4 | ss, 1.62 V, 125 C, high | -0.052, 0.463 | 67.7 | 1.57 | 0.69 | 4 | -0.050 | 0.39, 0.23 |
| X5 | ff, 1.98 V, -40 C, low | -0.030, 0.482 | 64.9 | 1.88 | 0.31 | 4 | -0.041 | 0.45, 0.21 |

The smallest margin is that of the second resonator's differential loop at X3, 4.3 degrees above its limit. An earlier run of the same crossings on commit 5dc36f7, with every block from its schematic, failed at X4 only, where a closed latch of the old carrier divider flipped on a long time step and CAR lasted three clocks about once in 12 cycles. The divider's flops now hold on capacitance (`doc/failures.md`). The test-mode and mismatch benches were not run at the crossings.

## Interface

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2 MHz sampling clock, 50% duty; the comparator decides on the rising edge. Keep it running while RST_N is high, because the carrier divider holds its count on capacitors |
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
| FTRIM1, FTRIM2 | 9 | Frequency bank. Each code adds one 42.5 fF unit to Cn and two to Cp on each side, so f0 falls as the code rises. The fixed part is worth about 305 units at tt (295 to 316 over the corners), so the LSB is about 0.33% of it. |
| QTRIM1, QTRIM2 | 5 | Q bank. Each step adds 50 fF to Cp and removes 25 fF from Cn, which lowers the damping with little change of f0. Code 0 is damped at every corner and code 31 oscillates. |
| TEST | 1 | High: DAC parked, carrier held, limiter and growth path on, counter running. Low: the limiter and the growth path are disconnected. |

In normal operation each resonator uses the frequency code nearest fs/4 and the highest Q code that is still damped.

## Operation

Normal operation needs CLK, VREF, IREF, the trim codes and RST_N high. The bridge imbalance is the real part of the bitstream's fs/4 phasor, taken from DOUT against CAR and CAR delayed by one clock with a Hann window, divided by the design's own gain: VREF, IREF and the DAC weights with their pulse phasors, and the nominal input network 1/(1 + j w0 Rin 2 C0). Nothing is fitted to the answer. `hoisense/imbalance.py` holds the estimator and `circuits/dac_weights.spice` the DAC weights.

To measure a resonator's centre frequency in production, raise TEST with the frequency code under test, set that resonator's Q code to 31 and the other resonator's Q code to 0, and read COUNT no earlier than 1 ms (four windows) after TEST rises. A TEST-switched resistor path from each output to its own positive-feedback virtual ground adds negative damping at every frequency code, so the oscillation grows even at ss_cold, where the Q bank's reach is smallest. The resonator oscillates near its centre frequency, held to 0.12 to 0.17 V per side by the limiter (`testmode` bench on the extracted cell, `signoff sim` on the code of commit 32c88bc outside CI, where COUNT read 0.10 to 0.36% below the AC centre frequency), and COUNT gives f = COUNT x fs / 1024 after every 512-cycle window. Predict the code nearest fs/4 from the reading, taking f to fall about as 1/(332 + code) (the fixed part of about 305 units plus the Q bank and the OTA's shift). This law is only a starting guess, because the fixed part moves with the corner, so set the predicted code and repeat the reading and the prediction from it until the predicted code moves by no more than three codes. At that code and at its neighbours, add the COUNT of four consecutive windows (read every 512 cycles of CLK after DONE rises), which gives f = sum x fs / 4096 with a quarter of one window's quantization, and keep the code whose f is nearest fs/4. If the code kept is the higher or the lower of the three, move one code further that way and compare again, until both neighbours of the kept code lie further from fs/4. A single window leaves up to one count (0.39%), on top of half a bank step and the test-mode offset, which in the model costs the SNDR limit at ss_cold (see the model's results). The `testmode` bench counts one window, which measures the same frequency.

The frequency codes hold only at the temperature and supply at which they were chosen. At fixed codes the centre frequency moves by several percent between 27 C and either end of the temperature range, so choose them again whenever the temperature or the supply moves.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Verilator, Magic, make, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, and Python 3 with numpy, scipy, pytest and matplotlib (for the datasheet plots). `scripts/setup.sh` installs whatever of these is missing from the package archive, and stops with a message where `signoff`, OpenROAD, Yosys or the flow scripts are missing. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. `signoff run --release`, which allows nothing open, was run on each configuration in the clean clone of 8ab98b0 after its CI run, outside CI. Both ended SIGNOFF PASS: `signoff/hoisense.toml` with its spec check (20 of 20 items, 1318 s) and its four faults (454 s), and `signoff/resonator.toml` with every check. The stretch rows were printed and gate nothing. The 90 dB stretch SNDR was missed (81.7 to 83.5 dB), and the single-count trim stretch row was met (0.41 to 0.71%) under its bench's conditions, a first code 40 codes from the AC-trimmed one. From the middle of the bank a single count fails at ss_cold.

To run one conversion of a +0.45 pF bridge at the typical corner, which prints the recovered imbalance (`recovered_pf`) after a trim and a 256-cycle transient of about 12 minutes:

```
bash scripts/setup.sh && make convert
```

To build everything, run the tests and the whole sign-off, and print the open items:

```
bash scripts/setup.sh && make check
```

`.ci/run` runs the second command. `make check` also builds the resonator's layout and its extracted netlist (`make layout`) before `signoff run`, and runs both configurations at once. The clean-clone run of commit 8ab98b0 took 1895 s on 8 cores, 95 s over the aim of 30 minutes. Of that, `signoff/hoisense.toml` took 1298 s for its spec check and 515 s for its four faults, and `signoff/resonator.toml` finished within that time. In the clean-clone run of 1ba9a99 the 256-cycle imbalance transients took 391 to 474 s of their 40-minute limit, the test-mode runs 705 to 803 s of 90 minutes and the model runs 97 to 181 s of 20 minutes. signoff starts the runs in the order of the specification's rows, so the test-mode runs start only after the imbalance, trim and mismatch runs, and they set the wall time of the spec check. In the faults check each of the four faults ran on two of the eight cores (in the `--release` run below), so the Miller fault's nine stability runs, about 60 to 130 s each, set its wall time. The clean-clone run of 14844c7, before the model, the counter's checks and three of the faults, took 1525 s. Runs of the same code have differed in their converting transients by up to 0.05% FS of imbalance error and in the start-up error by 0.3% FS, most likely because the comparator's first decision is taken from its latch's symmetric operating point (`doc/failures.md`), which was not checked.

## Benches

| Bench | Figures | How |
|---|---|---|
| `imbalance` | `error_pct_fs`, `recovered_pf`, `swing1_v`, `swing2_v` | AC pole-fit trim of both resonators, then 256 cycles of the whole circuit and the quadrature correlation |
| `trim` | `f0_error_pct`, `step_max_pct`, `f0_untrimmed_pct`, Q at codes 0, 31 and chosen, `f2_minus_f1_pct` | AC runs of the whole circuit with the clock held, pole fit of each resonator, code search at the corner |
| `mismatch` | `pass`, `f0_error_pct`, `ota_gain_500k_db` | one mismatch sample: frequency trim, then the OTA's gain at 500 kHz read in place in the same AC session |
| `testmode` | `freq_error_pct`, `single_count_f0_error_pct`, window swing | the tester's procedure from a current kick, counter through d_cosim, COUNT against the AC centre frequency |
| `power` | `total_mw` | supply, VREF and IREF power over 32 converting cycles |
| `stability` | `pm_dm1_deg`, `pm_dm2_deg`, `pm_cm1_deg`, `pm_cm2_deg` | trim, then Middlebrook double injection at each OTA's outputs at both ends of both banks and at the chosen codes, margin at the highest unity crossing |
| `startup` | `error_pct_fs`, `common_mode_error_v` | supply ramp from discharged nodes, then 120 converting cycles |
| `trim` in `signoff/resonator.toml` | `f0_error_pct` | the drawn cell alone, extracted: two instances with the bridge, Rin, R12 and bench sources for IB and VCM, trimmed by AC pole fit |
| `model` | `sndr_peak_db`, `thermal_snr_db`, `f0_error_verilator_pct`, `f0_error_icarus_pct`, `convert_plus_error_pct_fs`, `convert_minus_error_pct_fs` | block simulations at the corner set the real-number model's parameters (`hoisense/modelparams.py`), then Verilator runs the SNDR sweep and both simulators the centre-frequency check |
| `counter_bench` | `failures` | the counter in Verilator, driven by the model's comparator in test mode and checked against the testbench's own count of every window |
| `counter_reset` | `unknown_outputs` | 18 reset cases of the counter in Icarus, every output checked for x or z after reset |
| `counter_flow` | `route_violations`, `setup_slack_ns`, `hold_slack_ns` | the PDK's stock OpenROAD flow on sky130hd with slow and fast Liberty and a 5% derate, then one OpenROAD session that times the routed counter at both corners |

Every whole-circuit transient runs at trtol=3, and the bench's clock has a corner at the middle of each 2 ns ramp, where ngspice restarts with a short step just before the comparator switches. A step through the StrongARM's regeneration makes the comparator decide against its input (up to 85 mV at ngspice's default truncation tolerance, 26 mV at ss_cold at trtol 4), so trtol 3 is the loosest setting the benches can use. The test-mode bench sets xtrtol to 3 as well, because its XSPICE counter otherwise pulls trtol down to 1, and its COUNT, swing and frequency errors at the three corners were those of trtol 1 at about half the time (633 to 694 s against 1149 to 1313 s for the 755-cycle transient, not side by side). The carrier divider sets no limit. Its flops are clocked inverters that hold each level on an 18 fF capacitor with no loop to regenerate, so a long step across an edge of a flop's input cannot flip it, as it flipped the earlier NAND latches (`doc/failures.md`).

The Python measurement code in `hoisense/` (estimator, pole fit, phase margin, code search, loop synthesis, model parameters, SNDR, flow reports) has its own tests in `tests/`. `scripts/loop_coefficients.py` synthesizes the NTF, maps it to the four DAC weights and writes `circuits/dac_weights.spice`, which is committed with it.

### Model parameters

The real-number model takes its parameters from block simulations at one corner. The `model` bench calls `hoisense.modelparams.measure`, which includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in its own decks and writes the corner's parameter file. Run as `python3 -m hoisense.modelparams OUT.json` inside a signoff command bench, it also prints every number as `name = number`. It fails when a simulation fails or when the behavioural loop of `hoisense/loop.py` does not convert a +0.45 pF bridge within 5% FS on the measured set.

| Runs | Parameters |
|---|---|
| AC pole-fit trim, then sweeps driven from the sense pins and from current sources at both virtual grounds | trim codes, both resonators, tau |
| 20 clocks of the comparator, DAC, carrier driver and bridge around virtual grounds held at 0.9 V | DAC currents, delay and RZ edges, VREF, Rin and R12 |
| `.noise` of the whole circuit with CLK held | input noise, thermal SNR |

In the runs of commit 18b5ddf below, the response of resonator 1 from the sense pins was its virtual-ground response times 1/(1 + s tau) to six digits, so tau is taken from their ratio and resonator 1 is the trim's fit with that pole removed. Resonator 2 is the trim's ratio of the two outputs times R12, read from a copy of the resistor at the corner. Each fitted numerator is matched to g (1 + s/wz) at fs/4. The DAC currents are the mean currents of quiet stretches of each half period, and every edge is placed where a rectangular pulse of those currents delivers the charge that was measured, so the switches' own charge shows up as edge time. The noise is an estimate, because ngspice has no periodic noise analysis: the clock is held and the DAC sits in one state.

Commit 18b5ddf on the extracted resonator gave these sets (`signoff sim ... --samples 0`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes F1/Q1, F2/Q2 | 216/19, 217/21 | 444/23, 445/25 | 63/19, 63/21 |
| Resonator 1: f0 (Hz), Q | 500324, 976 | 500091, 1718 | 499625, 659 |
| Resonator 2: f0 (Hz), Q | 500190, 1608 | 500210, 71362 | 500662, 528 |
| Gain 1, 2 (kOhm) | 12.88, 12.84 | 10.48, 10.46 | 15.86, 15.77 |
| Zero 1, 2 (kHz) | 512.8, 506.3 | 513.1, 507.4 | 514.4, 506.9 |
| R12 (kOhm) | 49.95 | 40.92 | 61.01 |
| NRZ1, RZ1, NRZ2, RZ2 (uA) | -3.502, 12.000, -9.001, 17.999 | -3.484, 11.920, -8.943, 17.873 | -3.512, 12.041, -9.030, 18.060 |
| Delay (ns), DAC1 and DAC2 | 1.87, 1.35 | 2.69, 2.09 | 2.40, 1.38 |
| RZ start, stop (ns) | 250.78, 500.60 | 251.06, 500.93 | 250.75, 500.62 |
| VREF (V), tau (ns) | 0.8998, 23.87 | 0.8998, 19.72 | 0.8998, 28.89 |
| Input noise (pA/rtHz), SNR (dB) | 1.957, 86.2 | 1.972, 86.2 | 2.223, 85.1 |
| Loop error at +0.45 pF (% FS) | +0.22 | +0.70 | -0.11 |
| Run time of the command (s) | 148 | 90 | 65 |

Note the following limits of the set:
- The file holds one delay, the mean of the two DACs. DAC1's NRZ edge reads 0.5 to 1.0 ns later than DAC2's, because both carry the same switch charge on a smaller current, and that moves DAC1's fs/4 phase by less than 0.2 degrees.
- The sense node holds 9.0 pF (bridge and pin), so tau is 24 ns at tt against the estimator's nominal 20 ns. The EXC edges come 2.5 to 5.2 ns after the CLK falling edge, where the model puts each packet.
- Near f0 the second virtual ground moves by its output over the OTA gain and drives resonator 1 back through R12. With the DAC held, this round trip has a gain of 0.8 (ff_hot) to 8.6 (ss_cold) at fs/4. The model's cascade leaves it out.
- A Q of tens of thousands (resonator 2 at ss_cold) is a nearly lossless resonator. The fits agree on it to 0.15%, and in the behavioural loop at ss_cold a Q2 of 3000 gives the same bits over 256 cycles.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug, and the check named below must go from pass to fail under it.

| Fault | Slip | Caught by |
|---|---|---|
| `layout_miller_unit` | one of the two Miller units of the OTA's positive side left out, in the drawing and the schematic alike | `pm_dm_res1`, on the extracted cell |
| `layout_open_unit` (`signoff/resonator.toml`) | one bank unit drawn without its connection | LVS |
| `dac_rz1_halved` | each half of the RZ1 DAC cell built from a quarter of the RZ1 units instead of half | `sndr_peak`, through the model's measured DAC currents |
| `bias_mirror_diode` | the bias block's PMOS mirror diode at half the width of its outputs | `power` |
| `counter_short_window` | the counter closes its window after 511 comparisons | `counter_bench` |

In the clean-clone CI run of 8ab98b0 every fault was caught. In the run of 3e4f091 the Miller fault was not counted, because its stability run at ff_hot, 27 C gave no value (`doc/failures.md`), so its catch is flaky until that is fixed. Under its fault, `pm_dm_res1` read 54.24 deg at ss_cold, 125 C, `sndr_peak` 77.1, 78.6 and 77.5 dB at ss_cold, tt and ff_hot, `power` 3.26 mW and `counter_bench` 1382 failures, and LVS found the opened unit.

## Layout

The first resonator (OTA, Rn, Rp, Cn, Cp, both banks and the limiter) is drawn by `layout/resonator.tcl`, a Magic script that places the PDK's generated devices and draws straight wires. `make layout` writes `build/resonator.gds` and then `build/resonator_extracted.spice`, the netlist that every whole-circuit bench of `signoff/hoisense.toml` simulates in place of the cell's schematic. `signoff/resonator.toml` checks the cell with DRC and LVS and trims it on its own.

The simulated netlist is the project's own extraction, named by the `extracted` key of both configurations. `layout/extract.tcl` has Magic extract the cell with every kit device flattened into it (capacitance only), which gives the same devices and the same wiring capacitance, net by net, as signoff's own extraction. `hoisense/extraction.py` then merges every group of equal MIM units on the same two nets into one device with m = mult = N. That keeps the group's capacitance at every corner and the spread of its mismatch, which the PDK scales by 1/sqrt(w l mult), and it cuts 3460 MIM units to 70 devices (`make layout` on commit 88eb8ca, whose layout script and extraction are those of 8ab98b0). signoff matches the netlist against the schematic before any bench uses it.

- Fixed Cn and Cp are 8 and 16 large MIM units of 28.33 um per side, interleaved Cp Cn Cp, with one 19.41 um unit on each Rp-Cp midpoint.
- Every frequency-bank bit is built from the one 4.46 um unit. Cp has exactly twice the units of Cn, in Cp Cn Cp columns, so each bit's Cp and Cn share a centroid. On each side the column triplets of bits 8 to 5 run in the order 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8, so those four bits share one centroid too. The three columns of bits 4 to 0 sit at the middle of the array, mirrored about its centre line against the other side's, and a ring of dummy units tied to VSS surrounds the bank. The Q bank uses its own 3.39 um unit in three columns on each side, with dummy units in its empty slots and a ring of its own dummy units tied to VSS.
- Each bank column has a metal1 shield on the virtual ground that its switch joins, so the bottom plates of a group that is off load a virtual ground and not a midpoint.
- The input pair is D A A B B B B A A D with 48 um fingers and gates contacted at both ends, the common-mode pair is ABBA with end dummies, and Rn and Rp are interleaved units of one resistor between dummies.
- The bank switches and the OTA's large devices are single wide fingers, because every finger is a device of its own in the extracted netlist.

The cell covers 1.23 mm2 (`signoff run signoff/resonator.toml` in the clean-clone run of 8ab98b0). In the same `make layout` on 88eb8ca its extracted wiring adds 35.7 pF, and Magic's extraction holds 3460 MIM units (dummies included), 133 MOSFETs, 61 resistors and 1085 wiring capacitors, and the merged netlist that the benches simulate holds the same MOSFETs, resistors and capacitors with the MIM units in 70 devices.

![Resonator layout](doc/resonator_layout.png)

The picture is drawn from `build/resonator.gds` by `scripts/layout_picture.py` (`make picture`).

Bits 4 to 0 hold 31 of the 511 units on each side, and their centroid lies 24 columns (180 um) from that of bits 8 to 5. A linear capacitance gradient of 1% per mm would move those 31 units against the rest by 0.18%, which is 0.06 of an LSB, against a step limit of about two LSBs (1% for a 0.49% step). They are therefore not interleaved with the upper bits.

The extracted cell costs 1.31 times the schematic's CPU in a whole-circuit transient, against an aim of 1.5. In one side-by-side run of the 48-cycle `power` deck at tt (outside CI, on commit a97b318), ngspice's analysis time was 70.8 s with the schematic, 125.4 s with Magic's netlist of one device per MIM unit (1.77 times) and 92.9 s with the merged netlist, at equal iteration counts (50310, 51213 and 51169) and a supply current equal to 7 digits between the two extractions.

## Simulation cost

Every figure here is measured side by side with a landed commit on the same busy machine, because machines differ. A whole-circuit clock cycle as the benches now run it, with the drawn resonator's merged extraction, the clocked-inverter carrier flops and trtol 3, costs 0.44 of the CPU of commit 723c8bf, which ran Magic's netlist of one device per MIM unit, NAND-latch flops and trtol 1. This is the 48-cycle `power` deck at tt, two copies of each tree run at once on 8 cores at a load average of 2.7 to 4.1, on commit b3b3d7f:

| Quantity | 723c8bf | b3b3d7f | Ratio |
|---|---|---|---|
| CPU a clock cycle, ngspice analysis time | 2.47 s, 2.61 s | 1.08 s, 1.14 s | 0.44 |
| Newton iterations, accepted time points | 51213, 10476 | 37077, 7562 | 0.72 |
| Supply current | 953.997 uA | 953.730 uA | |

CAR lasted exactly four clocks throughout in both. Their DOUT bits differ, because the comparator's first decision is taken from its latch's symmetric operating point (`doc/failures.md`).

The Q bank's dummy ring left that cost as it was. The same deck run side by side on commits ccf0ee8 and 8ab98b0, at a load average of about 9 while a `signoff run` used the cores, took 88.2 and 81.3 s of transient analysis time (1.84 and 1.69 s a clock cycle, a ratio of 0.92) with 37250 and 37275 Newton iterations, and a supply current of 953.710 uA in both.

The rows below are from the schematic. The comparison against 8d8733a, whose carrier divider was built from NAND latches, isolates the new flops and trtol 3. Each row is the 48-cycle `power` deck at tt with DOUT and CAR saved and the comparator's latch started with LQ high, both trees run at once on 8 cores at a load average of 2.3 to 2.9:

| Quantity | 8d8733a | Now | Ratio |
|---|---|---|---|
| CPU a clock cycle at trtol 1, ngspice analysis time | 1.42 s | 1.13 s | 0.80 |
| CPU a clock cycle at trtol 3 | 0.97 s | 0.87 s | 0.90 |
| CPU a clock cycle as the benches run, trtol 1 before and trtol 3 now | 1.42 s | 0.87 s | 0.61 |
| Newton iterations at trtol 1 and at trtol 3 | 49570, 35177 | 50085, 36006 | |

The four runs gave the same 48 DOUT bits, and CAR lasted four clocks throughout. The new flops take about as many iterations as the latches, but the driver holds 64 fewer MOSFETs, so an iteration is cheaper. Without the latch's initial condition the first decision is taken from the latch's symmetric operating point, and the run at trtol 3 left that of trtol 1 after 40 cycles (`doc/failures.md`). A second pair of runs without it gave 0.91 at trtol 1 and 0.84 at trtol 3.

Against e452ca5:

| Quantity | e452ca5 | Now | Ratio |
|---|---|---|---|
| CPU of a 48-cycle whole-circuit transient at tt, ngspice analysis time | 136 s | 96 s | 0.70 |
| The same at ss_cold and ff_hot | 134 s, 107 s | 93 s, 77 s | 0.69, 0.72 |
| Newton iterations of that transient at tt | 56046 | 36327 | 0.65 |
| Accepted and rejected time points at tt | 10307, 2957 | 7336, 1525 | |
| Wall time of the 256-cycle `imbalance` transient at tt, -0.9 pF | 586 s | 428 s | 0.73 |
| Wall time of the 835-cycle `testmode` transient at tt, still at trtol=1 | 1700 s | 1538 s | 0.90 |

The gain came from trtol=3 and the corner at each mid-ramp of the clock (`doc/failures.md`). At -0.9 pF the imbalance bench read -0.8993 pF before and -0.8999 pF after, and the test-mode bench read COUNT 275 in both. In the clean-clone run of 6f6a5e2, however, the 256-cycle conversion at ff_hot and +0.45 pF lost a CAR step at trtol 3, so the transients went back to trtol 1 until the carrier flops were rebuilt, and they now run at trtol 3 again. The aim of half the landed commit's CPU a cycle is not met. Most time points lie within 2 ns of a clock edge, and the carrier driver alone, or the comparator with the DAC alone, already needs three quarters of the whole circuit's points. A looser tolerance meets two limits: wrong comparator decisions from trtol 4, and resonator drift of 8 mV in 48 cycles at trtol 7.

An earlier comparison against 853b8cc, at tt:

| Quantity | 853b8cc | After | Ratio |
|---|---|---|---|
| CPU of the 48-cycle `power` deck, ngspice analysis time | 223 s | 205 s | 0.92 |
| Newton iterations of that transient | 49115 | 55579 | 1.13 |
| Operating point of the whole circuit from zero | 2394 iterations, 4.2 s | 829 iterations, 1.1 s | 0.26 |
| Later operating points of a trim search, from nodesets | 2394 iterations | 17 iterations, 0.26 s | |
| Trim search of about 20 AC runs (1) | 158 s | 18 to 25 s | 0.15 |

(1) The 158 s come from a side-by-side imbalance run before the OTA rework, the 18 to 25 s from the six imbalance runs of the clean-clone CI run.

At that commit a whole-circuit clock cycle cost about 4 s of CPU on a busy machine. The bank switches became one PMOS each, which makes an iteration cheaper, but the new carrier flops and the reworked OTA took more iterations.

## Documents

- `doc/datasheet.md`: the user guide, with the characteristics over corners, the interface, the trim procedure and the main curves (`make plots`, `scripts/datasheet_plots.py`).
- `doc/design_review.rst`: findings of the plan's review and the test that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every unmet figure and every part not built yet, with its reason.

## References

- Low Power Continuous-time Bandpass Delta-Sigma Modulators, doctoral dissertation, University of Michigan, 2013: sections 1.4 and 2.2.1 (single op-amp resonator), 2.1.2 and 2.2.2 (DACs), 2.2.3 (comparator).
- A Continuous Time Frequency Translating Delta Sigma Modulator, master's thesis: chapter 3 (continuous-time loop mapping).
