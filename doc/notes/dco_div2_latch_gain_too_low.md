# dco_div2: no division at typical with the first latch sizing

The first dco_div2 had 12 um data pairs, 8 um cross-coupled pairs and 230 ohm loads. At tt_1v20_27c it did not divide: a 23 mV kick on divp decayed within a few clock periods, and divp and divn stayed equal to within 1e-14 V. The cross-coupled pair ran at about 0.4 mA a device, where a 0.13 um lv device gives only about 7 gm/I per volt, so its gain with 230 ohm was close to 1 and neither latch regenerated. The pairs were widened to 20 um (data) and 16 um (cross-coupled) for a lower current density, and the loads were raised to 300 ohm, after which the divider divided at typical. The loads were raised again later (see the hot-corner note).
