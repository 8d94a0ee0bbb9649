# dco_digitizer: inverter with separately biased gates

The digitizer is one inverter (64 um PMOS over 28 um NMOS) whose gates are coupled from the tank node through their own cap_cmim, each four times its gate, and biased through rppd from two replicas of one sixteenth of the inverter. Each replica is a diode-connected device carrying a current from one reference, so that at the input's mean both inverter devices carry about sixteen times the replica current (2.2 mA at ss 85 C) and conduct well above threshold. The output then switches at the input's crossing of its own mean, and its DC level settles wherever the two currents balance.

The lag follows the current at the crossing, not the overdrive. With ideal current sources into the replicas (standalone decks under `build/h2/sweep/s1_*`, 96/40 um, 48 um top), 3.2 mA at the crossing gave 17.4 ps at ss 85 C, 17.2 ps at tt, 16.5 ps at ss -40 C and 16.7 ps at ff, while the gate voltages differed by up to 0.3 V between corners. A bias that holds the current therefore grows the overdrive where the devices are slow, as the row needs. The inverter's width barely matters at a fixed current (64/20 to 112/28 um within 0.5 ps at ss 85 C), so the smallest width whose mirrors keep their headroom was chosen. The PMOS replica carries about 1.05 times the NMOS replica's current, which balances the rising and falling edges at ss 85 C.

## Bias

The reference is an rppd from vdd into a low-density NMOS diode (about 75 uA at ss 85 C). NMOS mirrors of it sink the PMOS replica's current, and a low-density PMOS diode fed from it sources the NMOS replica's current. The mirrors must stay saturated across the gap between the two bias voltages (vbp near 0.29 V and vbn near 0.82 V at ss 85 C, so 0.26 V is left across the PMOS mirror), which is why the references run at low density. The current follows (vdd - VGS)/R, so it is 1.5 times higher at tt than at ss 85 C, which by the ideal-source sweeps costs roughly 1 mW at tt against a reference that holds its current (an estimate).

| Operating point, input at its mean | ss_1v08_85c | tt_1v20_27c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| Reference current, uA | 74 | 101 | 68 | 135 |
| PMOS replica, uA | 144 | 222 | 128 | 323 |
| NMOS replica, uA | 136 | 226 | 108 | 344 |
| Inverter current, mA | 2.16 | 3.53 | 1.79 | 5.38 |
| vbp, vbn, V | 0.286, 0.822 | 0.380, 0.873 | 0.277, 0.816 | 0.483, 0.920 |

The operating points come from DC solutions of the final runs' decks (`build/h2/opf_*`).

## Enable, kick and boost

| Input | Inverter | Bias |
|---|---|---|
| en low | footer off, output high through the PMOS | reference, replicas and boost off, vbp and gp low, vbn and gn high, no path from vdd |
| en high, kick high | footer off, output high, top off | reference and replicas up, boost on |
| en high, kick low | running | boost on for about 2.5 ns after kick falls, then off |

The inverter's NMOS source runs through a 120 um footer switched by en and kick, so the gates stay at their running bias during the kick. Against a 400 um footer, a 40 um one cost 3.5 ps of lag at ss 85 C and 120 um 0.9 ps (`build/h2/sweep/r_ss85_*`). With en low, vbp is held at vss and vbn at vdd with the replicas' drain switches open, so that each replica diode pulls its node in its strong direction when en rises. Every switch in a replica's path sits in its drain (an NMOS on the PMOS replica, whose drain is only 0.3 V above vss), so its drop leaves VGS unchanged.

When kick falls, the tank's common mode rises from near vss by 0.5 V within about 1 ns, and the coupling caps carry about 0.4 V of it onto both gates. The replicas alone restore them with a time constant of more than 1 ns, so a boost window adds replicas four times (PMOS) and two times (NMOS) stronger at the same density, and shorts the gate resistors, from kick until about 2.5 ns after its fall. The window is an rppd and cmim node set hard whenever run is low, so a second enable after a short off time behaves like the first.

## Results on the digitizer bench

