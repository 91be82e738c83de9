# vsd noise

vsd was first 5 uA from the PMOS mirror into 60 kohm, filtered only by the core's 20 pF, and had 19 nV/rtHz at 1 MHz at tt.
With Kvco near 150 MHz/V that alone is about -114 dBc/Hz at 1 MHz, the stretch goal of the whole oscillator.
The mirror's current noise times 60 kohm dominates; the resistor's own noise is about a quarter of it.
A 20 pF MIM in bias at vsd halves the noise at 1 MHz to 9.6 nV/rtHz at tt and 11.6 at ff_hot (about -120 dBc/Hz).
The cost is settling: after a long power-down vsd starts from 0 V and reaches 1 % of its value 7.5 to 11 us after pd falls, with a time constant of 2.4 us.
