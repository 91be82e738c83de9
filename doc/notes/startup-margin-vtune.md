# Start-up margin over vtune

Row startup_margin was read at vtune 0.9 V only, on each band code.
The varactors move the tank's loss and its resonance with vtune, so another point could hold less margin unseen.
The tank_ac bench now reads every band code at vtune 0.2, 0.9 and 1.6 V, prints each point as `startup_margin_CODE_VTUNEmv`, and takes the least over all twelve.

`signoff sim signoff/tamedtank.toml tank_ac --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` on revision 7d2c6cf, least over the codes at each vtune:

| Corner | vtune 0.2 V | vtune 0.9 V | vtune 1.6 V | Least point |
|---|---|---|---|---|
| tt | 2.697 | 2.743 | 2.739 | code 11, 0.2 V |
| ss_hot | 2.181 | 2.193 | 2.189 | code 11, 0.2 V |
| ss_cold | 3.217 | 3.358 | 3.357 | code 11, 0.2 V |
| ff_hot | 3.157 | 3.234 | 3.234 | code 11, 0.2 V |
| ff_cold | 2.634 | 2.644 | 2.639 | code 11, 0.2 V |

The least point is code 11 at vtune 0.2 V at every corner, and the row's figure is 2.181 at ss_hot, against 2.193 at vtune 0.9 V alone (limit 2).
Code 11 is always the least, and within a code the margin moves by at most 6 % over vtune (ss_cold, code 00).
