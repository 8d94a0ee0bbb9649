# pistontank

pistontank is a 10 GHz digitally controlled LC oscillator for an X-band FMCW radar chip on IHP SG13G2. The core is a tailless complementary cross-coupled pair whose PMOS sources are fed through two switched top transistors, each gated by a one-inverter digitizer from the opposite tank phase, so that one top is always on in triode. A 15-unit thermometer varactor bank and a one-bit range bank tune the tank, a CML buffer and divide-by-2 deliver divp and divn at half the tank frequency, and a small SystemVerilog controller on the 100 MHz reference registers the tuning word, decodes it to thermometer code and holds the bank still for three edges after enable rises. Everything runs from one 1.2 V rail (1.08 to 1.32 V).

The NMOS pair is cross-coupled at DC, so the tank's common mode is its VGS. The PMOS pair's gates are coupled from the opposite tank node through cap_cmim and biased from `bias`, which dco_amplitude_loop drives from a peak detector referred to the common mode, so the amplitude does not follow the supply. Each digitizer is an inverter whose two gates are coupled from its tank node and biased from constant-current replicas, and a 60 fF cap_cmim from each tank node to the opposite digitizer's output cancels the real part of the digitizers' Miller current. At enable, dco_startup holds tn low, precharges the gates and `bias`, keeps both tops off, releases the kick when a level detector sees `bias` near vss, and holds the gates on a low impedance for about 2 ns after the release. amp_low, a static input tied low in use, lowers the loop's set point by 10%.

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

Every figure is from the schematic, run by `make corners` (one bench at one corner with `signoff sim`, folders `build/corners/BENCH-CORNER`) on 2026-12-24, except the mismatch rows, which come from `signoff sim signoff/dco.toml tuning --samples 10` at typical on the same day. CI's `signoff run` repeats all of them on every landing. "no start" means that the core did not oscillate, so the bench had nothing to measure. At tt the pushing bench's 1.14 V run is still starting when its first window opens, so CI's `signoff run` of 2026-12-24 gave no pushing figure at tt; the 680 MHz/V in the table is the slope from 1.20 to 1.26 V alone, measured by `python3 -m measure pushing --supplies 1.20,1.26` on that run's folder.

| Row | Limit | tt_1v20_27c | ss_1v08_85c | ss_1v08_m40c | ff_1v32_m40c | Status |
|---|---|---|---|---|---|---|
| cover_low | at most 9.6 GHz | 9.436 | no start | no start | 9.475 | pending |
| cover_high | at least 10.4 GHz | 10.868 | no start | no start | 10.862 | pending |
| range_overlap | at least 1 step | 3.55 | no start | no start | 4.81 | pending |
| fine_monotonic | at least 0 MHz | 44.3 | no start | no start | 42.2 | pending |
| fine_step | at most 90 MHz | 65.4 | no start | no start | 66.7 | pending |
| fine_monotonic_mismatch | at least 0 MHz, 10 samples | 43.66 (worst of 10) | | | | met |
| fine_step_mismatch | at most 90 MHz, 10 samples | 65.93 (worst of 10) | | | | met |
| digitizer_lag | at most 20 ps | 36.5 | no start | no start | 21.2 | pending |
| pushing | at most 250 MHz/V | no start at 1.14 V (680 from 1.20 to 1.26 V) | no start | no start | 1083 | pending |
| startup | at most 20 ns | 6.91 | no start | no start | 2.10 | pending |
| amplitude | at least 0.6 V | 0.661 | no start | no start | 1.015 | pending |
| power | at most 24 mW, tt only | 14.90 | | | | met |
| phase_noise (stretch, Leeson estimate) | at most -100 dBc/Hz, tt only | -113.8 | | | | met |
| function_tt | at least 3%, tt only | 6.35 | | | | met |
| function | at least 3% | 6.35 | no start | no start | 5.72 | pending |
| model_agreement | at most 0.5% | not built | | | | pending |
| logic_bench, logic_reset | 0 | not built | | | | pending |
| flow_setup, flow_hold, flow_route | slack at least 0 ns, 0 violations | not built | | | | pending |

Every row that is not met stands in `signoff/pending` with its figure and reason, together with the parts that are not built yet (the drawn core, the model, the logic bench, the OpenROAD flow, the planted faults and the datasheet). The design review, with a run for each finding, is in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Running it

