# Design failures

Each entry is a failure met while designing hoisense, with its cause and its fix.

## OTA gain at 500 kHz was 38.4 dB
The first OTA had only 49 dB of DC gain because of the low-threshold input pair's drain conductance, so the gain at fs/4 missed 40 dB. The input pair was made larger and the Miller capacitor reduced to 3 pF, which gives 41.6 dB at tt.

## OTA common-mode offset of 31 mV
The common-mode diode starved the sense device, and drain-induced barrier lowering differed between the two drains of the common-mode pair. Wider diodes and a matching diode (CMR) on the reference side bring the offset to 8 to 24 mV.

## Low-threshold PMOS in the OTA's second stage
Its low threshold pushed the first-stage outputs to 1.8 V at ff_hot and the first-stage loads into triode. The second stage went back to the standard PMOS.

## OTA common-mode margin of 53 degrees at ss_cold
The sense node lagged behind the outputs because the sense device's gate worked against a small 0.2 pF sense capacitor. The sense capacitors were raised to 1 pF and the common-mode pair given more degeneration, which gives 58 degrees in the fixture.

## Bias block 27% low at ss_cold
The PMOS diode of the standard device did not fit in 1.62 V. The PMOS mirror now uses low-threshold devices.

## Poly resistor sheet value
The first sizes assumed about 2 kOhm per square for `res_high_po`. The kit's model gives about 320 Ohm per square, so every resistor was redrawn about six times longer.

## Comparator repeated the inverse of its last decision
The NAND latch loaded the two StrongARM outputs differently depending on its state. Two inverters now isolate the StrongARM from the latch.

## DAC switches at ss_cold
Standard NMOS switches with their sources near 0.75 V were left near threshold by the body effect and dropped up to 0.34 V. The switches are low-threshold devices now, and the PMOS sources were widened. The PMOS sources still run 1.5% low at ss_cold.

## Test-mode limiter never conducted
The two limiter devices were wired with gate to source instead of gate to drain, so they were always off. They are diode-connected now.

## Carrier stepped twice on one clock edge
In the first 256-cycle conversion CAR showed a 500 ns and a 2000 ns half period, and the correlation stopped. The flops were master-slave latches of transmission gates on one clock pair, and are now static six-gate edge-triggered flops with no pass gates. The glitch itself came from the simulation. At ngspice's default truncation tolerance (trtol=7) a time step across a clock edge lasted 0.3 to 0.5 ns, many gate delays, and Newton could land a latch in its other state, so a flop stepped on the wrong edge or twice. A 256-cycle conversion at trtol=1 showed no glitch, so every transient bench now runs at trtol=1, which costs about a third more time. A sharper clock buffer and an RC hold delay on the flops' data inputs were tried as well, and made rare glitches at trtol=1, so they were taken out again.

## First counter window one comparison short
The sample that seeds the comparison after TEST rises was counted as a window cycle, so the first window held 511 comparisons and read 0.2% low. The seeding sample no longer counts, and every window holds 512 comparisons.

## Slow operating point of the whole circuit
The operating point of the whole circuit needs about 1100 Newton iterations (gmin or source stepping), about 4 s a run, which made a trim of 41 AC runs last 7 minutes. The AC runs now share one ngspice session, and the code searches interpolate instead of bisecting.

## Correlation refused the reset samples
The estimator's check that CAR is a square wave also looked at the first decisions, taken while the carrier was still in reset. It now checks CAR only over the samples it correlates.

## Test-mode window longer than the bench's limit
The whole circuit takes about 3 s of CPU a clock cycle in test mode when eight runs share the machine, so the 100 cycles of growth and the 512-cycle counter window did not finish within the bench's 40-minute limit at any corner. The limit is now 60 minutes. With the bank switches halved and the operating point started from nodesets, a run of 180 growth cycles and one window takes 24 to 27 minutes on a busy machine.

## Test-mode offset off the bank at ff_hot
The bench moved FTRIM1 40 codes below the trimmed code, which at ff_hot is 10, so the code went negative and the bench stopped. It now steps to whichever side of the bank has room.

