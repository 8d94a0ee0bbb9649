# measure: resolution of the 1.25 ns tuning window

The tuning bench holds each of its 32 states for 2.25 ns. After each code step it waits 1.0 ns for the amplitude loop, then measures the frequency over the remaining 1.25 ns, which holds about 11 cycles at 9.3 GHz. The wait, the window and the first state's start are .param values at the top of benches/tuning.sp, and the post line in signoff/dco.toml must give the same numbers (start 21 ns, hold 2.25 ns, settle 1.0 ns).

The window has to resolve a tenth of the smallest fine step, 44 MHz at 9.3 GHz, so 4.4 MHz. The test test_short_window_resolves_tenth_step writes all 32 states with a 4.4 MHz step between codes 0 and 1 of the low band, on seeded random time steps of 1 to 3 ps. After each code step the amplitude relaxes by 0.1 V with a 1 ns time constant, under a 5 mV differential offset that turns the moving amplitude into moving zero crossings. Every frequency must lie within 0.44 MHz of its value and the 4.4 MHz step must read 4.4 MHz within 0.44 MHz. With seeds 1 to 10 (the test keeps seeds 1 to 3) the worst frequency error was 0.08 MHz, so the window resolves the tenth of a step with a margin of more than 50.

The test does not cover the frequency's own pull by the amplitude (about -460 MHz per volt), which is a property of the circuit and is what the 1.0 ns wait is for. The wait will be set from the amplitude loop's measured settling. Note that ngspice places the tank benches' samples at 1 ps at most (.tran 1p), finer than the test's grid.
