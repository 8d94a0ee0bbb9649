# pistontank

pistontank is a 10 GHz digitally controlled LC oscillator for an X-band FMCW radar chip on IHP SG13G2. The core is a tailless complementary cross-coupled pair whose PMOS sources are fed through two switched top transistors, each gated by a one-inverter digitizer from the opposite tank phase, so that one top is always on in triode. A 15-unit thermometer varactor bank and a one-bit range bank tune the tank, a CML buffer and divide-by-2 deliver divp and divn at half the tank frequency, and a small SystemVerilog controller on the 100 MHz reference registers the tuning word, decodes it to thermometer code and holds the bank still for three edges after enable rises. Everything runs from one 1.2 V rail (1.08 to 1.32 V).

The NMOS pair is cross-coupled at DC, so the tank's common mode is its VGS. The PMOS pair's gates are coupled from the opposite tank node through cap_cmim and biased from `bias`, which dco_amplitude_loop drives from a peak detector referred to the common mode. A folded-cascode amplifier, with a DC gain of 40 to 120 where `bias` runs at the locked corners (30 to 45 with fast transistors at 85 C), compares the detector with a set point that moves 2.3 to 3.9 mV over 1.14 to 1.26 V (DC runs of the cell alone, doc/notes, "dco_amplitude_loop: pushing 381 MHz/V with fast transistors at 85 C"). In the pushing bench of the run below (state b0_c00, read from 21.8 to 24 ns) the differential peak moves 0.04 V per volt of supply at ff_1v32_m40c, 0.20 V/V at tt_1v20_27c and 0.28 V/V with fast transistors at 85 C (ff_1v20_85c), but 0.69 V/V at ss_1v08_85c and 0.99 V/V at ss_1v08_m40c, where the supply limits the swing. The replica detector is a double of one peak detector, and the detector gates are held on their bias while the core precharges. The amplitude_loop bench of the same run reads the envelope within 2% of the step of its new level 17.1 ns after the step down of the set point and 18.5 ns after the step up at tt_1v20_27c, and 15.9 and 16.6 ns at ff_1v32_m40c; at both ss corners it gives no settling time (see Results). Each digitizer is an inverter whose two gates are coupled from its tank node and biased from constant-current replicas, and a 60 fF cap_cmim from each tank node to the opposite digitizer's output cancels the real part of the digitizers' Miller current. At enable, dco_startup holds tn low, precharges the gates and `bias`, keeps both tops off, releases the kick when a level detector sees `bias` near vss, and holds the gates on a low impedance for about 2 ns after the release. amp_low, a static input tied low in use, lowers the loop's set point, and the amplitude falls by 12.4% at tt_1v20_27c and 13.0% at ff_1v32_m40c (amplitude_loop, same run).

```
 clk, rst_n, band, fine[3:0]            enable (pin)      amp_low (tied low)
        |                                 |                 |
   +----v------+                          |                 |
   | dco_ctrl  |<-------------------------+                 |
   +-----+-----+ band_q, therm[14:0]      |                 |
         |                                v                 v
         |      +------------------ dco_core ---------------------+
         +----->| dco_startup (kick, twin, level detector)        |
                | dco_pair (MN1/2 at DC, MP1/2 coupled via CC1/2, |
                |           tops MT1/2, bypass CB1/2, bridges)    |
                | dco_amplitude_loop (bias)   neutralising caps   |
                | dco_digitizer x2 (tp to g1, tn to g2)           |
                | dco_fine_bank   dco_range_bank   trim cap       |
                +--------------+----------------+-----------------+
                               tp               tn
                               +--dco_inductor--+   250 pH, Q 10
                               |                |
                            dco_buffer ----> dco_div2 ----> divp, divn
                                    ^          ^
                                    dco_bias (vbn)
```

## Results

