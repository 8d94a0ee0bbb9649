Design review
=============

The architecture was reviewed before any circuit existed, and nine findings (R1 to R9) were fixed in the plan. A second reading of the plan raised three more cases (C1 to C3). This table records each finding against the first-cut transistors, with the run or test that covers it. Every figure below comes from the schematic, run with ``signoff sim`` one bench at one corner (``make corners``, folders ``build/corners/BENCH-CORNER``), unless the row names another run.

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
