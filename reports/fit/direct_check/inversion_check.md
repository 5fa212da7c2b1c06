| cell | arc | table | figure | fit | direct sweep | verdict |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y combinational | cell_rise | dD/dT = 0 | 1.1531 V ± 0.0923 | 1.1787 V | IN (-25.6 mV against ± 92.3 mV) |
| sg13g2_inv_1 | A->Y combinational | cell_rise | crossing | 1.2043 V ± 0.0709 | 1.2365 V | IN (-32.2 mV against ± 70.9 mV) |
| sg13g2_inv_1 | A->Y combinational | cell_fall | dD/dT = 0 | 1.1852 V ± 0.1366 | 1.2711 V | IN (-85.9 mV against ± 136.6 mV) |
| sg13g2_inv_1 | A->Y combinational | cell_fall | crossing | 1.2117 V ± 0.0525 | 1.2433 V | IN (-31.5 mV against ± 52.5 mV) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | dD/dT = 0 | 1.2165 V ± 0.0326 | 1.2291 V | IN (-12.7 mV against ± 32.6 mV) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | crossing | 1.2298 V ± 0.0235 | 1.2367 V | IN (-6.9 mV against ± 23.5 mV) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | dD/dT = 0 | 1.2108 V ± 0.0376 | 1.2126 V | IN (-1.8 mV against ± 37.6 mV) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | crossing | 1.1976 V ± 0.0256 | 1.1986 V | IN (-0.9 mV against ± 25.6 mV) |