## Mismatch samples with a second operating point
In 5 of 40 mismatch samples at ss_cold, either the OTA's open-loop gain fixture settled at about 6 dB, or the resonator's AC centre frequency stopped falling with the frequency code, which stopped the code search. The cause was the OTA's common-mode loop, which had no headroom at ss_cold (see the next entry).

## OTA common-mode latch at ss_cold
The standard-threshold common-mode diodes put CMC at 0.35 V, which left the common-mode sense pair in triode. With mismatch the loop could not raise the load current far enough, and the OTA settled with its input pair in triode and its outputs high (seed 18 in the OTA fixture: 1.28 V and -12.6 dB). The loads and diodes are now low-threshold PMOS with 0.3 V source resistors, which puts CMC at 0.63 V at ss_cold and lets the pair steer its whole tail.

## Common-mode offset from a mirror ratio
A first rework used half-width common-mode tails against the 8/2 unit and lost 11% of their current to the narrow-width effect. Because the common-mode loop is weak by design, this gave a 0.13 V output common-mode error. The tails went back to the tail's own unit, and the diode is built from the loads' unit.

## Dead operating point at ff_hot, 125 C
The stability run reported a loop gain that never crossed unity because the operating point had both OTAs off. A short low-threshold start-up detector leaked 0.3 uA at no gate drive, more than the 0.13 uA of its pull-down, so DET never fell. The detector is now 1/4 um and leaks 2 nA there.

## False operating points in the trim's AC runs
With a strong start-up kick ngspice found a false whole-circuit solution (a kick half on, VCM at 0.42 V) or fell back to a transient operating point, and the ss_cold trim saw f0 rise with the code. Smaller kick devices made that run converge, and the trim now starts every operating point from nodesets of one solved point.

## Slow operating point of the whole circuit, cause
Nodesets on the 112 floating bank plates alone still needed 2395 Newton iterations, so they were not the cause. The OTAs, the carrier and the comparator latch together were: with nodesets on those three the operating point takes 55 iterations. The trim session now solves one operating point, passes its node voltages as nodesets (except the nodes that follow the codes), and uses KLU, so each later operating point takes about 25 iterations and a 20-run trim about 30 s instead of 158 s.

## Carrier divider counted by 2 or 3 outside trtol=1
The Johnson feedback reached the second flop two NAND delays after the first flop switched, a hold race of about 0.23 ns behind a slow CLKB. Small gates also swing less charge than chgtol, so long steps left latch nodes at mid-rail. The flops are now master-slave NAND latches with delays of several ns from master to slave and in the feedback.

## Carrier latch flipped while closing at ff_hot
With chgtol at 1e-13 the divider still counted 3 once at ff_hot, on a rising clock edge. In the four-NAND latch the reset gate was NAND(S, EN), and the three-input S gate switches at a higher EN level than the two-input reset gate, so while EN fell, S rose before the reset gate saw EN low and R dipped, flipping a latch that held a one. R is now taken from the inverted input, so S and R no longer depend on each other, and CAR counts exactly four at every corner at the default tolerance and at chgtol 1e-13.

## Comparator decisions at the default truncation tolerance
With every transient at ngspice's default truncation tolerance, 10 of 48 comparator decisions at tt came out opposite to the sign of an input of up to 85 mV, and the imbalance read 9% off at -0.9 pF. The StrongARM regenerates in a few tens of ps, and a 0.3 ns step through the clock edge let Newton settle it on the wrong side, on the rising edge and in precharge on the falling edge. A tighter chgtol (down to 1e-16) did not help, while trtol 1, 1.5, 2 or 3 and gear integration did. The whole-circuit transients stay at trtol=1, the setting the earlier sign-off runs used.

## Imbalance read low by up to 5% at ff_hot
Three terms added up. The loop was mapped and the estimator's gain computed for an 8 ns comparator-to-DAC delay, while the comparator, latch and DAC switches take 0.8 to 1.6 ns (1.7% low). The DAC took its reference through a cascoded PMOS mirror in the bias block whose diode-side cascode left saturation at ff_hot, which made the DAC 1.2% strong. The finite Q of the first resonator costs 3/Q1. The delay is now 1.1 ns in the loop mapping and the gain, the DAC's unit diode takes IREF itself and the bias block copies it, and the gain carries the first resonator's design Q of 400.

