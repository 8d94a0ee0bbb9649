# dco_core: the trim cap sized on the extracted core

With the drawn core in the benches, cover_high fell below its row at ss_1v08_85c (10.067 GHz on the first drawing with the 14.8 um trim, note "dco_core: the extracted core counts shared junctions twice, and its wiring lowers the tuning range"). The tank wiring is fixed capacitance like the trim cap, so the trim was sized on the extracted core. dco_top now carries 10 fF a node on tp and tn for the route to the inductor and the buffer, and the core's own wire estimates are gone, so that estimate was in place before the trim was sized.

Each trim was tried by changing the trim device in the merged extracted netlist and in a copy of the schematic together, with the tuning bench at the four corners (`signoff sim`, build/trim). The margins are cover_high at the slower ss corner over 10.4 GHz and 9.6 GHz over cover_low at ff.

| Drawing | Trim | f_max at ss_1v08_85c, GHz | f_min at ff_1v32_m40c, GHz | Margins | range_overlap at ss_1v08_85c |
|---|---|---|---|---|---|
| first drawing | 14.8 um, 329 fF | 10.067 | 9.213 | -3.2% / 4.2% | 1.64 steps |
| first drawing | 12.8 um, 246 fF | 10.529 | 9.497 | 1.24% / 1.09% | 1.68 steps |
| digitizers against their tops, 48 um tops | 12.9 um, 250 fF | 10.518 | 9.495 | 1.13% / 1.11% | 1.69 steps |

The trim is 12.9 um (250 fF differential), drawn in layout/dco_core.py (TRIM_W) and in cells/dco_core.spice. The margins are now about equal. Their sum, 2.2%, is what the tank's ratio of highest to lowest frequency leaves over the bands and the spread from ss to ff. It falls when the loop holds a lower amplitude at ff, because the frequency moves by about -360 MHz per volt of amplitude there (states bench at ff_1v32_m40c with amp_low held high, build/exp/lowamp_ff: 0.965 to 0.872 V moved b0_c00 from 9.498 to 9.532 GHz).
