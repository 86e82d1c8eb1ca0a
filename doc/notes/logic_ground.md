# Logic ground of the level shifters

## Failure

`poiram_ls_up` returned its DVDD input inverter to `avss`, and `poiram_ls_down` its NMOS, although the macro has a `dvss` port. The logic's ground current and any offset between the two grounds then had no path of their own, and no bench could hold `dvss` apart from `avss`.

## Fix

- `poiram_ls_up` is `in out out_b dvdd dvss avdd avss`. Its input inverter's NMOS has its source on `dvss` and its body on the substrate, `avss`. The clock shifter `poiram_ls_clk` (`in out_b dvdd dvss avdd avss`) is built the same way.
- `poiram_ls_down` is `in out dvdd dvss avss`. Its NMOS has its source on `dvss` and its body on `avss`, because the body of an hv NMOS is the substrate, which is `avss`. The plan's Blocks table lists `in out dvdd dvss`, and the extra port only names that body.
- `poiram_top` brings every shifter's `dvss` to the macro's `dvss`.
- Every bench supplies DVDD from `dvss` and ties `dvss` to ground through 1 Ohm, so that the two grounds are separate nodes with a real impedance between them. The clock and control sources of `comp_polarity` and `ls_up_crossing` are referred to `dvss`, and their thresholds are the middle of DVDD and `dvss`.

## Runs with the grounds apart

`comp_polarity` and `ls_up_crossing` have a parameter `dvss_shift`, the voltage of `dvss` above `avss` (through the same 1 Ohm). Runs at slow, schematic:

| run | `dvss_shift` | clock shifter delay | clock duty (latch evaluating) | control shifter delay | latch clock edge to `comp` | wrong decisions |
|---|---|---|---|---|---|---|
| `ls_up_crossing --corner slow` | 0 | 1.04 ns | 53.3% | 1.41 ns | | |
| `ls_up_crossing --corner slow --at dvss_shift=0.05` | +50 mV | 0.93 ns | 52.6% | 1.31 ns | | |
| `ls_up_crossing --corner slow --at dvss_shift=-0.05` | -50 mV | 1.25 ns | 54.3% | 1.59 ns | | |
| `comp_polarity --corner slow` | 0 | | | | 2.04 ns | 0 |
| `comp_polarity --corner slow --at dvss_shift=0.05` | +50 mV | | | | 1.94 ns | 0 |
| `comp_polarity --corner slow --at dvss_shift=-0.05` | -50 mV | | | | 2.19 ns | 0 |

With `dvss` raised, the logic high on the shifter's input gate sits 50 mV further above `avss`, so the pull-down on `avss` is stronger and the shifter is faster. With `dvss` lowered it is slower. Every figure stays within the rows `clock_shifter_delay` (2.5 ns), `clock_shifter_duty` (40 to 60%), `control_shifter_delay` (2.5 ns) and `latch_delay` (4.5 ns).