Every figure outside the parentheses is from the drawn core, extracted and merged (see Layout), in the `signoff run` of signoff/dco.toml of commit fc2da4c on this machine (build/signoff/dco, 2026-12-26), printed by `python3 benches/results_table.py --signoff build/signoff/dco --beside build/corners_schematic,build/mismatch_schematic`. CI's run of cc3b4a9 on a clean clone, whose circuits, benches and rows are those of fc2da4c, gave the same figures (see CPU time). The figure in parentheses is the core's schematic at the same commit, from `make corners VIEW=schematic` with the benches that have rows and the ten mismatch samples of tuning with `--schematic` (build/corners_schematic, build/mismatch_schematic). The mismatch rows are the worst of the ten fixed-seed samples at typical. "no value" means that the bench's measurement refused the run; its reason stands below and in `signoff/pending`.

| Row | Limit | tt_1v20_27c | ss_1v08_85c | ss_1v08_m40c | ff_1v32_m40c | Status |
|---|---|---|---|---|---|---|
| model_agreement | at most 0.5 % | not run (not run) | not run (not run) | not run (not run) | not run (not run) | not built |
| function_tt | at least 3 % | 6.493 (7.8) |  |  |  | met |
| function | at least 3 % | 6.493 (7.8) | 6.857 (8.259) | 6.846 (8.199) | 5.989 (7.21) | met |
| pushing | at most 250 MHz/V | 104.1 (206.2) | 110.7 (193) | 236.1 (365.2) | 144.1 (197.2) | met |
| cover_low | at most 9.6 GHz | 9.265 (9.528) | 9.123 (9.382) | 9.104 (9.347) | 9.41 (9.665) | met |
| cover_high | at least 10.4 GHz | 10.65 (11.26) | 10.47 (11.08) | 10.46 (11.06) | 10.81 (11.41) | met |
| range_overlap | at least 1 steps | 2.673 (2.938) | 1.202 (1.541) | 1.453 (1.742) | 4.023 (4.189) | met |
| fine_monotonic | at least 0 MHz | 41.22 (48.58) | 38.44 (46.39) | 39.96 (47.24) | 43.8 (45.64) | met |
| fine_step | at most 90 MHz | 61.46 (83.85) | 56.07 (74.73) | 56.97 (76.26) | 66.49 (112.1) | met |
| fine_monotonic_mismatch | at least 0 MHz | 40.74 (worst of 10) (47.53 (worst of 10)) |  |  |  | met |
| fine_step_mismatch | at most 90 MHz | 62.24 (worst of 10) (88.52 (worst of 10)) |  |  |  | met |
| amplitude_loop | at most 20 % | 0.7302 (0.4196) | no value (no value) | no value (no value) | 0.3266 (no value) | missed |
| startup | at most 20 ns | 6.847 (4.044) | 11.83 (7.464) | 10.96 (6.547) | 1.682 (12.56) | met |
| digitizer_lag | at most 20 ps | 13.53 (15.59) | 17.91 (18.23) | 16.16 (17.43) | 11.21 (14.34) | met |
| amplitude | at least 0.6 V | 0.8258 (0.7164) | 0.6736 (0.6342) | 0.7769 (0.7527) | 0.8195 (0.671) | met |
| power | at most 24 mW | 22.03 (21.54) |  |  |  | met |
| phase_noise | at most -100 dBc/Hz | -112.7 (-111.1) |  |  |  | met (stretch) |
| logic_bench | at most 0 | not run (not run) |  |  |  | not built |
| logic_reset | at most 0 | not run (not run) |  |  |  | not built |
| flow_setup | at least 0 ns | not run (not run) |  |  |  | not built |
| flow_hold | at least 0 ns | not run (not run) |  |  |  | not built |
| flow_route | at most 0 | not run (not run) |  |  |  | not built |

The schematic has no tank wiring, while the extracted core carries about 245 fF a node on tp and tn, and the trim is sized for the drawn core. So the schematic reads every frequency about 3% high, and its cover_low at ff (9.665 GHz) and fine_step at ff (112 MHz) miss their limits. Its detector gates carry no wiring either, so the detector reads more of the swing and the loop holds the amplitude 3 to 18% lower than on the drawn core (amplitude row), where the pair's current sets the amplitude and the amplitude follows `bias` more steeply. The schematic starts more slowly at ff_1v32_m40c (12.6 ns against 1.7 ns), its amplitude_loop has a figure at tt alone (at ff_1v32_m40c and ss_1v08_m40c the envelope still moves 7.9 and 8 mV in the 2 ns before the second step, at ss_1v08_85c 1.37 mV before the first), and its pushing at ss_1v08_m40c reads 365 MHz/V in state b1_c15, the bench's last, where the envelope still moves by up to 8% within the state. The rows are judged on the drawn core, and the schematic's figures stand beside them for comparison.

