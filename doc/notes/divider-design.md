# Divider

The divider is a chain of four 2/3 cells of the modular kind. Each cell holds two positive-edge
TSPC flops: a prescaler flop whose state is the cell output and an end-of-cycle flop whose output
is the mod signal to the previous cell. The logic is folded into the first stage of each flop, so
no static gate sits in the clock path. With its mod input high and its P bit set, a cell holds its
output low for one extra input period, which swallows one period of its own input clock.

| E | active cells | N |
|---|---|---|
| low | 0, 1, 2 | 8 + 4·P2 + 2·P1 + P0 |
| high | 0 to 3 | 16 + 8·P3 + 4·P2 + 2·P1 + P0 |

With E low the last cell is held in reset and cell 2 sees a constant mod input. FB is the mod output
of cell 0 through two inverters, so its rising edge follows a CLK rising edge by one flop delay and
it stays high for one CLK period. RESETB low forces every flop output node high through a PMOS and
opens the output pull-down, so all cell outputs and FB are low and stay low without a clock.

Each flop output has a weak keeper from its static inverter. Cell 0 is sized for 1 GHz at
ss_1v71_n40, and the later cells are near minimum.

## Results

Testbench divider (schematic): CLK at 800 MHz from an inverter like the output buffer's last
stage with 230 fF on the clock, FB loaded by 12 fF and an inverter. The ratio is four FB periods
over the CLK periods in the same window. Current is the divider's own supply only.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| ratio at N = 11 | 11.000 | 11.000 | 11.000 |
| ratio at N = 13 | 13.000 | 13.000 | 13.000 |
| ratio at N = 16 | 16.000 | 16.000 | 16.000 |
| supply current at N = 16 (µA) | 75 | 68 | 98 |
| power at N = 16 (mW) | 0.14 | 0.12 | 0.18 |
| FB during reset (V) | 0.0001 | 0.0001 | 0.0002 |

Scratch runs outside the testbench (schematic) also divided correctly at N = 8, 11, 14, 15 and 16
with CLK at 1.0 and 1.25 GHz at ss_1v71_n40, at 1.43 GHz and 200 MHz at ff_1v89_105, and at
550 MHz at both corners.
