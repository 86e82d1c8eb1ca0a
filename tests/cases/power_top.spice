* made-up top for the supply split in tests/test_convert.py
.subckt other a avdd avss
R1 a avdd 1k
.ends other
.subckt poiram_top in out clk avdd avss dvdd dvss
* shifter with its pins over two lines
xls_clk clk clk_a clk_a_b dvdd dvss
+ avdd avss poiram_ls_up
xamp in out clk_a avdd avss amp ; amplifier
xdown out comp dvdd dvss avss poiram_ls_down
xbias nbias AVDD avss poiram_bias w=2u
.ends poiram_top