The drawn core's own row, core_lag in signoff/dco_core.toml (the extracted core alone with the inductor, buffer, divider and bias as its load), is 17.91 ps at worst (ss_1v08_85c) against 20 ps, in the `signoff run` of signoff/dco_core.toml of commit fc2da4c; that run passed drc, lvs, pex and its planted layout fault (SIGNOFF PASS).

signoff/dco_crossings.toml holds three locked rows at crossings that the locked corners leave out: pushing with fast transistors at 85 C and res, cap and hbt at bcs (ff_1v20_85c), 107.0 MHz/V against 250 MHz/V, and cover_low and cover_high at the six corners below, with fast transistors at 85 C and with the passives against the transistors, where the MIM spread works against each end of the range. Every row is met there on the extracted core in the `signoff run` of that configuration of commit fc2da4c:

| Corner | Transistors, res, cap and hbt, supply, temperature | cover_low, GHz (at most 9.6) | cover_high, GHz (at least 10.4) |
|---|---|---|---|
| ff_1v20_85c | ff, bcs, 1.20 V, 85 C | 9.452 | 10.82 |
| ff_1v08_85c | ff, bcs, 1.08 V, 85 C | 9.459 | 10.81 |
| ss_1v08_85c_bcs | ss, bcs, 1.08 V, 85 C | 9.561 (0.40% under 9.6) | 10.88 |
| ss_1v08_m40c_bcs | ss, bcs, 1.08 V, -40 C | 9.541 (0.62% under) | 10.87 |
| ff_1v32_85c_wcs | ff, wcs, 1.32 V, 85 C | 9.039 | 10.464 (0.62% over 10.4) |
| ff_1v32_m40c_wcs | ff, wcs, 1.32 V, -40 C | 9.007 | 10.443 (0.41% over) |

One row has no figure at two corners on the extracted core, and it stands in `signoff/pending` with its attempts: amplitude_loop at ss_1v08_85c and ss_1v08_m40c.
- At ss_1v08_85c the supply limits the amplitude near the loop's set point, and the envelope still moves 0.90 mV in the 2 ns before the first step (doc/notes, "dco_amplitude_loop: detector and reference still settling 20 ns after enable", three attempts).
- At ss_1v08_m40c the loop regulates only a little below the supply's limit, where the amplitude hardly follows `bias`. amp_low's step down of the set point, which takes the amplitude 12.4% down at tt_1v20_27c, moves the envelope there only 2.55%, under the 3% that the measurement needs to find a step (doc/notes, "dco_core: on the extracted core the envelope still creeps 28 ns after enable at ss_1v08_m40c", four attempts).

Every other locked row is met at every corner on the extracted core. The loop holds 0.67 to 0.83 V (amplitude row, worst state), which is lowest at ss_1v08_85c, where the supply limits it.

The amplitude row is the differential peak at the buffer's input pins, tp and tn. The buffer's gates see about 0.57 of it at tt and 0.61 at ss_1v08_85c through their 38 fF coupling caps (states bench with the gates probed, first drawing, build/exp/gates).

The fine units are 10.35 um coupling caps on 12.84 um by 0.3 um varactors, the range bank's caps 14.7 um, and the trim cap 12.98 um, 253 fF differential, sized on the extracted core (doc/notes, "dco_core: the trim cap sized on the extracted core" and "dco_core: band 0 code 0 above 9.6 GHz with slow transistors and the MIM at bcs"). The coverage margins at the locked corners are 0.70% over 10.4 GHz at ss_1v08_85c (10.472 GHz) and 0.61% at ss_1v08_m40c (10.463 GHz), and 1.98% under 9.6 GHz at ff_1v32_m40c (9.410 GHz). With the passives against the transistors they are 0.41% over 10.4 GHz (ff_1v32_m40c_wcs) and 0.40% under 9.6 GHz (ss_1v08_85c_bcs), the narrowest of all. range_overlap is at least 1.202 steps (ss_1v08_85c). The fine units stay at 7% over their first size because larger ones raise the pushing at ss_1v08_m40c, where the varactors turn the amplitude's rise with the supply into frequency: that row reads 236.1 MHz/V, and read 243.1 MHz/V in a trial on the extracted netlist with units about 1.5% larger than these.

