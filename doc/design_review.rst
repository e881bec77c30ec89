Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan.
They worked concrete cases by hand against the kit's model cards and the reference, and reported only
faults they could show. A second reading of the plan added the cases at the end of the table. Each entry
below keeps the failing case, its severity, the fix, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an 18.6 to 21.9 GHz typical range, fast_hot lowers the tank capacitance by about 9% and the
       lowest output lands at 58.4 to 58.8 GHz, above the 58.32 GHz channel edge. At slow_cold the top
       end lands on 62.64 GHz with no margin.
     - high
     - Design 18.2 to 22.1 GHz at tt. The tank script scales each capacitance group by its corner factor
       and shows both band ends with 1% margin at slow_cold and fast_hot. The varactor swings at least
       2.3% at the top bank code.
     - tune bench at every corner (tuning_low, tuning_high, code_overlap); tank script test of the
       corner scaling.
   * - R2
     - The 4Iu unit's gate charge, switched onto a weak ndrv line, drops the line below threshold for
       about 3 ns. A decision taken 2 ns after the trial reads a low amplitude, every bit is kept and the
       search ends at code 7, about 775 mV.
     - high
     - ndrv has its own master branch of at least 1 mA, and every bit is decided on the third clock
       after it is set.
     - ndrv_settled (worst ndrv error at a decision, at most 3 mV) from the system bench at every
       corner; calibrated_amplitude at every corner and in the mismatch run.
   * - R3
     - A tail saturated at 100 mV puts 0.4 pF or more on the emitter node, which then cannot follow the
       40 GHz motion of the pair. The current becomes in-phase pulses, the collector waveform peaks,
       the pair saturates every cycle, and the oscillation moves off the tank peak.
     - medium
     - Tail filter: the tail drain is bypassed by about 2 pF of cap_cmim and reaches the emitter node
       through a Q = 10 inductor resonant with the node near 40 GHz. Frequencies are read at the bases.
     - startup bench prints the 40 GHz ripple at the emitter node; tune bench (third_harmonic) at
       every corner.
   * - R4
     - The tank alone loses the 1 mV kick with a 160 ps time constant, while a weakly driven tail gate
       takes 2 to 6 ns to charge. Start-up then grows from numerical asymmetry and measures the solver.
     - medium
     - The start-up paths tried first took 2 to 3.4 ns. The oscillator's tail now runs whenever iref is
       present and en steers its current into the pair (R9), which takes 0.08 to 0.12 ns.
     - startup_kick (collector kick left when the pair's current crosses 90%, at least 0.1 mV) at both
       bank ends and every corner.
   * - R5
     - A target made as iref times one rppd resistor moves from 436 to 570 mV at the crossings of the
       sheet resistance and temperature, which leaves the 350 to 550 mV window.
     - medium
     - vref is made from rppd ratios and npn13G2 junctions fed by iref, with a delta-Vbe term that
       follows the detector's conversion loss.
     - calibrated_amplitude at every corner and in the mismatch run; crossed corners run outside CI.
   * - R6
     - The wait counted from reset, not from enable. A late en gives decisions on an unsettled or a
       dead chain, and a re-enable never calibrates again.
     - medium
     - cal_sar synchronises en with two flops, holds gain at 0 and done low while en or rst_n is low,
       and restarts on every rising en.
     - system bench raises en 0.15 ns after rst_n is released; calibration_bench (en long after reset
       release, en dropped in a search, a disable and a re-enable) and calibration_reset (unknown
       outputs after reset and after a re-enable, on the RTL and its Yosys netlist).
   * - R7
     - At slow_cold a buffer HBT under a cascode at Vce 0.4 V sits outside the model's validated range
       once the cascode's ripple is added, where a passing simulation proves nothing.
     - medium
     - vcas keeps the buffer HBT at Vce 0.55 V or more at slow_cold. Every HBT keeps its least Vce at
       0.4 V or more.
     - hbt_vce_least (least Vce of every npn13G2 from enable on, at least 0.4 V) from the chain bench
       at every corner, counting each HBT only while it conducts. The buffer is fixed with an
       AC-coupled cascode. The oscillator pair at fast_hot is held inside the range by a vbb drop
       that grows from about 50 mV at slow_cold to about 150 mV at fast_hot.
   * - R8
     - The CPU budget of CI left out the planted faults, the drawn core's configuration and the longer
       system run.
     - medium
     - The budget counts runs per bench, corner and sample. The system run steps at 0.4 ps at most and
       saves only measured nodes. The measured runs are longer than the plan's (the system run about
       15 minutes, not 4), which the README records.
     - CI's run times, recorded in the README.
   * - S1
     - Amplitude, rejection and Vce are judged at one tuning setting. A driver load that resonates at
       58 GHz at slow_cold gives 430 mV at 60.48 GHz but 339 mV at 62.64 GHz at the top code, so a
       required channel misses the 350 mV floor with every row green.
     - high
     - The tuning bench finds the bank code and vtune that put the output on 58.32 and 62.64 GHz at
       each corner. The locked rows judge chain and system at the lower edge, and the benches
       chain_high and system_high feed the project's rows for the upper edge (rejection, peak Vce,
       power, frequency ratio and calibrated amplitude).
     - chain, chain_high, system and system_high at every corner.
   * - R9
     - Switching vbb at en cannot start the pair within 0.3 ns. vbb and the secondary's center tap hold
       5.7 to 8.6 pF behind about 100 ohm, so at slow_cold the tail passes 90% only 0.7 to 1.3 ns after
       en, when less than 13 uV of the 1 mV kick is left.
     - high
     - The oscillator's tail runs with a static gate line whenever iref is present, and en steers its
       current from a dummy npn13G2 on the emitter node into the pair. The standby current this costs is
       printed by the startup bench.
     - startup_kick and the pair's 90% time (startup.tail90_ns) from the startup bench at both bank ends
       and every corner.
   * - R10
     - With static gate lines and a switch at each tail, the tail's drain jumps by 0.11 to 0.53 V at en
       and puts 0.12 to 0.56 pC on a line fed from the 0.1 mA reference. The tail current then
       overshoots by 1.6 to 3.6 times for several ns.
     - high
     - The steering of R9 moves the tail's drain only by the difference of the dummy's and the pair's
       emitter voltages, and no tail line is switched at en.
     - startup (the pair's current and its 90% time), hbt_vce_least from the chain bench, and the
       bias network's stability bench.
   * - R11
     - A decision on the second clock of a trial comes 1.9 ns after the trial reaches the driver, when
       ndrv is still 7 to 20 mV off. The bench's own decision clock was a constant in Python, so it would
       have judged ndrv at a clock the logic no longer used.
     - high
     - Every bit keeps three clocks, and only the wait before the first trial shrinks. The system bench
       takes its decision clock and its record length from the constants of the calibration logic.
     - ndrv_settled and calibrated_amplitude at every corner and in the mismatch run; unit tests of the
       constants' parser; the planted logic fault (each bit decided on its second clock), caught by
       calibration_bench.
   * - R12
     - The revised CPU budget summed to 280 minutes, not the 250 stated, and left out the larger tune
       bench. About 310 to 350 CPU minutes, and CI 60 to 67 minutes on 8 cores, are expected.
     - medium
     - Budgets per run come from device count and record length (system 12, tune 8, chain 5, startup 2,
       phase_noise 5 CPU minutes), and CI must finish within 60 minutes on 8 cores.
     - The README's run-time table, from the last CI run.
   * - R13
     - A model bench that runs the transistors at the code the model chose never tests the model's
       decisions. With its comparator sense swapped the model ends at code 0, 4 to 8 dB low, and still
       agrees.
     - medium
     - The model bench runs its own transistor calibration at the lower band edge and compares the two
       calibrated amplitudes, printing both codes.
     - model_agreement at every corner, with both codes printed. With the model's comparator sense
       swapped in a scratch copy of an early cut, the model bench at tt ended at code 0 (288 mV) and
       cal_error_db read 5.0 dB.
   * - R14
     - Each collector carries only about 95 fF, so 5 fF of collector wire lowers the upper resonance by
       about 2.5%, against 2.7 points of third_harmonic margin at fast_hot on the schematic.
     - medium
     - The collector rises straight to a TopMetal1 sheet that carries the primary units, 1.1 um clear of
       the emitter strap. Its extracted wiring, about 10 fF a side to ground and the emitter, replaces
       the fixed primary capacitor, which is removed. The base wiring comes out of the fixed secondary
       capacitor, and the primary inductance is trimmed from 250 to 226 pH (Drawn core, design notes).
     - third_harmonic on the extracted core at every corner, in both configurations: 31.38, 29.89 and
       27.93% at tt, slow_cold and fast_hot in the CI run at 32d141a, on the mirrored core.
   * - R15
     - With the kick removed, the first drawing started in 1.65 to 3.32 ns at every locked corner and
       startup_kick read 0.106 to 0.253 mV, so the row passed without a kick. The bank lines coupled
       1.45 to 2.29 fF into bp against 0.01 to 0.85 fF into bn, and the en edge turned the core's
       asymmetry into 0.1 to 0.25 mV of differential start.
     - high
     - The core is drawn mirrored about the axis: bank lines, trunks and the dbase route on both sides,
       a twisted crossing for the fixed base capacitor, and odd finger counts on every differential
       switch so that both of its nodes carry the same junction. The startup bench runs the kick in
       both polarities. startup_kick reads the kick's own share (half the difference of the two
       collector waveforms) and startup_time the slower start (Symmetric core, design notes).
     - startup at every corner, both bank ends and both polarities, with the en edge's part printed
       beside the kick's share; a recorded run with the kick removed, in which startup_kick reads 0 mV
       at every corner; the extracted coupling of each line into bp, bn, cp and cn in the design notes.
   * - R16
     - At fast_hot, bank 0, the pair's current crossed 90% of its mean over the last ns only 1.39 ns
       after en, when the oscillation had grown to 300 mV, so startup_kick read the grown swing.
     - medium
     - The pair's 90% time is read on the dummies' current, as the moment they have given up 90% of
       their standby current, which the oscillation cannot move. A project row, startup_tail, holds it
       at 0.3 ns or less.
     - startup_tail at every corner and both bank ends, and at the five crossings (make
       crossed-corners).
   * - R17
     - At ss_bcs_hot code 7 gave 180 mV at the quad and the calibration ended at 182 mV. Code 7 spanned
       180 to 951 mV over the crossings, 14.5 dB against 9.5 dB of codes.
     - high
     - Diagnosed first by small-signal runs of the tank, buffer and driver with their real sources and
       loads (R22). The driver's tail is cut to 4.7 mA at code 7, so it switches fully with fast HBTs and
       the tail sets the amplitude there, with weighted units for a 10 dB span, a triode nmos across the
       quad, and the buffer's cascode at 8.4 mA. The tank's larger tail segments raise the collectors'
       60 GHz component at 105 C (R18).
     - system and system_high at every crossing (Crossed corners notes, runs at f6d4c6c): calibrated
       373.0 to 537.0 mV, ss_bcs_hot 477.7 and 373.0 mV at code 7; code 0 and code 7 from gain_steps and
       the model's block runs at all eight corners.
   * - R18
     - third_harmonic read 19.75% (19.34% on the mirrored core) at ss_bcs_hot on the extracted core,
       worst at bank 0 with vtune at VCC.
     - high
     - Runs that changed one thing at a time showed that the pair's own switching at 105 C sets it, not
       the transit time or the tank's impedance. The tail segments switched with the bank add 0.5 mA a
       code step instead of 0.2 mA, and the primary is 193 pH instead of 226 pH, which lifts the upper
       resonance at bank 0 (Third harmonic at 105 C, design notes). The upper resonance still moves
       against three times the fundamental over the bank (f2/(3 f1) from 1.034 to 1.167 at ss_bcs_hot),
       so that part of the fix is not done.
     - the edges bench at every crossing on the extracted core, 26.12% at worst (ss_bcs_hot, run at
       f6d4c6c); tune at the locked corners in CI.
   * - R19
     - signoff/osc_core.toml listed the transformer, inductor, bias network, buffer and driver as cells,
       so signoff judged third_harmonic there on the schematic.
     - medium
     - The core is the configuration's only cell. The windings come in through [spice] include, and
       the tune bench includes the bias network, buffer and driver as its fixtures.
     - signoff run signoff/osc_core.toml, which judged third_harmonic on the layout and ended SIGNOFF
       PASS in the CI run at 32d141a.
   * - R20
     - tank/tank.toml held 250 pH while osc.spice simulates 226 pH, so make tank checked a tank that is
       not built. On a fresh clone make sim-tt stopped for want of the extracted core. With the logic's
       build missing, the system bench ran on with a dead co-simulation and failed later on an
       unrelated figure.
     - medium
     - make tank runs the check of the built tank (R25). sim-tt, signoff, band-edges and
       crossed-corners build the layout first. The bench checks every file a d_cosim model names before
       it starts ngspice, and fails on ngspice's lines for a lost co-simulation.
     - make tank in CI; unit tests of the missing-logic check and of its log lines.
   * - R21
     - The detector's threshold estimates ran from 469 to 554 mV over the crossings, because its input
       divider was a coupling cmim into the followers' HBT bases.
     - high
     - Each follower side is two Nx = 1 instances behind a 103 fF coupling cmim and a 7.5 fF cmim shunt,
       so the bases are about 8% of the node. The tails run at 0.13 mA, and vref's resistors are fitted
       to the eight corners. A threshold bench sweeps the quad amplitude (Divider of like parts, design
       notes).
     - detector_threshold, a project row within 477 to 530 mV at every locked corner in CI, and the
       threshold bench at the crossings: 489.1 to 520.2 mV (run at f6d4c6c).
   * - R22
     - A current that rises with temperature would treat ff_hot_low and ss_bcs_hot alike, yet their
       buffer and driver gain differed by 5.7 dB at the same supply, temperature and passives.
     - high
     - AC runs of each stage with its real source and load, at the three crossings and the locked
       corners, before any change. They put the loss in the HBTs' 60 GHz transconductance in both stages,
       not in the loads' resonances or the bias currents (Small-signal runs at the crossings, design
       notes). No bias law was changed.
     - benches/dev/chain_ac.sp (bench chain_ac of the crossings configuration), its figures in the design
       notes; edges, system and system_high at the crossings.
   * - R23
     - At slow_cold code 7 gave about 433 mV at the upper band edge against a 507 mV threshold, and a
       current rising with temperature would have put tt power over 50 mW.
     - high
     - The reach rule is the outcome: code 0 under the threshold, and code 7 over it or at least 370 mV,
       at every corner and crossing and both band edges. The driver's smaller tail lowers the power.
     - gain_steps and the model's block runs at f6d4c6c (codes 0 and 7 at both edges, eight corners):
       code 0 at most 366.1 mV; code 7 over the threshold or at least 370 mV everywhere except the upper
       edge at ss_bcs_hot, which reads 368.0 mV there, 373.0 mV in system_high and 359.7 mV in
       chain_high (pending as crossed_corners). system and system_high at every crossing, power at tt in
       CI.
   * - R24
     - At ss_bcs_hot the pair carried 3.0 mA 0.2 ns after en and 3.7 mA at 0.6 ns, and the emitter node
       falls by the dummies' base step less one vbb drop at en.
     - medium
     - Read the 90% time on the dummies' current (R16). On it the steered fraction reaches 90% within
       0.11 to 0.20 ns at every locked corner and crossing, so the tail drain and ntail were not held
       stiffer.
     - startup_tail at every corner, and the startup bench at the crossings.
   * - R25
     - The design step of the tank script solves ls and every capacitance from lp, so fed 226 pH it
       designed a tank that nobody built, and its fp and fs were the 250 pH design's resonances.
     - medium
     - A check mode reads lp, ls, k, fp and fs from osc.spice and the capacitances at bank 8 from an AC
       run of the extracted core with its buffer, solves nothing, and fails if fp or fs is more than 1%
       off the built windings' own resonances. It failed at fp (2.51%), and fp and fs in osc.spice are
       now the built windings' resonances.
     - make tank in CI.
   * - R26
     - The README and datasheet said removing iref powers the IP down, let en rise at any time, and left
       out where the calibration holds and the iref source behind the figures.
     - medium
     - Four statements corrected.
     - Documents only; no run.
   * - R27
     - No run held slow transistors with worst-case passives hot. There third_harmonic reads 19.81% and the
       calibration ends under 350 mV.
     - high
     - Crossing added. Four scratch mends, the last an amplitude loop, failed; both misses stay pending.
     - make crossed-corners.
