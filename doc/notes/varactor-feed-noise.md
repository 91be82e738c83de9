# Varactor feed: noise and settling

The varactors follow their gate-to-channel voltage, that is v(varp) - v(vsd) on one side and v(varn) - v(vsd) on the other. Any noise or slow movement on varp, varn or vsd therefore moves the frequency just as vtune does. The tail_noise bench prints this voltage at 1 MHz with the tank held on vdd, split into the gate resistors R1 and R2, the bias (which reaches the varactors through vsd) and the vtune driver.

## Noise at 1 MHz

At tt, band 01, vtune 0.9 V:

| Source | Noise on v(varp) - v(vsd) at 1 MHz |
|---|---|
| R1 (20 kohm res_high_po) | 15.8 nV/rtHz |
| bias, through vsd | 11.6 nV/rtHz |
| vtune driver (bench, 1 kohm) | 3.5 nV/rtHz |
| total | 19.9 nV/rtHz |

Over the five corners the total runs from 16.9 (ff_cold) to 22.9 nV/rtHz (ff_hot), and vsd itself from 9.2 to 15.3 nV/rtHz. The vsd noise is the beta multiplier's own (the bias's M2, M3, R1 and M4), mirrored by M20 into R3 and filtered by about 30 pF of MIM in the bias and the core.

This is an estimate, not a simulation of phase noise. With a frequency sensitivity K, a noise density v at offset fm gives L(fm) = (K v)^2 / (2 fm^2). We measured K two ways at tt, band 01, vtune 0.9 V. The vtune_step bench gives -261 MHz/V across 0.8 to 1.0 V, and a small-signal resonance check gives -320 MHz/V per volt of vtune and +399 MHz/V per volt of vsd, so we take about 330 MHz/V for vsd in large signal. The two resistors are independent, so each side counts with K/2, while vsd moves both varactors together.

| Contributor | Estimate at 1 MHz |
|---|---|
| R1 and R2, 15.8 nV/rtHz each, K 261 MHz/V | about -114 dBc/Hz |
| vsd, 11.6 nV/rtHz, K about 330 MHz/V | about -111 dBc/Hz |
| both | about -109 dBc/Hz |

With the tail's own share (see the tail noise note, about -114 dBc/Hz) the estimate at tt lands at about -108 dBc/Hz, on the specification's limit before the tank and pair are counted, and the -114 dBc/Hz stretch is out of reach.

## Settling of vsd

vsd sits behind about 50 kohm (R3) and 30 pF, a time constant of about 2 us, and the varactor channels draw charge from it whenever their gate voltage moves. We checked two cases at tt with the tank held on vdd (no oscillation), reading vsd against its operating point of 0.308 V:

- After power-down, vsd starts from 0 V. It is 96 mV low 2 us after pd falls and 29 mV low after 4 us. At about 330 MHz/V the oscillator starts some 30 MHz low and drifts up for several microseconds, which no wake row sees.
- A 0.2 V step of vtune lifts vsd by 7.6 mV within 0.4 us, and it takes about 10 us to return. In the running oscillator (vtune_step with its record stretched to 6 us at an 8 ps step) the frequency is still 6.6 MHz from its final value 0.5 us after the step and settles within 1 MHz only after 3.2 us, where the time constant of R1 and R2 alone would allow about 0.4 us. This slow tail on every tuning step is a pole-zero doublet inside the synthesizer's loop.

## Suggested fix

- Drive vsd from a low impedance with low noise, for example an NMOS source follower of some tens of microamperes whose gate sits on an RC-filtered copy of the 0.3 V reference (1 Mohm and a few pF, bypassed during the wake window like Rf). Its output resistance of about 1 kohm against 30 pF gives a 30 ns time constant for the channel charge, and its own noise is a few nV/rtHz. A plain RC on vsd cannot serve both needs, because the charge of a tuning step calls for a low impedance and the noise calls for a high one. In particular, a larger series resistor that is bypassed only during the wake window fixes wake-up but makes the tail after every tuning step slower still.
- Tying the varactor source and drain to vss removes vsd altogether, but moves the C-V knee down by 0.3 V of vtune, so the bands would need to be re-centred.
- R1 and R2 at 20 kohm sit close to the worst value, 1/(2 pi f C) of about 38 kohm with the 4.2 pF on each varactor gate. About 2 kohm gives 5.7 nV/rtHz, moves the vtune pole from about 2 MHz to about 19 MHz, and loads the tank with about 8 kohm differential (3 % off Rp). 1 Mohm or more also gives about 5 nV/rtHz, but puts a pole near 40 kHz inside the synthesizer's loop.

A row on `tail_noise.varactor_noise_nv` of at most 6 nV/rtHz keeps this contributor near -120 dBc/Hz at K of 250 MHz/V.

## What was done

Three attempts were made at the 6 nV/rtHz row.

1. R1 and R2 went from 20 kohm to 2 kohm (W 1 um, L 5.5 um). Their part fell from 15.8 to 6.0 nV/rtHz at tt and the varactor total from 17.6 to 9.5 nV/rtHz. The start-up margin fell from 2.54 to 2.47 at ss_hot (tank_ac bench), because the resistors now load the tank a little.
2. vsd came from a low-impedance follower with a filtered gate (note on vsd settling), at 5.3 to 7 nV/rtHz of its own. With attempt 1 the total was 8.0 to 10.8 nV/rtHz over the corners (sign-off run), still over the row.
3. The varactor channel moved onto vss, which removed vsd, its follower and the follower's gate filter (the note on the tuning slope gives the other reason for it), and R1 and R2 went down to about 0.5 kohm (W 2 um, L 2 um). What is left is the feed resistor and the bench's own vtune driver (1 kohm behind 10 pF, about 4 nV/rtHz). `signoff sim signoff/tamedtank.toml tail_noise` at the five corners gave 4.28 (ss_cold) to 5.6 nV/rtHz (ss_hot), 5.0 at tt, of which the feed resistor is 2.9 nV/rtHz at tt. The row is met.

The lower feed resistance loads the tank with about 2 kohm differential, so at tt Rp in code 01 fell from 252 to 232 ohm and the least start-up margin over the corners from 2.46 to 2.30 (ss_hot, tank_ac bench).
