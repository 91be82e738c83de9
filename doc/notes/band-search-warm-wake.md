# Band search with a warm wake

Four failures came up while the calibration, the stored edges and the flags were added.

## err at the ends of the coverage

The first cut raised err whenever the best code's score was below zero, that is when the target lay outside the reach that the ratios give. In the drift cases of the testbench, ss_hot lost 2.504 GHz and ff_cold lost 2.500 to 2.504 GHz to err after a calibration 0.36 % low. Code 00's high ratio is taken at its least favourable corner, so the reach that it gives ends 0.9 to 2.4 % below code 00's real top on the model's tables, and 2.504 GHz lies only 0.34 % (ss_hot) and 0.19 % (ff_cold) inside it. The drift and the hold error moved the count by more than that. err now needs the target more than 0.39 % (1/256 of the target) outside the best code's reach. Where no code reaches 2.20 or 2.70 GHz, they lie 1.6 % or more outside every band on the model's tables, so they still raise it. A target above about 2.52 GHz can raise err at ss_hot and ff_cold although code 00 reaches it, which no channel of the specification does.

## overrun across the crossing

The first flow run of the larger logic missed the 4 ns bound of the fdiv-to-clk crossing by 0.88 ns. The overrun flag went straight into the sequencer's decision, which fanned out to the enables of the two product registers. The flag is now copied into a clk flop together with the count, and the decision reads the copy at the end of the scaling.

## Saturating counter again

With the crossing fixed, setup at the slow corner missed by 0.20 ns on the fdiv counter. The counter had been made to saturate at all ones to catch overflow, which put the all-ones compare in front of every bit's enable, as in the first flow runs of the band search (note on the band search in the stock flow). It wrapped again, with the all-ones compare setting overrun beside the increment, and the flow then gave setup slack 0.312 ns and hold slack 0.081 ns.

## The all-ones compare on the carry chain

After pd was made to gate hold, done and err instead of clearing the sequencer, the next flow run missed setup by 0.15 ns, now on overrun's input. Synthesis had built the all-ones compare from the incrementer's own carry chain, so it was as slow as the increment. A wrap is now seen one fdiv cycle late, as the counter's top bit falling, which needs two flops and no chain. The bench checks it with a calibration whose fdiv runs 1.8 times too fast, which wraps the counter while clk still runs.

The last standalone run (`python3 scripts/band_flow.py`), with band also kept still during a selection, gives setup slack 0.268 ns and hold slack 0.054 ns over both corners, no routing violation, and no unknown output in the reset test on the routed netlist. The setup path is the counter's increment at 200 MHz, as before. The cells take 28,537 um^2, 50 % of the core, against 39 % before.