Two commands do all the work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds the logic, checks the generated bank, runs every bench of the whole IP at typical and prints the results table (`build/typical/spec/table.md`) |
| `make test` | what CI runs: the measurement tests, the logic compiled in Icarus and linted in Verilator, the bank check, and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make corners` runs each bench at each corner on its own and keeps its CPU time, and `make results` prints the results table from those runs and from the mismatch run of tuning in `build/mismatch`. Two design runs stay outside CI: `make pushing-split` steps the supply of one group of blocks at a time on the pushing bench, and `make crossings` runs each block's shortest bench at the corner crossings that the locked corners leave out. `bash .ci/run` installs the packages that the project uses (make, rsync, patch, NumPy and pytest) and calls `make test`. `JOBS` sets the number of parallel simulations (default: all cores).

The project needs these tools, which come with the machine and are not installed by CI:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every bench, one thread a run (`set num_threads=1`) |
| IHP SG13G2 kit under `$PDK_ROOT` | models, cap_cmim, rppd and the standard cells that drive the bank in the system bench |
| Icarus Verilog and Verilator | the logic, in the system bench through d_cosim, and its lint |
| Python 3 with NumPy | the measurement (`measure/`) |

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, with the reason for each size beside the device. `dco_fine_bank.spice` is generated by `cells/gen_banks.py`, and `make banks` fails when they differ. |
| `rtl/` | `dco_ctrl.sv`, the control logic |
| `benches/` | one plain ngspice deck a bench, and the scripts of the design runs (`split_supplies.py`, `crossings.py`, `results_table.py`) |
| `measure/` | period, envelope, start-up, lag, pushing and Leeson measurement on ngspice wrdata files |
| `signoff/` | `dco.toml` (kind models), the locked limits and `pending` |
| `tests/` | measurement tests, with their generated cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

## Benches

| Bench | Run | Figures |
|---|---|---|
| tuning | enable, 20 ns, then all 32 states, each measured over 1.25 ns after a 1.0 ns wait for the amplitude loop | f_min_ghz, f_max_ghz, overlap_steps, step_min_mhz, step_max_mhz |
| states | enable, 20 ns, then band and code at 0 and 15, 5 ns each | lag_max_ps, vdiff_min_v, power_mw |
| pushing | the four extreme states at 1.14, 1.20 and 1.26 V | push_max_mhz_per_v (largest slope between adjacent supply points) |
| startup | enable from the pin at 2 ns, off at 30 ns, on again at 40 ns, code 8, low band | startup_ns, second start, swing and current with enable low, DC of g1 and g2 |
| noise | AC of the loaded tank and .noise of the core | pn_1mhz_dbc (Leeson estimate, no flicker corner) |
| system | the whole IP under dco_ctrl in d_cosim, band 0 then band 1, 100 ns | range_shift_pct on the divider output, which must run at half the tank frequency |
| amplitude_loop | code 8, low band, amp_low raised at 22 ns and lowered at 36 ns through a kit inverter | overshoot_pct (the worse of both steps, relative to the step), settled amplitudes and 2% settling times |
| digitizer | one digitizer from a 10.75 GHz sine of 0.33 V peak through 30 ohm into one top's gate, then its release from kick | lag, power, release shift, current with en low (no row) |
| varactor | the fine bank in both states under a tank-like swing at 1.14, 1.20 and 1.26 V | capacitance and Q a node (no row) |
| cml | bias, buffer and divider from a tank-like sine at 10, 9.3 and 10.75 GHz | ratio, swings, currents, headroom (no row) |
| ctrl | dco_ctrl with its bridges and standard-cell drivers on the bank lines | errors in reset, hold and follow (no row) |

## CPU time

The table gives the CPU seconds of each bench at each corner from `make corners` (one thread a run), divided by its simulated time (cml and ctrl were timed at ss_1v08_m40c only). The slow corners ran without oscillation and are faster than a working core would be.

| Bench | Simulated ns | tt s | ss 85 C s | ss -40 C s | ff s | s a simulated ns |
|---|---|---|---|---|---|---|
| tuning | 101 | 255 | 223 | 235 | 271 | 2.4 |
| states | 41 | 101 | 85 | 104 | 116 | 2.5 |
| pushing | 99 | 241 | 256 | 260 | 331 | 2.8 |
| startup | 70 | 213 | 151 | 189 | 184 | 2.6 |
| noise | 21 | 53 | 42 | 54 | 64 | 2.6 |
| system | 120 | 442 | 593 | 446 | 593 | 4.3 |
| digitizer | 6 | 2 | 2 | 2 | 2 | 0.3 |
| varactor | 54 | 173 | 177 | 165 | 169 | 3.2 |
| cml | 11.8 | | | 7 | | 0.6 |
| ctrl | 120 | | | 8 | | 0.07 |

The four corners take about 6,200 CPU seconds and the ten mismatch samples of tuning about 2,550 more, so a whole `signoff run` needs about 8,800 CPU seconds. CI's run on a clean clone of 2026-12-24 (`bash .ci/run` with an empty HOME, `signoff run -j 8`) took 1,550 s, about 26 minutes, on this machine's 8 cores; its 31 simulations took 8,023 s in all, read from the times of their run folders, and the four system runs (811 to 985 s each) set the end. Projected to 2 cores that is about 4,000 s, 67 minutes, which is above CI's 30-minute aim.
