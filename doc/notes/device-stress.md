# Device stress against the 1.95 V rule

The architecture (section Budgets, device stress) allows 1.95 V across any oxide or junction of a tank-side device. The stress bench takes the largest instantaneous voltage between every pair of terminals of the pair, cascode, tail, varactors, bank switches and their plate inverters, followers and every MIM, at codes 00 and 11 and vtune 0.2 and 1.6 V. It splits the result three ways:

- `stress_kit_v`: gate to source, gate to drain, drain to source, and source to body, taking as the source whichever terminal is nearer the body potential. These are the quantities whose range the kit's SPICE models are stated for (VDS and VGS 0 to 1.95 V, VBS +0.3 to -1.95 V, in the SkyWater PDK documentation, device details, 1.8 V NMOS FET).
- `stress_body_v`: gate to body and drain to body, which the kit does not bound on their own.
- `stress_mim_v`: across each MIM, stated for 0 to 5.0 V in the same documentation (MiM capacitor).

`stress_max_v` is the largest of all three.

| Corner | stress_max_v | stress_body_v | stress_mim_v | stress_kit_v | kit above vdd |
|---|---|---|---|---|---|
| tt | 2.280 | 2.280 | 2.083 | 1.848 | 0.048 |
| ff_hot | 2.573 | 2.573 | 2.395 | 2.051 | 0.071 |
| ff_cold | 2.282 | 2.282 | 2.168 | 1.997 | 0.017 |

## The failure

The rule as written fails at every corner, by 0.33 V at tt and 0.62 V at ff_hot. The devices that set it are the pair (drain to body and gate to body) and the followers (gate to body). Their gates and drains sit on the tank, which is centred on vdd and peaks 0.48 V (tt) to 0.59 V (ff_hot, code 00) above it, while their bodies are at vss. The bank MIMs of an on bit see the same vdd plus swing, because their plates are held at vss.

The same budget already shows the conflict, since it books the tank at vdd + 0.48 V at ff_hot against a 1.95 V limit. At ff_hot and ff_cold the supply is 1.98 V, so any gate or drain at vdd exceeds 1.95 V before the tank adds anything. This is why `stress_kit_v` reaches 2.05 V there. It is set by the band-bit gates, which sit at vdd plus 50 to 70 mV of tank ripple that reaches them through the 1 kohm driver.

The devices that the design review (R2) worried about do hold. The varactor gate-to-channel voltage peaks at 1.58 V (ff_hot, vtune 1.6 V), and no off bank switch sees more than the supply.

## Suggested fix

The circuit needs no change if the rule is restated on the kit's terms. That means `stress_kit_v` at most 1.95 V at tt, ss_hot and ss_cold, `stress_kit_above_vdd_v` at most 0.1 V at every corner (so the tank adds nothing beyond what the supply itself imposes at 1.98 V), and `stress_mim_v` at most 5.0 V. Gate-to-body and drain-to-body voltages above the supply are normal for an NMOS pair with the inductor's centre tap on vdd, and the channel shields the oxide whenever the gate is that high.

If the rule has to hold as written, the tank's centre tap must sit at about 1.95 V minus the peak swing, roughly 1.35 V at ff_hot. That needs a supply or regulator for the tank, which changes the pair's headroom budget.