## Test-mode limiter across the OTA outputs
Diodes across the outputs only lowered the OTA's gain, which adds negative damping, so the swing grew until the 120 uA output sinks clipped and the clipping set the frequency. Replica-biased PMOS from each output to the opposite Rp-Cp midpoint now add damping through Cp while the OTA stays linear, at 0.11 to 0.16 V per side.

## Test-mode kick by initial condition
An initial condition on the outputs broke the OTA's loop at the operating point and saturated it, so the oscillation started near the limiter's level and the growth check proved nothing. A 1.2 uA, 1 us current pulse into the sense pins now starts it at 0.04 to 0.06 V.

## Test-mode count with xtrtol=7
With the XSPICE truncation tolerance at 7 the counter read 271 for 273 toggles at tt and 165 for 237 at ff_hot, the same wrong comparator decisions as above. The test-mode bench therefore sets xtrtol to 3, the tolerance of every other transient.

## Limiter resistors upset the trim's operating point
The limiter's 300 kOhm common-mode resistors join both outputs. With TEST low they let the AC operating point at ss_cold, code 8, settle in a stuck state of the OTA, and the largest bank step read 272%. A PMOS switch driven by TESTB now opens each resistor outside test mode.

## Drawn midpoint load damped the resonator
On the first extraction the Q trim stopped at code 31 with Q 89. The routing, and the bottom plates of Cp bank groups that are off, loaded the Rp-Cp midpoints (MP to VSS 405 fF, a Cp bank group to VSS 430 fF, MP to VGN 146 fF), which added about 1 pF of damping that the schematic never had. The switches now sit beside their bank groups and each midpoint track lies between its own virtual ground and a static code line. The extracted cell still needs Q codes 30 and 31, so the damping is only reduced, and it stays listed in `signoff/pending`.

## Flipped MIM plates made Q worse
Moving the bottom plates onto the outputs and midpoints dropped Q to 26, and then to 48, because capacitance from a midpoint to ground adds damping and extra output load hurts as well. The bottom plates stay on the virtual grounds and the bank switch nodes.

## Single-unit MIM cells have no metal4 straps
The first LVS missed three top plates on OUTP and OUTN, because their exits started at strap ends that do not exist when an array is one unit high. Single units now start their exits on the top plate and the bottom pickup.

## Narrow-device wiring 0.1 um off
Without a bottom gate contact the generator centres a narrow device between its ring and the top contact, not on the diffusion, which caused metal1 and metal2 spacing errors. The script now takes the diffusion centre from the ring. Unused bottom gate pads at l 0.15 and 0.35 also failed metal1 minimum area, so bottom contacts are drawn only where they are used.

## Extracted cell six times slower than the schematic
The 5352 MIM unit instances (about 40% of the time) and about 2000 coupling capacitors from the channel crossings dominate the extracted cell's transient cost, not the MOSFET fingers. Large units for the fixed Cn and Cp, or a more compact placement with fewer crossings, are the ways out. The whole-circuit benches keep the schematic until then.

## Fixed-width model on the OTA's diode resistors
With the `res_high_po_0p35` model on both the first-stage load resistors and the common-mode diode resistors, ngspice's operating point of the trim landed in a state with XP and XN near 0 V and the outputs at VDD, and the trim failed at tt. The two models give the same resistance at the same length, so the diode resistors xrs12 and xrs13 stay on the generic model, which LVS accepts for the drawn `_0p35` units. Why the solver reached that state is not found yet.