The power row is met with 1.97 mW to spare at typical. `make power-split NETLIST=extracted` (build/power_split/extracted, the extracted core of commit fc2da4c with its transistors on each block's own supply meter, b0_c00, where the power peaks) gives:

| Block | tt_1v20_27c, mW | ff_1v32_m40c, mW |
|---|---|---|
| pair, tops and bridges | 6.26 | 6.38 |
| digitizer 1 (tp to g1) | 3.83 | 5.81 |
| digitizer 2 (tn to g2) | 3.83 | 5.84 |
| start-up | 0.00 | 0.02 |
| amplitude loop | 0.81 | 0.92 |
| fine and range banks | 0.03 | 0.06 |
| buffer | 2.83 | 4.46 |
| divider | 4.20 | 6.77 |
| bias | 0.22 | 0.34 |
| next stage and supply resistor | 0.02 | 0.07 |
| total, equal to the states bench's power_mw | 22.03 | 30.67 |

No row bounds the power at ff_1v32_m40c. The 48 um tops and the digitizer's reference at half its current took 1.4 mW off at typical on the schematic (doc/notes, "dco_core: power at typical above 22.5 mW"). The planted fault digitizer_footer_width (tests/faults), a digitizer footer drawn at 24 um where 120 um is meant in the schematic and the layout alike, is extracted again in its copy and fails digitizer_lag at both ss corners (faults: 1 of 1 passed). `make pushing-split` splits the pushing by supply group (doc/notes, "dco_core: pushing split by supply group"); since the supply module was shared with the power split, only its loop group at tt has been run (51 MHz/V, schematic).

Every row that is not met, and every part that is not built yet (the model, the logic bench, the OpenROAD flow, two of the planted faults and the datasheet), stands in `signoff/pending` with its figure and reason. The design review, with a run for each finding, is in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Layout

`layout/dco_core.py` draws the whole core with klayout.db and the kit's PCells, one script a block and one pen (`layout/kit.py`) for the boxes, via stacks and PCells. `make layout` draws `build/layout/dco_core.gds` and runs the rule script, `make extract` then extracts it with `signoff extract` and merges the fingers, and `make layout-png` redraws the picture below with `layout/plot_core.py`. The pair, tops, bridges, tank caps and trim cap sit at the centre, each digitizer against its top with the neutralising caps beside the g lines, the start sequence with its kick pair below, then the bank row (the 15 fine units interleaved about the range switch), and the amplitude loop at the bottom with its detectors side by side on the centre line. `bias` runs between the vss and vdd lanes. The core is 99,074 um2. The inductor, buffer, divider and bias stay schematic.

| Check, in `make test` | Result, on the drawing as committed with this table |
|---|---|
| the kit's KLayout deck, through signoff's drc (one thread, without density) | 0 errors |
| signoff's lvs (Magic and Netgen) | match: 305 transistors and the schematic's resistors and caps |
| signoff's pex, capacitance only | 3,953 fF of wiring in 2,049 capacitors; 242.1 and 244.4 fF on tp and tn, 31.0 fF on each of g1 and g2 |
| `layout/check_rules.py` (LU.b and the wide-line spacing rules) | 12 of 12 pass; the farthest N+ lies 13.6 um from a tie |
| planted layout fault dco_core_g2_via (`tests/faults`, the vias from xdig2's output to the g2 line left out) | caught by lvs |

![The drawn core](doc/dco_core_layout.png)

Every figure marked extracted comes from the merged netlist. Magic writes each finger as its own transistor (1,498 in the core) and gives a diffusion that two fingers share to one of them, with as=0 or ad=0 on the other. The kit's MOS subcircuit reads as=0 as no layout data and computes those junctions itself, so signoff's own per-finger netlist counts every shared junction twice: it read 4.5 to 6% low in frequency and ran 5.5 times slower than the schematic on the first drawing. `make extract` runs `signoff extract` with `layout/extract.toml`, which names the layout but no `extracted` netlist (signoff refuses to extract while the file that the `extracted` key names is missing), and `layout/merge_fingers.py` merges each transistor's fingers into one device with the summed areas (305 transistors), which both configurations give to signoff through the `extracted` key. signoff checks that it matches the schematic and keeps Magic's capacitance. The core's own wire estimates are gone from the cells; dco_top keeps an estimate of the route from the core to the inductor and the buffer (10 fF a node on tp and tn) and from the buffer to the divider (5 fF a node). The density and antenna rules were not run.

## Corner crossings

`make crossings` runs each block's shortest bench once at the crossings that the locked corners leave out: ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, ss transistors with res, cap and hbt at bcs (85 C, 1.08 V), and ff transistors with them at wcs (-40 C, 1.32 V). The table gives the main figures of each run of commit fc2da4c: the varactor, startup and amplitude_loop runs are `make crossings CROSSING_BENCHES=varactor,startup,amplitude_loop` (build/crossings), and the digitizer, cml and ctrl runs are `python3 benches/crossings.py --benches digitizer,cml,ctrl --out build/crossings_blocks`. startup and amplitude_loop run the whole IP with the extracted core; the others run their block's schematic, and the varactor row is read at 1.20 V. None of these benches has a row at these crossings; the startup row's limit is 20 ns, the digitizer row's 20 ps and the amplitude_loop row's 20%. The coverage and pushing rows at crossings are locked rows of their own configuration, signoff/dco_crossings.toml, which CI runs (see Results).

| Bench | ss_1v32_m40c | ff_1v08_85c | ss_1v08_85c_bcs | ff_1v32_m40c_wcs |
|---|---|---|---|---|
| digitizer | lag 16.6 ps, 4.73 mW | lag 15.2 ps, 4.03 mW | lag 18.6 ps, 2.88 mW | lag 14.9 ps, 6.24 mW |
| varactor | bank on 591 fF, off 245 fF, Q on 19.6 | bank on 585 fF, off 252 fF, Q on 19.6 | bank on 555 fF, off 239 fF, Q on 20.3 | bank on 625 fF, off 256 fF, Q on 18.8 |
| cml | ratio 0.500012, 0.500004 at 10.75 GHz, clock VDS min 0.241 V | ratio 0.5, 0.500001 at 10.75 GHz, clock VDS min 0.243 V | ratio 0.50001, 0.500002 at 10.75 GHz, clock VDS min 0.219 V | ratio 0.500007, 0.500003 at 10.75 GHz, clock VDS min 0.245 V |
| ctrl | reset 0, hold 0, follow 0 errors, rise 81.8 ps | reset 0, hold 0, follow 0 errors, rise 82.8 ps | reset 0, hold 0, follow 0 errors, rise 114 ps | reset 0, hold 0, follow 0 errors, rise 65.7 ps |
| startup | no figure: the envelope still spans 3.55% of its mean over the last 5 ns before 30 ns | 6.19 ns, second 6.19 ns, off 0.363 mA | 9.82 ns, second 9.69 ns, off 0.323 mA | 1.77 ns, second 1.75 ns, off 0.570 mA |
| amplitude_loop | no figure: the envelope still moves 5.53 mV in the 2 ns before the first step | overshoot 0.51% | no figure: the envelope still moves 0.754 mV in the 2 ns before the second step | overshoot 0.44% |

With slow transistors at these crossings the loop is still settling when the benches read it, as at the locked ss corners, where amplitude_loop stands in `signoff/pending`. The same three runs on the extracted core of 8ef8bf4, before the banks last grew, gave no figure either (3.81% span, 5.28 mV and 0.88 mV; `signoff sim` in a checkout of that commit, build/x19/old). No configuration runs these benches at these crossings; the three misses are listed in `signoff/pending` (crossings_startup, crossings_amplitude_loop).

## Running it

Two commands do all the work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds the logic, checks the generated bank, draws and extracts the core, runs every bench of the whole IP at typical and prints the results table (`build/typical/spec/table.md`) |
| `make test` | what CI runs: the measurement, layout and supply-split tests, the logic compiled in Icarus and linted in Verilator, the bank check, the core drawn and checked by the rule script (`make layout`), extracted and merged (`make extract`), and `signoff run` on every configuration in `signoff/` side by side, then prints `signoff/pending` |

`make corners` runs each bench at each corner on its own on the extracted core and keeps its CPU time; `make corners VIEW=schematic` does the same with the core's schematic (build/corners_schematic). `make results` prints the results table from those runs. Three design runs stay outside CI: `make power-split` prints each block's power from the states bench at tt and ff (`NETLIST=extracted` for the drawn core), `make pushing-split` steps the supply of one group of blocks at a time on the pushing bench, and `make crossings` runs each block's shortest bench at the corner crossings that the locked corners leave out. `make layout-png` redraws the picture of the core. `bash .ci/run` installs the packages that the project uses (make, rsync, patch, NumPy, pytest and KLayout's Python module) and calls `make test`. `JOBS` sets the number of parallel simulations (default: all cores).

The project needs these tools, which come with the machine and are not installed by CI:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also extracts the drawn core (`signoff extract`). |
| ngspice 45 | every bench, one thread a run (`set num_threads=1`) |
| IHP SG13G2 kit under `$PDK_ROOT` | models, PCells, the KLayout DRC deck, cap_cmim, rppd and the standard cells that drive the bank in the system bench |
| Icarus Verilog and Verilator | the logic, in the system bench through d_cosim, and its lint |
| Python 3 with NumPy | the measurement (`measure/`) |
| KLayout 0.30 with the kit's PCells | the layout scripts in `layout/`, run with `klayout -zz -r`, and the rule script, run with Python's klayout module |
| Magic and Netgen | extraction and LVS, run by signoff |

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, with the reason for each size beside the device. `dco_fine_bank.spice` is generated by `cells/gen_banks.py`, and `make banks` fails when they differ. |
| `rtl/` | `dco_ctrl.sv`, the control logic |
| `benches/` | one plain ngspice deck a bench, and the scripts of the design runs (`power_split.py` and `split_supplies.py` on the shared `supply_groups.py`, `crossings.py`, `results_table.py`) |
| `measure/` | period, envelope, start-up, lag, pushing and Leeson measurement on ngspice wrdata files |
| `signoff/` | `dco.toml` (kind models, every row of the whole IP), `dco_crossings.toml` (kind models, locked rows at corner crossings that the locked corners leave out), `dco.cells.toml` (the cells and simulator settings that both include), `dco_core.toml` (kind analog, the drawn core and core_lag), the locked limits and `pending` |
| `layout/` | the drawn core (`dco_core.py`, one script a block and one pen in `kit.py`), the rule script `check_rules.py` (LU.b and the wide-line spacing rules), `merge_fingers.py`, which merges the fingers of an extracted MOS back into one device, and `extract.toml`, the configuration that `make extract` gives to `signoff extract` |
| `tests/` | measurement tests, with their generated cases in `tests/cases/`, the tests of the rule script (which write their layouts into `build/tests/`), of the finger merge and of the supply groups, and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes and the picture of the core |

## Benches

| Bench | Run | Figures |
|---|---|---|
| tuning | enable, 20 ns, then all 32 states, each measured over 1.25 ns after a 1.0 ns wait for the amplitude loop | f_min_ghz, f_max_ghz, overlap_steps, step_min_mhz, step_max_mhz |
| states | enable, 20 ns, then band and code at 0 and 15, 5 ns each, at 2 ps steps | lag_max_ps, vdiff_min_v, power_mw |
| core_lag (`signoff/dco_core.toml`) | the extracted core alone with the inductor, buffer, divider and bias as schematic loads, enable, 20 ns, then band and code at 0 and 15, 2.25 ns each, 30 ns | lag_max_ps |
| pushing | the four extreme states at 1.14, 1.20 and 1.26 V | push_max_mhz_per_v (largest slope between adjacent supply points) |
| startup | enable from the pin at 2 ns, off at 30 ns, on again at 40 ns, code 8, low band, at 2 ps steps | startup_ns, second start, swing and current with enable low, DC of g1 and g2 |
| noise | AC of the loaded tank and .noise of the core | pn_1mhz_dbc (Leeson estimate, no flicker corner) |
| system | the whole IP under dco_ctrl in d_cosim, enable at 22 ns, band 1 asked at 45 ns and taken at 61 ns after the logic's hold, 80 ns, windows 42 to 60 ns (20 ns after enable) and 72 to 80 ns (after the loop re-settles from the band step) | range_shift_pct on the divider output, which must run at half the tank frequency |
| amplitude_loop | code 8, low band, amp_low raised at 34 ns and lowered at 56 ns through a kit inverter, 78 ns at 2 ps steps | overshoot_pct (the worse of both steps, relative to the step), settled amplitudes and 2% settling times |
| digitizer | one digitizer from a 10.75 GHz sine of 0.33 V peak through 30 ohm into one top's gate, then its release from kick | lag, power, release shift, current with en low (no row) |
| varactor | the fine bank in both states under a tank-like swing at 1.14, 1.20 and 1.26 V | capacitance and Q a node (no row) |
| cml | bias, buffer and divider from a tank-like sine at 10, 9.3 and 10.75 GHz | ratio, swings, currents, headroom (no row) |
| ctrl | dco_ctrl with its bridges and standard-cell drivers on the bank lines | errors in reset, hold and follow (no row) |

## CPU time

`bash .ci/run` ran once on a clean clone of commit cc3b4a9, with an empty HOME and a copy of shared beside it, on this machine's 8 cores (2026-12-26). It took 2,458 s and exited 0: the 164 tests, logic build, lint, bank check, the drawing with its rule script (12 of 12) and the extraction passed; signoff/dco.toml ended SIGNOFF OPEN (spec 14 of 21, every failing item in `signoff/pending`; faults 1 of 1), and signoff/dco_core.toml and signoff/dco_crossings.toml SIGNOFF PASS. Its results table and the six tuning runs of dco_crossings.toml equal the extracted figures above, figure for figure. The table gives the wall time of each run in that CI run, from the times of its run folders (run.log.cmd to run.log). The three configurations run side by side, each with `-j 8`, so while they overlapped up to 24 runs shared the 8 cores, and a run's wall time is longer than its own CPU time; the runs of dco_crossings.toml, which overlapped the others throughout, show it most. Every run simulates the merged extracted core. The transient benches solve with KLU (`.options klu`), which took the states run at tt from 139 to 93 s with equal figures to the last digit (build/sim, first drawing, each run beside other runs, so the saving is approximate); the noise bench keeps the default solver, because KLU breaks .noise. Every bench integrates with the trapezoidal method (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps").

| Bench | Simulated ns | Step | tt s | ss 85 C s | ss -40 C s | ff s |
|---|---|---|---|---|---|---|
| tuning | 93 | 2 ps | 382 (samples 371 to 406) | 374 | 395 | 375 |
| states | 41 | 2 ps | 167 | 154 | 148 | 166 |
| pushing | 3 x 33 | 2 ps | 946 | 949 | 935 | 962 |
| startup | 70 | 2 ps | 287 | 247 | 247 | 284 |
| amplitude_loop | 78 | 2 ps | 333 | 296 | 295 | 345 |
| noise | 31 | 2 ps | 217 | | | |
| system | 80 | 2 ps | 1,078 | 954 | 1,005 | 1,152 |
| core_lag (dco_core.toml) | 30 | 2 ps | 375 | 333 | 357 | 372 |
| dco_crossings.toml | | 2 ps | pushing 940 (ff_1v20_85c); tuning 903 (ff_1v20_85c), 914 (ff_1v08_85c), 902 and 933 (ss, bcs, 85 and -40 C), 871 and 933 (ff, wcs, 85 and -40 C) | | | |

The runs of signoff/dco.toml add up to about 16,600 s of wall time in that run, those of dco_core.toml about 1,440 s and those of dco_crossings.toml about 6,400 s; dco.toml's spec took 2,214 s and its planted fault 189 s, dco_core.toml's spec 381 s and dco_crossings.toml's 946 s. The whole of `.ci/run` used 17,263 s of user CPU time (bash's `time`), so on 2 cores it would take about 2.4 hours, an estimate that assumes both cores kept busy. The model bench will add about four runs of the tuning bench's length and a few short block runs.
