Design review
=============

The architecture was reviewed before any circuit existed, and nine findings (R1 to R9) were fixed in the plan. A second reading of the plan raised three more cases (C1 to C3). The first table records each finding against the first-cut transistors, with the run or test that covered it then. Its figures come from the schematic of the first circuit, run with ``signoff sim`` one bench at one corner (``make corners`` of 2026-12-24), unless the row names another run. The second section holds the findings on the reworked core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - R1
     - At both ss corners the fine span shrinks and the range step grows, so the bands stop overlapping near 9.9 GHz.
     - high
     - Range step held to 12 fine units, overlap budgeted at ss with cap wcs.
     - Row range_overlap. 3.55 steps at tt. Not measured at ss_1v08_85c and ss_1v08_m40c, because the core does not start there (see R6). Pending.
   * - R2
     - The digitizers charge the gates of the tops every cycle, which the first power budget left out.
     - high
     - Each digitizer budgeted as (C(MT) + C(own)) vdd\ :sup:`2` f.
     - Row power, 14.90 mW at tt against 24 mW (met). The digitizer bench draws 2.61 mW for one digitizer at tt, so both take 5.2 mW of the total.
   * - R3
     - Varactors driven from the rails have no flat state, so the bank pushes about 480 MHz/V.
     - high
     - Each varactor is coupled through cmim and biased through rppd, with source and drain driven to the rails.
     - Varactor bench at 1.14, 1.20 and 1.26 V at every corner. At tt the bank with every unit on moves from 568.7 to 573.1 fF a node (2.2 fF differential) and with every unit off from 256.7 to 255.6 fF. The unit is 20.8 to 21.2 fF a node, with Q of 20 on and 25 off.
   * - R4
     - The pushing budget was worked at 10 GHz and 1 pF, which is loose at the top of the high band.
     - medium
     - At most 0.5% of the tank capacitance (4.4 fF differential at 0.88 pF) over 1.14 to 1.26 V, half of it to the bank.
     - Varactor bench as for R3. The bank uses 2.2 fF differential at tt with every unit on (2.6 fF at ss_1v08_85c) and 0.5 fF with every unit off, which is the state at the top of the high band. Row pushing is missed at 1083 MHz/V (ff) and at 680 MHz/V from 1.20 to 1.26 V at tt, where the 1.14 V run has not started by its first window, so most of the pushing comes from the pair and digitizers. Pending.
   * - R5
     - The 12 ps digitizer budget is below the delay of the kit's own inverter.
     - high
     - Digitizer designed first on its own bench at ss 85 C and ss -40 C, with a budget of 13 ps own delay, 5 ps load and 2 ps margin.
     - Digitizer bench. Worst lag 37.3 ps at tt and 27.5 ps at ff. At ss_1v08_85c and ss_1v08_m40c the output reaches only 0.45 and 0.40 V, so it never crosses half the supply and has no edge. Row digitizer_lag missed at 36.5 ps (tt) after three recorded attempts. Pending.
   * - R6
     - At ss, 1.08 V and -40 C the tops stay off at DC and the bridges alone cannot start the core.
     - high
     - Trip point of the digitizer below the quiescent common mode, bridges sized for start-up, kick of 0.5 to 2 ns.
     - Startup bench at ss_1v08_m40c. The operating point with enable high has g1 and g2 at 0.153 V and the tank at 0.547 V, so the tops are on at DC. The core still does not start, because the pair is in weak inversion with a loop gain of 0.36 (0.71 at ss_1v08_85c). The final envelope is 54 uV against an 11.5 mV ring after the kick. Pending, with the rework of the pair.
   * - R7
     - A start-up measure could pass an oscillator that never starts, on the ring of the kick.
     - medium
     - Last upward 90% crossing, envelope flat within 2% over its last 5 ns and larger than the ring after the kick, and 20 ns before the first window of tuning and states.
     - The measurement's tests (``make test-measure``): a decaying ring, a truncated, empty, garbled or unordered waveform, a sine with too few cycles and a 20 uV sine must all fail. The startup post rejected both ss corners for this reason.
   * - R8
     - The CPU estimate was low, and the model bench could not compare every code.
     - high
     - Benches shortened, and the CPU per simulated ns measured on the first circuit.
     - CPU table in the README: 2.4 to 4.3 s a simulated ns, about 8,800 CPU seconds for a whole CI run. CI on a clean clone on 2026-12-24 took 26 minutes on 8 cores, and its simulations' 8,023 s project to about 67 minutes on 2 cores, above the 30-minute aim. The model bench is not built yet.
   * - R9
     - A registered enable would add up to 10 ns to start-up.
     - medium
     - enable drives the core straight from the pin, and dco_ctrl samples it only to hold the bank.
     - Startup bench, with enable from the pin through 100 ohm. 6.91 ns at tt and 2.10 ns at ff (met at both).
   * - C1
     - When enable falls, the digitizers may keep the tops on, so the kick device cannot pull the tank below their trip point and the core keeps running.
     - high
     - The startup bench lowers enable at 30 ns, measures the swing and the supply current with enable low, and enables the core a second time.
     - Startup bench. With enable low the swing is 5.3 uV and the supply draws 0.110 mA at tt, 6.1 uV and 0.128 mA at ff_1v32_m40c. The second start takes 5.98 ns at tt and 2.05 ns at ff. The kick device wins at both corners.
   * - C2
     - No row looked at the divider, so a dead or free-running divider would pass.
     - high
     - range_shift_pct is taken on divp minus divn, and the measure fails unless the divider runs at half the tank frequency within 0.1% in both bands. The divider's clock devices have their sources on vss and take the buffer's output through cmim coupling, so they share no headroom with the data pair above them.
     - Rows function_tt and function, with a measurement test that a wrong ratio fails. 6.35% at tt, 5.72% at ff. Not measured at both ss corners, where the core does not start.
   * - C3
     - Pushing formed from the end points or the total movement hides a slope above the limit on a curved characteristic.
     - medium
     - push_max_mhz_per_v is the largest frequency difference between adjacent supply points divided by 0.06 V, over all four states.
     - The measurement test with 10.000, 10.024 and 10.000 GHz, which must give 400 MHz/V, and row pushing.

