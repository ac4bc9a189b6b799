Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked concrete cases through it. A second reading of the plan and the specification added the cases DR12 to DR14. A review of the first converter's netlists and sign-off run, and of the plan for the drawn resonator, added DR15 to DR28, and the crossed-corner runs and the drawn cell's cost added DR29 to DR31. Each finding below names its failing case, its severity, the fix or the reason for none, and the test or run in this project that covers it, with its present result. Results name the bench and corner of the run that gave them, and transistor figures are from the schematic unless they name the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - DR1
     - At tt with QTRIM1 = 0 the OTA, near -90 degrees at 500 kHz, adds negative damping, so the first resonator has a negative Q at every Q code and no damped code exists.
     - blocker
     - Fixed passive damping at Q code 0, so code 0 is damped and the Q bank moves the damping through zero.
     - ``trim`` bench prints ``q1_code0`` (must be positive) and ``q1_code31`` (must be negative) from an AC pole fit with the real loads, at every corner. See the results table in the README.
   * - DR2
     - At -0.9 pF the mapped DAC1 pulses move a 2.5 pF resonator by 1.7 V, and the ideal loop swings 2.8 V per side.
     - blocker
     - Impedance scaled down ten times (Cn about 24 pF, Rn 12.7 kOhm).
     - ``imbalance`` bench prints ``swing1_v`` and ``swing2_v`` at -0.9 pF at every corner.
   * - DR3
     - Q = 100 leaves the NTF zeros 0.0079 off the unit circle (85 dB), and a shared frequency code leaves the second resonator 1.7% off the first (74 dB).
     - blocker
     - Q of 300 or more from a fine Q bank, frequency LSB near 0.2%, separate FTRIM2 and QTRIM2.
     - ``trim`` bench prints ``q1_trimmed``, ``q2_trimmed`` and ``f2_minus_f1_pct``. The ``model`` bench runs the fitted values at each corner: 83.6, 83.7 and 82.6 dB of peak SNDR at the AC-fitted codes (ss_cold, tt, ff_hot) in the clean-clone CI run of 8ab98b0 (model).
   * - DR4
     - An 80 ns input network lags the input by 14 degrees, so a single-phase correlation reads 0.941 of the truth, and DAC1's weight is a difference, so its ratio errors count 1.7 times.
     - blocker
     - Rin of 2.5 kOhm (20 ns), quadrature correlation, the nominal input network in the design gain, NRZ1 and RZ1 from one unit cell and RZ timed by one CLK buffer.
     - ``tests/test_imbalance.py`` checks the 0.941 in-phase answer of an 80 ns packet train and its correction to 1. ``imbalance`` bench at every corner.
   * - DR5
     - DAC1 noise is 1.6 pA/rtHz and the scaled impedance raises the resistor and OTA terms, so the SNR falls to about 85 dB.
     - major
     - OTA input noise target of 5 nV/rtHz and a noise budget of 2.6 pA/rtHz per side. The OTA reaches 6.9 nV/rtHz at tt in its own fixture, above the target.
     - ``model.thermal_snr_db`` from ``.noise``, an estimate: 86.2, 86.2 and 85.1 dB at ss_cold, tt and ff_hot in the clean-clone CI run of 8ab98b0, from 1.96 to 2.22 pA/rtHz of equivalent input noise, which is the budget's 2.6 pA/rtHz per side expressed as the differential current (1.84 pA/rtHz), and 6 to 21% above it.
   * - DR6
     - High Q collapses the loop gain near f0, so a margin read at the first crossing reads 3 to 8 degrees.
     - major
     - The margin is read at the OTA's own highest unity crossing. The crossings near f0 are the resonator's poles, which the pole fit judges.
     - ``tests/test_stability.py`` checks a loop gain with three unity crossings. ``stability`` bench at -40, 27 and 125 C at every corner.
   * - DR7
     - At ff_hot in test mode, OTA compression lowers the damping further and the oscillation grows to the rails, which puts COUNT more than 1% off.
     - major
     - A TEST-only amplitude limiter across the outputs of the first resonator.
     - ``testmode`` bench prints ``freq_error_pct`` and the envelope of the swing over the counted window at every corner.
   * - DR8
     - A 40 MHz unity-gain frequency gives 38 dB at 500 kHz, not 40 dB.
     - minor
     - Gain at 500 kHz is judged directly. The OTA reaches 41.6 dB at tt with a 40 MHz unity-gain frequency in its own fixture.
     - ``mismatch`` bench prints ``ota_gain_500k_db`` for each of 40 samples at ss_cold.
   * - DR9
     - A damped ring left from normal operation decays only to 1/4 in 512 cycles at Q = 300, so one COUNT cannot tell ringing from oscillation.
     - minor
     - The counter repeats 512-cycle windows while TEST stays high.
     - ``tests/test_counter_cosim.py`` checks consecutive windows. The ``testmode`` bench fails its frequency figure unless the swing holds at the limiter's level over the counted window (DR13).
   * - DR10
     - Corners that pair res high with -40 C partly cancel, so CI never reaches the ends of the bank.
     - minor
     - Locked corners pair res and cap low with -40 C and high with 125 C.
     - ``trim`` bench at ss_cold and ff_hot prints the chosen codes, near the two ends of the bank.
   * - DR11
     - About 450 transistors, 256 cycles in about 4 minutes, and a fault aimed at the imbalance rows reruns six transients.
     - minor
     - Faults aimed at short benches. The circuit has about 600 transistors and a 256-cycle run takes longer than planned.
     - CI wall time is recorded in the README.
   * - DR12
     - An OTA started with its outputs at VSS pulls its inputs low through Rn, its NMOS pair is off and the outputs could stay low, so the modulator would never convert.
     - major
     - A start-up path in the OTA pulls the first-stage outputs low while the common-mode load diode starves. In the OTA's own fixture the common-mode loop also recovers without it.
     - ``startup`` bench: the supply ramps from zero with every node discharged, then a 120-cycle conversion must recover the imbalance within 10% of full scale, at ss_cold (project row ``startup_converts``).
   * - DR13
     - A test-mode run at trimmed codes reads about 256 even when the first resonator only rings, the DAC is not parked or the carrier still runs, because the bitstream is centred on fs/4.
     - major
     - The test-mode bench moves FTRIM1 40 codes away from the trimmed code, starts from a 10 mV kick, and fails unless the swing grows to the limiter's level and holds over the counted window.
     - ``testmode`` bench at every corner.
   * - DR14
     - The tester trims from COUNT with a 0.39% step and a 1% allowance, while CI judges SNDR with AC-fitted codes, so parts trimmed as planned could miss 80 dB.
     - major
     - The SNDR row must run with both resonators offset by their measured test-mode error plus the remaining count error.
     - ``model`` bench, which detunes both resonators from their AC centre frequencies by the test-mode error that the ``testmode`` bench measured at that corner plus one COUNT (0.39%) and half the largest bank step (0.25%), the second resonator once on each side, and reports the worse peak. The tester adds four consecutive COUNT windows, because single windows left 79.3 dB at ss_cold in a run outside CI on the parameters of the clean-clone run of 1ba9a99. In the clean-clone CI run of 8ab98b0: 81.7, 83.5 and 82.0 dB at ss_cold, tt and ff_hot, against 83.6, 83.7 and 82.6 dB at the AC-fitted codes (model).
   * - DR15
     - At ss_cold the OTA's standard-threshold common-mode diodes left the sense pair 83 mV for an 81 mV saturation voltage, and mismatch seeds 2 and 18 latched with the outputs near 1.15 V and 6 dB of gain.
     - blocker
     - Low-threshold first-stage loads and common-mode diodes with 0.3 V source resistors put CMC at 0.63 V at ss_cold. A long start-up detector and a weak kick keep one operating point at ff_hot and ss_cold.
     - ``mismatch`` at ss_cold, 40 samples: 40 of 40 in the clean-clone CI run of commit 1fd1ab5, OTA gain at 500 kHz 40.6 dB or more read in place. Seeds 2 and 18, which latched before, pass. In the OTA's own fixture the same 40 seeds gave 41.0 to 42.0 dB with none latched. On the extracted cell in the clean-clone run of 6f6a5e2, 36 of 40: four samples found no trim, because the trim's operating point fell back to a 10 us transient that left VCM at 0.40 V. With a 300 us fallback and a check that VCM sits at VREF, 40 of 40 in ``signoff sim`` at ss_cold on commit b5f88e5, outside CI, and 40 of 40 in the clean-clone CI run of 1b12cfe, least OTA gain 39.9 dB.
   * - DR16
     - Multiplied MOSFETs had ``m`` without ``mult``, so the kit drew one mismatch value with one finger's sigma.
     - major
     - Every multiplied device has ``mult`` equal to ``m``.
     - ``mismatch`` at ss_cold, the same run as DR15.
   * - DR17
     - The imbalance gain error grew from 1.6% (ss_cold) to 5.1% (ff_hot), from an 8 ns delay assumed against 0.8 to 1.6 ns measured, a DAC running 1.2% strong at ff_hot through the bias block's PMOS mirror, and the first resonator's finite Q.
     - major
     - Loop mapping and design gain at the measured 1.1 ns, the DAC's unit diode on IREF itself, and the design Q of 400 in the design gain.
     - ``imbalance`` at both points and three corners: at most 0.07% FS at tt, and 0.53 and 1.07% FS at ss_cold, 0.60 and 1.31% FS at ff_hot (+0.45 and -0.9 pF) in the same run, within half of each limit.
   * - DR18
     - The test-mode limiter across the OTA outputs lowered the OTA's gain, added negative damping and let the OTA clip, which set the frequency.
     - major
     - Replica-biased PMOS from each output to the opposite Rp-Cp midpoint add damping through Cp. Its resistors open while TEST is low. The bench runs the tester's procedure (Q code 31, the other resonator at 0, FTRIM1 40 codes off) from a current kick and refuses COUNT unless the swing grows and holds.
     - ``testmode`` at three corners: +0.18% (ss_cold), +0.14% (tt) and +0.54% (ff_hot) in the same run, with the window swing at 0.09 to 0.18 V per side and steady within 3%. On the extracted cell in the clean-clone run of 6f6a5e2: +0.43% (tt) and +0.60% (ff_hot), while at ss_cold the oscillation died out, because Q code 31 gives only Q = -100 there. A TEST-switched 1.2 MOhm path from each output to its own positive-feedback virtual ground now adds about -0.014 to 1/Q at every code, and the bench starts from nodesets of a clock-held operating point and grows for 240 cycles. ``signoff sim`` on the extracted cell at xtrtol 3, outside CI: -0.355% (ss_cold), -0.301% (tt), -0.101% (ff_hot), window swing 0.116, 0.123 and 0.172 V per side. The clean-clone CI run of 1b12cfe read the same three values.
   * - DR19
     - The stability bench held FTRIM 256 and QTRIM 12, while the chosen codes reach both ends of the bank.
     - major
     - Each margin is the worst over both ends of the frequency bank, both ends of the Q bank and the codes chosen at that corner and temperature.
     - ``stability`` at three corners and three temperatures: worst 64.9 degrees (resonator 2, ss_cold, 125 C, frequency code 511) in the same run. The first run at both bank ends read 54.7 degrees there, and the OTA's zero resistor went from 950 Ohm to 1.4 kOhm.
   * - DR20
     - The chosen frequency codes 10 (ff_hot) and 492 (ss_cold) left about 2% of the range, and drawn wiring only adds capacitance.
     - major
     - A 42.5 fF unit over a fixed part of 343 units. Coupling from an output to its own virtual ground stays damped at Q code 0 up to about 1 pF at ff_hot.
     - ``trim`` at three corners: chosen codes 472 (ss_cold), 219 (tt) and 45 (ff_hot) on the schematic in the same run, which leaves 39 and 45 codes free at the ends. Coupling from an output to its own virtual ground keeps code 0 damped up to about 1 pF at ff_hot, by hand from Q at code 0 (25). On the second drawing the fixed part is eight large units whose value was set from trims of the extracted cell, and the whole-circuit ``trim`` on the extracted cell chose 444 (ss_cold), 217 (tt) and 63 (ff_hot) in the clean-clone run of 6f6a5e2, which leaves 67 and 63 codes free at the ends against 26 required.
   * - DR21
     - The OTA's input noise was 6.9 nV/rtHz at 500 kHz against 5.
     - minor
     - A 384 um low-threshold pair at 84 uA each, and degenerated loads.
     - ``.noise`` of the OTA with 3 kOhm and 10 pF per side at tt, an estimate: 4.86 nV/rtHz. No committed bench runs it yet; the model's ``thermal_snr_db`` will.
   * - DR22
     - The carrier divider counted by 2 or 3 at trtol above 1 or chgtol 1e-13, and every transient paid for trtol=1.
     - major
     - Master-slave flops of clocked inverters that hold each level on an 18 fF MIM capacitor, with no loop to regenerate, and clock PMOS of 0.35 um against leakage at 125 C. The NAND-latch flops used before flipped while closed on a long step: two of eight trtol-7 runs at tt missed a step, and at trtol 3 the 256-cycle conversion at ff_hot and +0.45 pF lost one in the clean-clone run of 6f6a5e2. The comparator limits the transients to trtol 3 (DR24).
     - Carrier driver alone, outside CI: 700 cycles (300 of them with TEST high) at trtol 7 with a 10 ns step limit, at tt, ss_cold, ff_hot and ss, 125 C, 1.62 V, each alone and with either of two unrelated sources that move the steps against the clock. Every CAR half period lasted two clocks, CAR held while TEST was high, and each held node stayed within 66 mV of its rail, and drifted at most 3.5 mV over a held half period (ff_hot). The NAND-latch driver lost steps in 5 of the same 12 decks. ``startup`` at trtol 3: 0.184% FS (tt), 0.109% (ss_cold) and 0.358% (ff_hot), with CAR at four clocks over all 120 cycles. Whole-circuit runs of 200 cycles at trtol 7 (schematic, outside CI): CAR at four clocks throughout at tt, ss_cold, ff_hot and ss, 125 C, 1.62 V.
   * - DR23
     - Five of six imbalance runs hit the bench's 40-minute limit on a machine a quarter busier, so CI passed or failed with the load.
     - major
     - Bank switches as one PMOS each, trim operating points from nodesets, and a test-mode run in under half its limit.
     - The 48-cycle deck at tt costs 0.92 of the landed commit's CPU, side by side, so the aim of one half is not met (DR24). An operating point takes 829 Newton iterations instead of 2394, a trim search 18 to 25 s. The clean-clone CI run took 36 minutes on 8 cores, its test-mode runs 20 minutes of their 60-minute limit and its imbalance runs 12 of 40. With trtol=3 and a corner at each mid-ramp of the clock, the 48-cycle transient cost 0.69 to 0.72 of e452ca5's CPU side by side at the three corners, still short of one half, and trtol 3 was taken back until the carrier flops were rebuilt (DR22). At trtol 3 with the new flops, the 48-cycle deck at tt costs 0.61 of 8d8733a's CPU at trtol 1, side by side. With the merged extraction (DR29) as well, it costs 0.44 of 723c8bf's CPU side by side, and the clean-clone CI run of 1b12cfe took 28 minutes on 8 cores, with its imbalance runs at up to 8 minutes of 40 and its test-mode runs at 10 to 12 minutes of 90.
   * - DR24
     - At the default truncation tolerance 10 of 48 comparator decisions went against inputs of up to 85 mV, because a 0.3 ns step crossed the StrongARM's regeneration.
     - major
     - Whole-circuit transients run at trtol=3, and the clock has a corner at the middle of each ramp, so ngspice restarts with a short step just before the comparator switches. trtol 3 waited for carrier flops that do not depend on the step (DR22).
     - 48-cycle run at tt: 10 wrong decisions at the default tolerance. With the latch started in a defined state, trtol 3 gives every decision of trtol 1 over 48 cycles at tt, ss_cold and ff_hot, and none against an input above 2 mV over 256 cycles at ss_cold, while trtol 4 decides against 26 mV at ss_cold. With the new carrier flops, the 48-cycle ``power`` deck at tt with the latch started with LQ high gave the same 48 DOUT bits at trtol 1 and 3.
   * - DR25
     - The drawn resonator's analog configuration must not hold the undrawn bias, carrier, comparator or DAC, or its row fails as "no layout" whatever f0 is.
     - blocker
     - ``signoff/resonator.toml`` has its own trim bench holding two resonator cells, R12, Rin, the bridge and bench sources for IB and VCM.
     - ``f0_trimmed_drawn`` on the second drawing (commit 21981b6): -0.040% (tt), +0.041% (ss_cold) and +0.073% (ff_hot), with DRC clean and LVS matched, at Q codes 19 to 22 of 31.
   * - DR26
     - Once the resonator is drawn, the Miller fault in ``circuits/ota.spice`` no longer reaches the simulation.
     - blocker
     - The whole-circuit benches simulate the extracted cell, and the fault is ``tests/faults/layout_miller_unit.patch``, which gives the positive side one of its two Miller units in the drawing and in the schematic alike; ``make layout`` rebuilds the GDS and the extracted netlist under the fault. The schematic takes part because signoff simulates the project's extraction only when it matches the schematic, so a slip in the drawing alone is LVS's to catch (the open-unit fault of ``signoff/resonator.toml``), and this one is left to the stability rows.
     - The faults check of ``signoff/hoisense.toml``. A hand run of ``stability`` at ss_cold under the patch read 54.4 deg (resonator 1) and 48.7 deg (resonator 2) at 125 C, against 65.1 and 59.2 deg without it. ``signoff run signoff/hoisense.toml --only faults`` on the merged extraction, outside CI: pm_dm_res1 from 54.30 deg (ss_cold, 125 C) to 66.87 deg. In the clean-clone CI runs of ccf0ee8 and c4973e6 the catch was voided by a Q search at ff_hot, 27 C that gave no value (``doc/failures.md``), and the search now survives both cases. In the clean-clone CI run of 8ab98b0 the fault was caught with every run giving a value. In the clean-clone run of 3e4f091 it was voided again by a third form of the same cause, which is still open (``doc/failures.md``).
   * - DR27
     - Bank bits drawn from larger units drift apart from the LSB unit between corners while LVS passes.
     - major
     - Every frequency-bank bit is built from the one 42.5 fF unit in the schematic, and the Q bank from its own 25 fF unit. Both banks have rings of dummy units tied to VSS, and the Q bank's empty slots hold dummies.
     - ``bank_step`` at three corners on the extracted cell: 0.466 to 0.492% in the clean-clone run of 6f6a5e2 (0.266 to 0.270% on the schematic before), and 0.484 to 0.495% in the clean-clone run of 14844c7, with bits 8 to 5 in ruler order around one centroid, and 0.484 to 0.494% in the clean-clone run of 8ab98b0 with dummy rings around both banks.
   * - DR28
     - The mismatch row took f0 from the resonator and the OTA's gain from a separate fixture with its own draws.
     - major
     - The gain is read in place, (V(OUTP1) - V(OUTN1)) / (V(VGP1) - V(VGN1)) at 500 kHz, from the trim's own AC session.
     - ``tests/test_otagain.py``; ``mismatch`` at ss_cold, the same run as DR15.
   * - DR29
     - The first extracted cell cost about six times the schematic's CPU, because every finger and every MIM unit is a device of its own.
     - major
     - Large units for the fixed Cn and Cp, single wide fingers for the switches and the OTA's large devices, and wiring ordered so that fewer nets couple. The 3252 bank units still took 1.59 to 1.74 times the schematic in 16-cycle runs, so the simulated netlist is now the project's own flat Magic extraction with every group of equal MIM units on the same nets merged into one device of m = mult = N (``hoisense/extraction.py``, ``tests/test_extraction.py``).
     - Side by side at tt, the 48-cycle ``power`` deck on commit a97b318: 1.31 times the schematic's analysis time, against 1.5 (1.77 times with one device per MIM unit), with equal iteration counts and the same supply current to 7 digits.
   * - DR30
     - Crossed corners: at ss, 125 C, 1.62 V with resistors and capacitors high, CAR lasted three clocks about once in 12 cycles, and the start-up and imbalance benches stopped.
     - major
     - A closed slave latch of the NAND-latch divider flipped on one long step while its delayed input moved, and a 2 ns step limit removed it at 1.6 times the CPU of every transient. The divider's flops are now clocked inverters that hold their levels on capacitors (DR22).
     - Runs outside CI at five crossings on commit 5dc36f7 (README, Outside the locked corners). Every other bench met its limits at every crossing, with the lowest phase margin 65.7 deg at ff, 125 C, 1.62 V, resistors and capacitors low. With the new flops, outside CI at this crossing: ``startup`` at trtol 3 read 0.044% FS with CAR at four clocks over all 120 cycles, and 200-cycle whole-circuit runs (schematic) kept CAR at four clocks at trtol 3 and 7, where the NAND-latch divider gave five one-clock half periods at trtol 3. On commit a8e35ec, with the drawn cell's merged extraction, the short benches and both imbalance points at all five crossings met every limit, with every CAR period four clocks and the lowest phase margin 59.3 deg at ff, 125 C, 1.62 V, resistors and capacitors low (README, Outside the locked corners).
   * - DR31
     - The benches' own ngspice decks set no thread count, so each run took about two threads and a busy CI run oversubscribed the cores.
     - minor
     - Every bench writes a ``.spiceinit`` with ``set num_threads=1`` into its run folder before ngspice starts.
     - The clean-clone run of 6f6a5e2, with eight runs on eight cores.
