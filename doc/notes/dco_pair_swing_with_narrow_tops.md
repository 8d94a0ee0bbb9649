# dco_pair: differential swing below 0.6 V with 32 um tops

With 32 um tops the states bench at typical gave a smallest differential amplitude of 0.552 V peak, below the specification's 0.6 V, because the top's on-resistance (about 60 ohm) drops a large share of the supply while the PMOS pair conducts. Narrowing the tops had been tried to cut the gate load of the digitizers and so their lag, but it gained only 1.2 ps. The tops were restored to 48 um (about 40 ohm), which gave 0.662 V at typical in the states bench.