The bench drives the digitizer from a 10.75 GHz sine of 0.33 V peak about 0.5 V through 30 ohm into the gate of a 64 um top, whose source sits on its own supply with 0.1 V across it. Because of the digitizer's own input load, the input node itself swings 0.275 to 0.28 V peak, so the figures are slightly pessimistic. power_mw is the digitizer's supply alone, including the top's gate charge. Runs are `signoff sim signoff/dco.toml digitizer`, schematic, with cells/dco_digitizer.spice as committed, in `build/h2/cell_CORNER`.

| Figure | tt_1v20_27c | ss_1v08_85c | ss_1v08_m40c | ff_1v32_m40c |
|---|---|---|---|---|
| lag_rise_ps | 16.59 | 18.95 | 18.01 | 14.02 |
| lag_fall_ps | 14.88 | 18.67 | 19.14 | 12.43 |
| lag_max_ps | 16.59 | 18.95 | 19.14 | 14.02 |
| power_mw | 4.60 | 2.78 | 2.47 | 7.35 |
| Output swing, V | 0.079 to 1.105 | 0.092 to 1.002 | 0.073 to 1.047 | 0.091 to 1.216 |
| off_current_ua (en low) | 0.008 | 0.008 | 0.0002 | 0.007 |
| kick_shift_rise_ps, 1.5 ns after kick falls | 0.35 | 2.74 | -0.42 | -2.35 |
| kick_shift_fall_ps, 1.5 ns after kick falls | -0.66 | -2.86 | 1.07 | 1.76 |

In the bench's second run, en rises at 0.2 ns and kick falls at 1.5 ns, and the sine starts at the release while the common mode ramps from vss to 0.5 V over 1 ns. The shift is the edge's time against the same edge in the first run, which runs from the start. Standalone copies with more measuring points (`build/h2/kfin_CORNER`) show that the output stops switching for the first half nanosecond after the release at both ss corners and stays within 3.7 ps of its running edges from 1.5 ns on at every corner.

| Shift after kick falls, rise / fall, ps | 1.0 ns | 1.5 ns | 2.0 ns | 3.0 ns | 5.0 ns |
|---|---|---|---|---|---|
| ss_1v08_85c | 9.0 / -11.8 | 2.7 / -2.9 | 0.6 / -1.2 | -0.4 / -0.6 | -0.9 / -0.8 |
| ss_1v08_m40c | 6.4 / -4.0 | -0.4 / 1.1 | -1.7 / 1.4 | -1.7 / 0.9 | 0.8 / -1.7 |
| tt_1v20_27c | 5.8 / -9.2 | 0.3 / -0.7 | -0.9 / 0.3 | -1.2 / 0.5 | -1.3 / 0.7 |
| ff_1v32_m40c | 2.0 / -3.9 | -2.3 / 1.8 | -2.9 / 2.1 | -3.7 / 1.8 | -0.8 / 0.5 |

## Top width

Standalone copies of the final runs' decks with only the top changed (`build/h2/ftopW_CORNER`, the 64 um row from `build/h2/cell_CORNER`):

| Top | lag_max_ps ss 85 C | power_mw ss 85 C | lag_max_ps ss -40 C | lag_max_ps tt | power_mw tt |
|---|---|---|---|---|---|
| 48 um (ng=24) | 17.60 | 2.65 | 17.86 | 15.12 | 4.41 |
| 64 um (ng=32) | 18.95 | 2.78 | 19.14 | 16.59 | 4.60 |
| 96 um (ng=48) | 20.66 | 2.95 | 21.40 | 19.01 | 4.92 |

The 96 um top misses the row at both ss corners with this digitizer.

## Load on the tank

The fundamental of the current through the bench's 30 ohm gives the digitizer's input admittance at 10.75 GHz: 165 fF in parallel with 198 ohm at tt and 146 fF with 211 ohm at ss 85 C (`build/h2/cin_*`). The self-biased stand-in presented 61 fF and 792 ohm at tt on the same bench. The conductance comes mostly from the Miller current of the gate-drain capacitance, because the output lags its input by about 70 degrees. Each tank node thus carries about 100 fF more than with the stand-in, and the two digitizers add about 400 ohm differential across the tank. A 48/21 um variant with the same currents (`build/h2/M_*`) presented 130 fF and 266 ohm at tt and drew 4.35 mW, but lagged 19.5 ps at ss 85 C.