## Wiring capacitors of the second drawing
The extraction writes a capacitor for every pair of nets that come within Magic's 8 um coupling halo, however small (cthresh 0), and each one is an element of every whole-circuit transient, as a MIM unit is. The bank switches stood in clusters with 0.5 um gaps, their gate and source lines ran 250 um side by side, and the bar and code channels stacked overlapping tracks 1.2 um apart, which gave 1283 of them. The switches now stand 8.5 um apart in bit order from the middle outwards, each outward of the lanes of every lower bit, and the bar and code tracks are ordered by bit, so no lane or gate line crosses another group's track; the code inverters sit in the switch row. That left 986.

## Input pair gates contacted at one end
Ten fingers of 48 um, each gate contacted at one end only, put about 380 Ohm of gate resistance at each input, some 2.5 nV/rtHz per input that no extracted simulation shows. The A gates now reach metal2 straps over the finger ends along metal1 on the poly and the B gates a strap through their pads, at both ends, which gives about 96 Ohm.

## Switch drains jogged onto their neighbours
Where a switch drain fell within 0.7 um of a lane, its exit moved along in metal4 and landed on the next drain's pad, and LVS found three switches on one bank node. The switch is now moved until its drain clears every lane, so no exit needs a jog.

## Stale layout after a Tcl error
Magic exits with 0 when the layout script stops on a Tcl error, so `make layout` passed and the sign-off judged the previous GDS. The rule now fails on `Error parsing` in the log and removes the GDS.

## MIM plates couple outside the device
Magic reports about 2.4 fF between the plates of each 4.46 um unit (5.7%), and a smaller share for the large units, as wiring capacitance beside the kit's device. It scales with the bank and with the fixed part alike, so the fixed part was derived from trims of the extracted cell and not from the model alone.

## Trim tipped over at its frequency recheck
At ss_cold the first resonator's highest damped Q code gave Q = 7571, and the recheck of the frequency code then moved to a neighbour at which that Q code oscillates, so the trim stopped with an error. The trim now steps the Q code down until the rechecked setting is damped (code 22, Q = 552 there).

## Comparator decisions above trtol 3
Looser truncation tolerances were tried to cut the cost of a clock cycle. Every rejected time point was a truncation rejection (itl4 30 instead of 10 changed no iteration), and the comparator limits the tolerance first: even with the clock corner below, a 48-cycle run at ss_cold decided against a 26 mV input at trtol 4, and the tt run against 7 mV at trtol 5. The analog path alone, with the decisions replayed from a source, stayed within 0.5 mV of trtol 1 at trtol 3 and drifted 8 mV in 48 cycles at trtol 7. The clock now comes from two sources in series, which gives the same ramps with a corner at each midpoint, so ngspice restarts with a short first-order step just before the comparator switches, and the transients run at trtol 3. With the latch started in a defined state (see below), this gives every decision of trtol 1 over 48 cycles at tt, ss_cold and ff_hot, and no decision against an input above 2 mV over 256 cycles at ss_cold. Gear integration took more iterations than the trapezoidal rule at every tolerance tried, and xmu below 0.5 damped the resonators enough to move the comparator input by 34 to 89 mV within 33 cycles.

## Carrier latch flipped while closed at trtol 7
Two of eight trtol-7 runs at tt lost or gained a CAR step. In one, the second flop's master latch, closed, changed state when its D input fell within one 5 ns step, while its S and R stayed high. After that edge the trapezoidal rule left D, the master's output and the stack node of its Q gate alternating by 4 to 12 mV from one point to the next, the ringing of nodes far faster than the step, and in the step that flipped the latch the stack node of its QB gate stood at 2.08 V, above the supply. A closed latch is therefore not safe against a step that spans its input's edge (see also the flip at ff_hot at trtol 3 below).

## First decision taken from a metastable latch
The operating point leaves the comparator's SR latch at its symmetric solution, LQ and LQB at 0.84 V and D at 1.28 V, and the first rising edge comes before the carrier has moved. The first decision is therefore taken at zero input and falls the way numerical noise pushes it, and every later bit follows: gear integration, trtol 3 and the mid-ramp clock corner each turned it over. At trtol 7 the StrongARM stayed undecided through the whole first evaluation and resolved while precharging, and the latch took that late decision. An initial condition on the latch gives the first decision a 0.28 V input from the DAC at tt and makes a run repeatable across tolerances. It is not in the benches yet, because it changes the bits of every transient.

