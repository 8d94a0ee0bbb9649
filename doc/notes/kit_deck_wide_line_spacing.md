# kit DRC deck: wide-line spacing is not checked between two wide lines

The project's rule script (layout/check_rules.py) measures LU.b and the wide-line spacing rules of SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and 7.2.2) because the kit's KLayout deck checks them only in part. A small layout with one case of each rule (build/h1/rules/kitcompare.gds, written by a script) was run through the kit's run_drc.py on one thread with the tables latchup, metal1, metaln and topmetal2, and through the rule script:

| Case | Kit deck | Rule script |
|---|---|---|
| Metal1, 0.5 um line beside a 0.16 um line, 0.2 um apart over 2 um (M1.e) | 1 error | fails M1.e |
| Metal2, two 11 um lines 0.5 um apart over 12 um (M2.f, 0.6 um) | no error | fails M2.f |

The deck measures each metal against the wide parts of the same metal, so the edges of a wide line shield it from another wide line, and only a wide line beside a narrow one is found. Its LU.b check likewise flags only N+ areas with no tie anywhere near, where the rule asks that every part of the area lie within 20 um of a tie, so a long strip that starts beside a tie passes the deck. Its messages also print half of each width limit (for example 0.15 um for M1.e).

The rule script is therefore the check of record for these rules on the drawn core, next to the kit deck's zero errors. Its tests (tests/test_check_rules.py) break each rule once, with two wide lines and with wide beside narrow, and place cases just inside each limit.
