# Band search in the stock flow

The first flow run stopped in global placement with GPL-0301 (utilization 109 %). Synthesis gave about 19,600 um^2 of cells, mostly the margin arithmetic, against a core of 140 um square. The die is now 260 um square with a core of 240 um, so the cells take about a third of it.

The second run routed cleanly but missed setup by 0.072 ns at the slow corner (ss, 100 C, 1.60 V, 5 % derate) on the fdiv counter, whose 200 MHz clock leaves 5 ns. The counter saturated at all ones, and that 13-input compare sat in front of the increment. It cannot overflow (6,400 counts at 200 MHz over a window, against 8,191), so the saturation was dropped. The two products of the count with the reach ratios were made serial, one ratio bit a clk cycle, which costs 16 cycles of 31 ns per window.

The run of that logic (`python3 scripts/band_flow.py`) gave setup slack 0.137 ns and hold slack 0.031 ns over both corners, no routing violation, and no unknown output in the reset test on the routed netlist.