## Stability operating point at ss_cold, -40 C
With the OTA drawn as wide single fingers and the new fixed part, the stability bench's operating point at ss_cold, -40 C, with both banks at code 0 failed its gmin and source stepping and settled with the second OTA out of its loop (cm1 at 42 deg, dm2 never crossing unity). Changing any one OTA device back to its earlier fingers moved the result either way, so the solve was marginal rather than the circuit wrong. The bench now starts every setting's operating point from nodesets of the chosen codes' solution, as the trim does, and reads 85 deg there.

## Carrier latch flipped at ff_hot at trtol 3
In the clean-clone run of 6f6a5e2, with every converting transient at trtol 3, CAR held one half period of a single clock at 46 us in the 256-cycle conversion at ff_hot and +0.45 pF, and the estimator refused the run. The 48-cycle runs that chose trtol 3 were too short to show it. The transients are back at trtol 1, where no run at a locked corner has miscounted (the same case read 0.28% FS in the clean-clone run of 1dd4266), and the clock keeps its mid-ramp corners. The divider still depended on the step (see the crossed-corner case at ss, 125 C). Its flops are now clocked inverters that hold each level on a capacitor with no loop to regenerate (below), and the transients run at trtol 3 again.

## Mismatch samples without a trim on the extracted cell
In the same run 4 of 40 samples at ss_cold found no trim: in two the first resonator's f0 at code 511 was 510 kHz and 1.03 MHz, and in two f0 did not fall steadily with the code. The OTA's gain at 500 kHz read 40.0 to 41.7 dB in all four, as in the passing samples. The schematic of the same OTA passed 40 of 40 samples.

The cause was the trim's operating point, not the OTA. On the extracted cell, gmin and source stepping failed in 39 of 40 samples, and ngspice took the point from its default 10 us transient. That left the bias block's VCM filter (2.4 MOhm and about 10 pF) partly charged, at 0.40 to 0.80 V, and VREF at 0.81 V. The nodesets carried that point into the AC runs, which fell back to the same transient wherever VCM stood near 0.4 V. There the common-mode amplifier's reference side was off, the outputs sat near 0.6 V and the tail node at 55 mV, and the bank switches had 0.62 V of gate drive instead of 0.91 V, so the bank barely switched (f0 of 1.03 MHz at code 511 in sample 16). All four failing samples had VCM between 0.40 and 0.42 V. The trim now runs that fallback transient for 300 us and refuses a point where VCM is more than 1 mV from VREF. With that, `signoff sim signoff/hoisense.toml mismatch --corner ss_cold` passed 40 of 40 samples on the extracted cell and 40 of 40 on the schematic, and the trim's codes at the three corners did not change.

## Carrier miscounted at ss, 125 C, 1.62 V
Runs outside the locked corners, at ss, 125 C and 1.62 V with resistors and capacitors high, showed CAR periods of three clocks about once in 12 cycles of every converting transient at trtol 1, so the start-up and imbalance benches stopped at the estimator's check of CAR. A closed slave latch of a carrier flop flipped on one 1.7 ns step after a 6.5 ns step, while its delayed input began to move and its own inputs held still. The carrier alone counts four there, and a 2 ns step limit removed the flips, at 1.6 times the CPU of every transient. That limit was not adopted. With the clocked-inverter flops below, the start-up bench there read 0.044% FS at trtol 3 with no step limit, and every CAR period of its 120 cycles lasted four clocks.

## Carrier flops that hold on capacitance
The divider's flops are now master-slave pairs of clocked inverters, each holding its level on an 18 fF MIM capacitor. A carrier driver alone, run for 700 cycles (300 of them with TEST high) at trtol 7 with a 10 ns step limit, counted exactly four at tt, ss_cold, ff_hot and ss, 125 C, 1.62 V, also with an unrelated source that shifts the time steps against the clock. The NAND-latch driver lost steps in 5 of the same 12 runs. Lowering xmu on the old driver did not cure it (a step was still lost at tt at xmu 0.4). Two faults came up on the way. First, with 0.15 um clock PMOS devices a held-low node rose to 0.71 V (slave) and 1.08 V (master) within one half period at ff_hot, because such a device leaks 146 nA there against 5 pA at 0.35 um, so the clock PMOS devices and the master's reset PMOS are 0.35 um long. Second, without the added capacitors clock feedthrough lifted a held-high slave node to 2.07 V at tt, 0.27 V above the supply, and the 18 fF keep the kicks to 38 to 66 mV. Because the count is held dynamically, CLK must keep running while RST_N is high.