Second review and the reworked core
-----------------------------------

The first circuit did not start at either slow corner and missed the lag and pushing rows. The plan was changed (one pair's gates decoupled, an amplitude loop, AC-coupled digitizers with biased gates and a new start sequence) and read again, which raised R10 to R20. A reading of the first circuit's netlists and waveforms named seven repairs (P1 to P7). Figures in this section come from the schematic of the reworked core in the ``signoff run`` of CI on a clean clone (commit 3fd6981, 2026-12-25), unless the row names another run, and the README's results table holds every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - R10
     - A tailless pair does not limit its current, so the amplitude followed the supply and the pair's pushing budget had no basis.
     - high
     - dco_amplitude_loop sets the PMOS pair's gate bias from a peak detector referred to the common mode, against a set point from a PMOS diode in its own well fed by a beta multiplier. The pushing budget is held at 200 MHz/V.
     - Rows pushing and amplitude at every corner, row amplitude_loop. Pushing 134 MHz/V at tt, 43 at ss_1v08_85c, 94 at ff (met) and 364 MHz/V at ss_1v08_m40c (missed, pending), against 680 MHz/V at tt and 1083 MHz/V at ff on the first circuit. Amplitude met at every corner. amplitude_loop has no figure (R18). Pending.
   * - R11
     - A plain inverter of this kit lags about 29 ps at ss 85 C before it drives any top.
     - high
     - Each inverter gate is coupled through its own cap_cmim and biased from a diode replica carrying a constant fraction of one reference, so the current at the crossing, which sets the lag, holds over the corners. A 60 fF cap_cmim from each tank node to the opposite digitizer's output cancels the real part of the Miller current, which had cost the slow corners their amplitude.
     - Digitizer bench, 64 um top, 10.75 GHz, 0.33 V peak: 16.1 ps at tt, 18.45 ps at ss_1v08_85c, 18.50 ps at ss_1v08_m40c, 13.8 ps at ff (build/h2c/r10n29_digitizer_CORNER). Row digitizer_lag: 16.2 ps at tt, 18.7 ps at ss_1v08_85c and at ss_1v08_m40c, 14.4 ps at ff (met).
   * - R12
     - The biases could not settle before the kick's release, and an RC one-shot gives a shorter pulse after a short off time.
     - medium
     - The gates and ``bias`` are precharged during the kick, the kick is released by a level detector on ``bias``, and every timing node is discharged when en falls.
     - Row startup, the worse of the first start and a second start after 10 ns off: 2.79 ns at tt and 1.12 ns at ff (met, second start 2.76 and 1.11 ns). At both ss corners the envelope passes 90% of its peak by about 10 ns and then falls as the loop pulls it to its set point, so it is not flat within 2% over 25 to 30 ns (4.34% and 8.52%) and the row has no figure there. Pending.
   * - R13
     - The amplitude window at 1.08 V did not close with a current reference that spreads over temperature.
     - medium
     - The loop sets the amplitude (0.70 to 0.76 V at tt), and the common-mode window is read from the startup bench.
     - Rows amplitude and power: the smallest amplitude of the four states is 0.719 V at tt, 0.661 V at ss_1v08_85c, 0.658 V at ss_1v08_m40c and 0.687 V at ff (met), and the power 22.73 mW at tt (met).
   * - R14
     - CI's run time reached about 30 minutes before the extracted core slowed anything.
     - medium
     - Tuning states hold 1.25 ns windows after a 1.0 ns wait, the system run is 100 ns. The measurement's tests show that a 1.25 ns window on an uneven time grid reads a frequency within 0.08 MHz, against the 4.4 MHz that a tenth of the smallest step needs.
     - README's CPU table and CI's time: CI on a clean clone of 3fd6981 took 3,038 s on 8 cores, its first 18 minutes shared with a design run, against a 30-minute aim. Its runs took about 15,000 CPU seconds, so about 32 minutes on 8 idle cores and about 2 hours on 2. Missed.
   * - R15
     - The PMOS-decoupled variant cannot start at ss -40 C after a precharge, because the coupled gates follow the common mode up at the release.
     - high
     - The PMOS variant was chosen for its common mode (0.52 to 0.54 V at both slow corners in the trial deck, against 0.34 to 0.37 V for the NMOS variant), and the gates stay on about 300 ohm to ``bias`` for about 2 ns after the release.
     - Row startup at ss_1v08_m40c: the core starts at ss_1v08_m40c (0.79 V by 10 ns), but the row has no figure there because the loop is still settling at 30 ns (R12). Pending. The startup bench prints the gate bias at the release.
   * - R16
     - A top sized for 60 mV at ss 85 C would take the total power over 24 mW.
     - high
     - The top stays at 64 um. On the digitizer bench a 48 um top lags 1.35 ps less and a 96 um top 1.7 ps more than the 64 um one at ss 85 C, and the 96 um top misses the row at both ss corners (build/h2/ftopW_CORNER).
     - Row power: 22.73 mW at tt (met).
   * - R17
     - Holding both tops on during the kick puts 24 to 46 mA into the kick device.
     - medium
     - The digitizers' outputs are held high, tops off, through their kick input until the release, so the 40 um kick device sinks only the bridges' current.
     - Rows startup and cover_high: cover_high 10.45 GHz at both ss corners and 10.63 GHz at tt (met). Startup as R12.
   * - R18
     - The amplitude loop's stability could not be measured with an internal set point.
     - medium
     - amp_low, a static input of the core, lowers the set point by 10%, and the amplitude_loop bench steps it through a kit inverter.
     - Row amplitude_loop: no figure at any corner. At tt the envelope still creeps when amp_low steps, at ff the loop rings with an 8 to 10 ns period, and at both ss corners ``bias`` sits at its floor, so the step moves nothing. Pending.
   * - R19
     - A set point fed through rppd from vdd moves with the supply.
     - medium
     - The set point is a fraction of the VSG of a PMOS diode in its own well, fed by the beta multiplier. It moves 5 mV over 1.14 to 1.26 V at tt on the loop's own testbench, above the 4 mV aimed at.
     - ``make pushing-split`` at tt and ff: the loop's group takes 80 MHz/V at tt and 48 MHz/V at ff against its budget of 20 (doc/notes, "dco_core: pushing split by supply group"). Missed, and the set point still moves 5 mV over the span.
   * - R20
     - The loop re-settles after every code step, which the shorter tuning windows had not allowed for.
     - low
     - Each tuning state waits 1.0 ns before its window. After the band switch the first high-band steps still read irregular at tt and ff, because the loop re-settles (doc/notes, "dco_range_bank: irregular fine steps after the band switch").
     - Rows fine_step and fine_monotonic: fine_step 64.4 MHz at tt and 83.7 MHz at ff, fine_monotonic at least 39.3 MHz at every corner (both met).
   * - P1
     - Both pairs cross-coupled at DC leave about 0.5 V on each gate at ss, 1.08 V and -40 C.
     - high
     - The PMOS pair's gates are coupled through 0.34 pF cap_cmim and biased through 3.4 kohm rppd from ``bias``. The NMOS pair is 144 um, so its VGS puts the common mode inside the window.
     - doc/notes, "dco_pair: the PMOS pair is the decoupled one", with both variants at both slow corners. Row startup: the first circuit never started at either ss corner; the reworked one starts at all four (as R12).
   * - P2
     - The amplitude follows the supply.
     - high
     - dco_amplitude_loop, with a floor on ``bias`` that follows the corner so the loop starts near its running point.
     - Row amplitude_loop (pending, as R18) and row pushing: as R10.
   * - P3
     - DC-coupled digitizers forced a trip point below the common mode and a slow rising edge.
     - high
     - AC-coupled inverter with separately biased gates, constant-current replicas and a footer hold (as R11).
     - Row digitizer_lag: met at every corner, 18.7 ps at worst. The digitizer's supply current is in the power row.
   * - P4
     - The kick device hangs on tn alone, and the start sequence had no precharge or hold.
     - medium
     - An equal kick device that stays off sits on tp, and the start sequence of R12 and R15 is built.
     - Startup bench, both starts: as R12.
   * - P5
     - The pushing could not be split by cause.
     - medium
     - ``make pushing-split`` steps the supply of one group at a time on the pushing bench, at tt and ff.
     - Its table: pair 110 and 132, banks 69 and 51, digitizers 70 and 71, loop 80 and 48 MHz/V at tt and ff. The buffer group was not run.
   * - P6
     - ``make signoff`` ran only signoff/dco.toml.
     - medium
     - ``make signoff`` runs ``signoff run`` on every configuration in signoff/ other than the limits files.
     - CI's log: ``make test`` ran ``signoff run signoff/dco.toml``, the only configuration so far.
   * - P7
     - The lag measurement paired each edge with the nearest intended crossing, so an edge more than half a period late read as early.
     - high
     - The lag counts from the last intended crossing before the edge, with early edges allowed to a quarter period.
     - Measurement tests with lags of 10 and 50 ps in both orders, a follower of the wrong polarity (56.7 ps, fails the row) and a 5 ps early edge. Planted fault digitizer_footer_width, a footer drawn at 24 um, fails digitizer_lag on the states bench at every corner (23.2, 29.2, 28.1 and 21.1 ps at tt, ss_1v08_85c, ss_1v08_m40c and ff, ``signoff sim`` on a patched copy). At 12 um it stopped g1 switching at both ss corners, which gave no value and so no catch in CI's run.

Third review: the amplitude loop's settling
-------------------------------------------

The reworked core missed startup at both ss corners and gave amplitude_loop no figure at any corner, because the envelope was still moving 20 ns after enable. Probing the loop's nodes on the amplitude_loop bench found three causes in the loop and one in the pair (doc/notes, "dco_amplitude_loop: detector and reference still settling 20 ns after enable", with every trial). Figures in this section come from the schematic of commit b256ab4, run with ``signoff sim`` one bench at one corner (build/corners and build/mismatch of 2026-12-25), unless the row names another run; the README's results table holds the figures of CI's run of commit ae7d9bb.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - L1
     - The detector's hold carried twice the replica's sink current on an equal cap, so after enable pk fell faster than rf and the loop read the amplitude 30 to 130 mV low for 10 to 20 ns.
     - high
     - The replica is a true double of one detector: two followers and two sinks on its hold, two coupling caps and two gate resistors, so rf slews and settles as pk does.
     - Amplitude_loop bench, variants v1 to v3 of the note: the error before the first step fell from 29.7 to 2.7 mV at tt.
   * - L2
     - The tank's common-mode step at enable charged the detector and replica gates to 1.3 to 1.56 V, and their 21 kohm resistors then dragged vdet and vrep for several 1.2 ns time constants.
     - high
     - Transmission gates hold da, db and dr on vdet and vrep while ``pre`` is high, so the coupling caps charge to the common mode before the detector looks.
     - As L1 (v3 of the note).
   * - L3
     - The beta multiplier settled over about 20 ns after its start-up injection, and vrep, which is vdd less 5.3 kohm times its current, moved 50 to 80 mV with it.
     - high
     - The reference and its mirrors are 0.5 um long, and the multiplier's ratio is 8 against 6.3 kohm.
     - Loop alone on a static tank (build/L/ref12_*): nb within 1 mV by 5 ns at tt and within 3 mV by 8 ns at ss_1v08_m40c, against 35 and 53 mV of drift before.
   * - L4
     - The pair's 3.4 kohm gate resistors with the 0.34 pF coupling caps put a pole near 110 MHz into the loop, which rang at ff with an 8 to 10 ns period.
     - medium
     - 1.2 kohm gate resistors (pole near 300 MHz). The replica's larger coupling caps took about 18 fF from the tank, which the trim cap gives back (14.8 um).
     - Row amplitude_loop at ff: overshoot 8.2% (v12 of the note). Rows cover_low and cover_high: 9.378 GHz at worst (ff) and 10.46 GHz at worst (both ss corners), met; before the trim cap was changed, cover_high was 10.349 GHz at both ss corners.
   * - L5
     - At ss and 1.08 V the envelope at full current reaches only 0.70 V (85 C) and 0.78 V (-40 C), against a set point of 0.68 to 0.69 V, so the supply limits the amplitude there, the loop moves it by only 3% for its step, and at ss_1v08_m40c it creeps down from 0.78 to 0.69 V over 20 ns.
     - high
     - Not fixed. A higher floor on ``bias`` took the control away at ss_1v08_85c (v13), PMOS cascodes in the amplifier changed nothing at ss (v14, v15), and a set point 12% lower took the amplitude at ss_1v08_m40c below its row (0.593 V, v16).
     - Row amplitude_loop: 0.40% at tt and 8.39% at ff (met); no value at both ss corners, where the envelope moved by only 3% for the step (see L6 for the switch that caused part of this). Rows startup (4.47, 7.50, 6.98 and 1.19 ns) and pushing (161, 134, 83 and 165 MHz/V at tt, ss_1v08_85c, ss_1v08_m40c and ff) are met at every corner.
   * - L6
     - amp_low's switch, one NMOS with its gate at vdd across xrd3, sat near its threshold because vdet lies only 0.45 to 0.5 V below vdd: at ss and -40 C it did not close at all (a step of 1.2% at the crossing ss_1v32_m40c, make crossings) and elsewhere only partly, so the set point did not fall by the 10% the architecture asks for.
     - high
     - A transmission gate (32 um PMOS on amp_low's complement beside the 8 um NMOS), the divider at 0.82 of the set point, and the amplitude_loop bench stepping at 34 and 56 ns (78 ns), because the loop settles within 2% in 12 to 18 ns.
     - Row amplitude_loop (build/L/v20, 2 ps steps): 0.50% at tt, 0.55% at ss_1v08_m40c and 0.20% at ff with steps of 9.6 to 12.5% (met); at ss_1v08_85c steps of 7.6% that still move 1.8 mV in the last 2 ns against about 1.0 mV (pending). At the crossing ss_1v32_m40c, 3.9%.
   * - L7
     - With the reworked loop, the operating point with enable low needed ngspice's transient fallback at ss_1v08_m40c, had none at the crossing ss_1v32_m40c at 115d89e, and had none for the pushing bench at ss_1v08_m40c and 1.26 V in CI's run of b5c6de2, so pushing had no value there.
     - high
     - Four nodes of the loop had no DC path but leakage with enable low (the detector's and the replica's holds, the amplifier's tail and the start-up injector's source). Each has a 0.5 um switch to a rail while enable is low.
     - ``op`` on the benches (build/op2): dynamic gmin stepping at every locked corner, at ss_1v32_m40c, and at ss and -40 C at 1.14, 1.20 and 1.26 V. Pushing at ss_1v08_m40c after the fix: 71.48 MHz/V (met, ``signoff sim``, build/op2/push_ssm40).
   * - L8
     - CI's ``signoff run`` took 2,144 s on 8 cores at the last landing, against the 30 minutes asked for.
     - medium
     - The envelope benches (states, startup, amplitude_loop) run at 2 ps steps, which moves the lag, amplitude, power and start-up time by at most 0.3% and the overshoot at tt from 0.40 to 0.42%, each towards its limit; the system run is 80 ns with the band switch at 51 ns; the benches with rows are listed longest first. The benches that measure a frequency (tuning, pushing, system, noise) kept 1 ps, because with gear at 2 ps every frequency reads 0.33 to 0.41% lower and the pushing moved by up to 19 MHz/V in either direction. CI then took 2,261 s at the landing of d315bb1. All benches now integrate with the trapezoidal method, whose error on a resonance is a quarter of gear's, and the frequency benches step at 2 ps: they read every frequency as gear did at 1 ps, to 0.0002% on four tuning states, at about half the CPU time (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps").
     - ``signoff sim`` of every bench at every corner and of the ten mismatch samples with trap (build/trap): the same met and pending rows as the gear runs, tuning within 0.1% and pushing within 10 MHz/V of them. CI's run of ae7d9bb on a clean clone took 1,735 s on 8 cores and ended SIGNOFF OPEN with the same rows (README, "CPU time").

Fourth review: the drawn core in the benches
--------------------------------------------

The core is drawn as one layout (``layout/dco_core.py``), checked by the kit's DRC deck, LVS and the project's rule script, extracted with capacitance only, and simulated in every bench of both configurations. The plan was read again for faults between the remaining parts, which raised R21 to R25, and the reworked core's review named seven repairs (D1 to D7). Figures in this section come from the extracted core in ``signoff run`` of commit 735b83a on 8 cores (build/signoff/pre2, 2026-12-25), unless the row names another run. The README's results table holds the same run beside the schematic's figures, and CI's run of fd7b88d gave the same table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - D1
     - The tank wiring of the first drawing (246 and 250 fF on tp and tn against 20 fF a node estimated) took cover_high to 10.067 GHz at ss_1v08_85c, and the schematic's coverage was off centre (0.6% above 10.4 GHz at ss, 2.3% below 9.6 GHz at ff).
     - high
     - The trim cap is sized on the extracted core: 12.9 um, 250 fF differential, for equal margins at ss and ff (doc/notes, "dco_core: the trim cap sized on the extracted core"); 12.98 um since D10.
     - Rows cover_high and cover_low on the extracted core: 10.52 GHz at ss_1v08_85c and 10.53 GHz at ss_1v08_m40c (1.18 and 1.26% over 10.4 GHz), 9.499 GHz at ff_1v32_m40c (1.06% under 9.6 GHz); range_overlap 1.685 steps at worst (ss_1v08_85c).
   * - D2
     - Power at tt was 23.44 mW on the schematic and 23.83 mW on the first extraction, against 23.0 mW for the drawn core.
     - high
     - 48 um tops, and the digitizer's reference and PMOS diode branches at half their current, so its mirrors and inverter run 10% lower; the loop makes up the tops' larger drop (doc/notes, "dco_core: power at typical above 22.5 mW"). A lower set point was tried and refused: the loop regulates at both ss corners too, and the amplitude at ss_1v08_m40c fell to 0.596 V. ``make power-split`` prints each block's power from the states bench.
     - Row power on the extracted core: 22.07 mW at tt (1.9 mW under the row). ``make power-split NETLIST=extracted`` gives each block's share (README).
   * - D3
     - The digitizers' output lines g1 and g2 switch every cycle and count in both the lag and the power; the first drawing put 38.6 and 39.0 fF of wiring on them.
     - medium
     - Each digitizer sits against its top, with the neutralising caps beside the g lines: 31.0 fF on each.
     - Row digitizer_lag on the extracted core: 16.86 ps at ss_1v08_85c, the worst corner. Row core_lag in ``signoff/dco_core.toml``: 16.86 ps at ss_1v08_85c (``signoff run`` of 735b83a).
   * - D4
     - CI would take 37 minutes or more once the core is extracted (R21).
     - high
     - See R21.
     - See R21.
   * - D5
     - The layout scripts repeated their box, via-stack and PCell helpers in every block script (12 pairs in ``duplicates``).
     - low
     - One pen in ``layout/kit.py``; each block script keeps its tables and drawing order.
     - KLayout's LayoutDiff at zero tolerance: the core and all four blocks identical before and after. ``duplicates`` lists 6 pairs in layout/, all device tables or floor-plan constants.
   * - D6
     - dco_pair still said the tops were held at 64 um until the digitizer was final, and the digitizer's inverter said it charged the 64 um top.
     - low
     - Both comments now give the reason for the size.
     - Reading of cells/dco_pair.spice and cells/dco_digitizer.spice.
   * - D7
     - amplitude_loop has no figure at ss_1v08_85c on the schematic.
     - high
     - Left pending until the whole specification is built; the reading of the waveforms at that corner is in its note for the next attempt.
     - On the extracted core amplitude_loop has no figure at ss_1v08_85c (2.49 mV in the last 2 ns before the second step), and none at ss_1v08_m40c either, where the envelope still creeps before the first step (doc/notes, "dco_core: on the extracted core the envelope still creeps 28 ns after enable at ss_1v08_m40c"). Both stay in signoff/pending.
   * - D8
     - Pushing 381 MHz/V with ff transistors at 85 C, bcs.
     - high
     - Folded-cascode amplifier, a steadier set point, a quicker reference start (doc/notes, "dco_amplitude_loop: pushing 381 MHz/V with fast transistors at 85 C").
     - signoff/dco_crossings.toml, signoff run of fc2da4c: 107.0 MHz/V, extracted.
   * - D9
     - Band 0 code 0 9.6005 GHz, ff, 85 C, 1.08 V.
     - high
     - Fine units 4%, range caps 5% larger, trim retuned (doc/notes, "dco_core: band 0 code 0 above 9.6 GHz with fast transistors at 85 C").
     - dco_crossings.toml, signoff run of 145964b: 9.538 GHz, extracted; 9.459 GHz since D10.
   * - D10
     - Band 0 code 0 9.640 GHz, ss, MIM bcs.
     - high
     - Fine units 3%, range caps 5% larger, trim retuned (doc/notes, "dco_core: band 0 code 0 above 9.6 GHz with slow transistors and the MIM at bcs").
     - dco_crossings.toml, signoff run of fc2da4c: 9.561 GHz, extracted.
   * - D11
     - README's results, amplitude slopes and settling were those of the run before the folded-cascode loop.
     - low
     - Taken from the signoff run of fc2da4c, each figure with its run.
     - README, the second paragraph and Results.
   * - R21
     - CI passes 30 minutes once the extracted core, core_lag, the model bench and three more faults are in (about 17,700 CPU s, estimate).
     - high
     - KLU on the transient benches (not on noise), the two configurations side by side, the layout fault aimed at lvs and the circuit fault at the states bench.
     - ``bash .ci/run`` on a clean clone of fd7b88d: 1,171 s on 8 cores, both configurations side by side (dco.toml's spec 1,022 s and its fault 117 s; the layout fault caught by lvs in 8 s). Projected with the model bench: about 1,350 to 1,450 s (README, CPU time).
   * - R22
     - With the core extracted nothing loads tp and tn outside it; dco_top's route estimate sat on the buffer's outputs.
     - high
     - dco_top carries 10 fF a node on tp and tn for about 40 um of TopMetal2 to the inductor and 50 um of Metal5 to the buffer, and keeps 5 fF a node from the buffer to the divider as its own line. The trim was sized with it in place.
     - Rows cover_low and cover_high on the extracted core (D1).
   * - R23
     - The startup bench probed xdut.xcore.xloop.pb, which the flat extraction names xloop_pb.
     - high
     - The loop's reference is a port of dco_amplitude_loop, on the core-level net loop_ref, and dco_top no longer includes the core's schematic.
     - Row startup on the extracted core at every corner: 6.71 ns at tt, 10.55 ns at ss_1v08_85c and 1.66 ns at ff. At ss_1v08_m40c the run measures, and the measure refuses the envelope as not settled (see D7), not a missing probe.
   * - R24
     - The amplitude row is read at tp and tn; the buffer's gates see less through their coupling caps.
     - low
     - The README gives both.
     - States bench with the buffer's gates probed (build/exp/gates, extracted first drawing, b0_c00): the gates see 0.57 of the tank's swing at tt and 0.61 at ss_1v08_85c.
   * - R25
     - The system bench said band 1 is taken at 51 ns; dco_ctrl takes it at 61 ns, after its hold of three reference edges, and the second window opened while the loop re-settled.
     - low
     - The second window is 72 to 80 ns. The first is 42 to 60 ns, 20 ns after enable, because at ss_1v08_85c the extracted core's divider still ran 0.4% slow from 34 to 38 ns.
     - System bench at tt on the extracted core (build/trim/w12.8/system): the tank reads 10.264, 10.283, 10.290 and 10.292 GHz in 4 ns windows from 62 ns, so it is within 0.02% of its final value from 70 ns. Rows function_tt and function: 5.815% at tt and 5.331% at worst (ff), met.

The extracted core changed these earlier findings:

- The amplitude where the loop regulates is about 10% higher than on the schematic (0.896 against 0.807 V at tt). Each detector's gate carries about 7 fF of wiring to the rails against its 54 fF coupling cap, so the detector reads less of the swing, while the replica's gate, fed by two caps, loses less. This raised the pair's power at tt (``make power-split`` on both netlists, README) and the pushing (R10) from about 170 to 213 MHz/V at tt and 228 MHz/V at ff, still within the row. It also lowers the frequency at ff, which widens the coverage margins of D1 (doc/notes, "dco_amplitude_loop: the extracted detector reads less of the swing").
- The lag (R13) is lower on the extracted core than on the schematic at every corner (README). The digitizer's new bias and 48 um tops (D2) and the shorter g lines (D3) account for part of it on both; the rest was not split by cause.
- The top of R16 is now 48 um (D2).
- L5 (the supply limiting the amplitude at ss_1v08_85c): on the extracted core the amplitude there is 0.729 V and amplitude_loop still has no figure. At ss_1v08_m40c the extracted core now misses both startup and amplitude_loop, which the schematic met (D7).
