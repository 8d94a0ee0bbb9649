# dco_ctrl harness: clock-to-output delay moved with the time step

At ss_1v08_m40c the ctrl bench gave a fall delay of 135 ps with a 20 ps maximum step, 127 ps with 10 ps and 119 ps with 5 ps. The adc bridge on clk switches on the first accepted time point past its threshold, and a pulse source has breakpoints only at the ends of its 50 ps edge, so the digital clock was late by up to one time step. The clock source is now a repeating PWL with a point at mid-rail on each edge. The rise and fall delays at 20 ps and 5 ps steps then agree within 0.5 ps (113.8 and 119.4 ps against 113.4 and 119.0 ps). A bench that carries the harness with a slower clock edge should give its clock the same breakpoint.