## Test-mode oscillation died at ss_cold on the extracted cell
At ss_cold the frequency bank sits at code 404 and holds about twice the capacitance it holds at ff_hot, so the Q bank's span from code 0 to 31 shrank to 0.048 in 1/Q (0.104 at ff_hot), and code 31 reached only -0.010. The limiter takes back +0.0075 at zero swing, so in test mode the first resonator's Q was -410 on the extracted cell, and the swing crept from 0.030 to 0.040 V in 150 us. Halving the limiter's replica current only reached Q = -184 and raised the ff_hot swing towards the bench's 0.25 V limit. A TEST-switched path of four 300 kOhm units from each output to its own positive-feedback virtual ground now adds about -0.014 to 1/Q at every frequency code, because a resistor ratio sets it, and Q in test mode at ss_cold is -62. With TEST low it is open, and Q at codes 0 and 31 did not move (26.0 and -100.0).

## Test-mode transient started from a false operating point
In the failing ss_cold run the transient's operating point had fallen back to ngspice's 10 us transient, with VCM at 0.417 V and VREF at 0.81 V. The first resonator damped the kick from 26 mV to 2 mV in about 20 us, at a Q of roughly 6, before the swing grew at the Q the AC runs predict, and with the growth path added that operating point failed outright. The bench now sets nodesets on the analog nodes from an operating point of the same setting with the clock held, and every deck runs the fallback transient for 300 us.

## Miller fault refused under the project's extraction
With the project's own extraction, signoff simulates the netlist only when it matches the schematic, so the layout-only Miller fault stopped every stability run ("not an extraction of this cell") and was not counted as caught. The fault now leaves the Miller unit out of the schematic too, which LVS cannot see, and pm_dm_res1 catches it at ss_cold, 125 C (54.30 deg against 55). A slip in the drawing alone is caught by LVS, as the open-unit fault of `signoff/resonator.toml` shows.

## Own extraction short of wiring capacitance
The first version of the project's extraction extracted the drawn cell hierarchically and found 1.3 pF less on each virtual ground (7.63 against 8.90 pF on VGP) and 35.0 against 32.3 pF of wiring in all, because coupling between the generated devices and the wiring above them was lost. Flattening the cell with Magic's `flatten` command before extracting split every MIM top plate from its metal4 strap, so the bank units landed on nets of their own. `layout/extract.tcl` now flattens only the kit's device cells while reading the GDS (`gds flatglob sky130_fd_pr__*`), and the result matches signoff's own extraction device by device and net by net.

## Miller fault not counted in a CI run
In the clean-clone CI run of ccf0ee8 the planted Miller fault was not counted as caught. At ff_hot, 27 C, the second resonator's Q search fitted Q = 1.53 at code 22, between 16.2 at code 0 and -287 at code 23, so the search stopped on a 1/Q that did not fall with the code. The same faulted netlist on this machine fitted Q = -1843 at code 22 and chose code 21, which puts code 22 a hair past the threshold, and no cause was found for the other fit. A single run without a value voids the row's catch. The Q search now measures each code that breaks the 1/Q trend once more on a frequency grid shifted by half a step, and gives up only if the trend is still broken (`tests/test_trimsearch.py` replays the case).

