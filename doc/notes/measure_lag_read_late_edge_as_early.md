# measure: a late digitizer edge read as early

The lag measure paired every digitizer edge with the nearest intended tank crossing. An edge more than half a period late is then nearer the next crossing and reads as a negative lag, which passes the 20 ps row. On generated waveforms at 10.7 GHz a 60 ps lag read -33 ps, and a follower in place of the inverter, switching 10 ps after the crossing of the wrong polarity, read -37 ps. The measurement's own swapped-edge test expected that wrong answer.

Each lag now counts from the last intended crossing before the edge. An edge is taken as early only when it lies within a quarter of the local period (the spacing of the two intended crossings around it) before the next crossing. A slow or inverted digitizer therefore reads late and fails the row, while an edge 5 ps early still reads -5 ps. The tests cover lags of 10 and 50 ps on the two edges in both orders, a follower at 10.7 GHz, a 5 ps early edge, the quarter-period boundary, and a states record with one gate edge 50 ps late.

The states bench (gate_lag) and the digitizer bench share this measure. The two rules agree on every edge that lies from a quarter period early to half a period late. The lags recorded before the change were taken under the old rule and have not been run again.
