# Window too long

The first window was 1.74 us at tt instead of 1.2 us, because the Schmitt stage on Cd tripped at 1.28 V.
Its feedback NMOS (W 0.42 um, L 0.5 um) held the middle node of the input stack up against input devices of the same width.
The feedback NMOS is now L 4 um and the two input NMOS W 1.25 um, which puts the upper trip near 0.9 V and the window at 1.20 us at tt (0.79 us at ff_hot, 1.85 us at ff_cold).