In the clean-clone CI run of c4973e6 the same fault voided its catch again at ff_hot, 27 C, now on this machine. The second resonator's fit at Q code 31 read 137 kHz and Q = 0.3, on the first grid and on the shifted one. The AC run's operating point had failed gmin and source stepping and come from ngspice's transient fallback, which on an undamped code ends somewhere on the growing oscillation, so the run linearised a point that is no equilibrium. The Q bank holds f0 within 2%, so the Q search now counts a fit more than 10% from the frequency code's own f0 as an undamped code (`tests/test_trim.py`). A damped code whose fit lands that far off still stops the search. In the clean-clone CI run of 3e4f091 it failed a third time in another form. The first resonator's fit at Q code 31, again on a transient-fallback operating point, read 489.6 kHz and Q = -118 against -53 at code 27, so the 1/Q trend broke within the 10% band. The cause is still open. It lies in the operating point, which ought to be the direct solution at every code, not in the search, and the catch stays flaky until that is fixed.

## Model input network from the drop across Rin
The model's input time constant was first taken from the voltage across Rin, which gave a wrong tau, because near f0 the virtual ground moves by the output over the OTA's gain, many times the drop across Rin. tau now comes from the ratio of the sense-pin response to the response to a current at the virtual ground, which is one pole to six digits.

## Second resonator's injection gave two resonances
A current injected at the second resonator's virtual ground gave a response with two resonances and a negative fitted Q, because that moving virtual ground drives the first resonator back through R12. The check now counts the current that R12 brings from the first resonator's output together with the injected current, and agrees with the trim's fit to better than 1e-4.

## Behavioural loop read 0 pF on the measured pulses
With the measured DAC edges the Python loop of `hoisense/loop.py` recovered 0 pF from a +0.45 pF bridge, because it added the bridge packet only to a step that started exactly at T/2 and stretched the clock when the RZ pulse ended after T. Each cycle now has a step that starts at T/2, and an RZ pulse that ends after the next rising edge is carried into the next cycle.

## Model frequency estimate biased off the nominal
The first centre-frequency estimate of the model took the phase slope against a nominal sine averaged over whole periods. It read 3e-7 off for a ring 2.7% from the nominal and 2.7e-5 off on a 300-cycle damped ring in Icarus, because the averaging cancels the image at twice the frequency only at the nominal. A least-squares fit of a damped sinusoid now follows the phase-slope start, and both simulators agree to 5e-7.

## Model noise counted at half its power
The first `model` bench read a peak SNDR only 0.4 dB under the thermal SNR of its own `.noise` estimate, although a sine of the imbalance puts half its power into each sideband and should sit about 3 dB under. The parameter file gives the input noise as the equivalent of the differential current, which the `.noise` run refers to the differential sense-pin source, but the model halved its power once more as if it were each side's own noise. The model now injects the file's density as it stands, and both design parameter sets come from one function. At tt the peak at the AC-fitted codes fell from 85.8 to 82.8 dB on the same parameters, from a `signoff sim` run of the `model` bench outside CI.

## Production trim from single COUNT windows missed the SNDR limit
In the clean-clone run of 1ba9a99 the `model` bench read 79.25 dB of peak SNDR at ss_cold, with both resonators detuned by the test-mode error (-0.32%), one COUNT (0.39%) and half a bank step (0.25%) on the same side. With the noise counted right and 2^18-sample records, the same parameters gave 79.3 dB at ss_cold outside CI. The trim procedure now adds four consecutive COUNT windows, whose sum resolves 0.1%, and the same parameters gave 81.4, 83.5 and 82.0 dB at ss_cold, tt and ff_hot. The records grew from 2^16 to 2^18 samples because 33 in-band bins left about 1 dB of scatter in the figure.

## Trim procedure chose its code from one reading
The datasheet's production trim predicted the code nearest fs/4 from one test-mode reading, with f taken to fall as 1/(332 + code), and then compared only that code and its two neighbours. At ss_cold the fixed part lies far from 332 units, so from the middle of the bank the prediction falls many codes short, and the comparison cannot walk back to the right one. The `testmode` bench did not show it, because it starts 40 codes from the AC-trimmed code. The procedure now repeats the reading and the prediction until the predicted code moves by no more than three codes, and the four-window comparison moves on until both neighbours of the kept code lie further from fs/4. No run of the new procedure was made in this project.
