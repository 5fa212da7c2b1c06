# zetherm mc: 50 x sg13g2_inv_1, mos_tt_mismatch (tt), 25 C

samples 50, seed 1, variation Mismatch, supplies [0.18, 0.21, 0.25] V

Worst case: delay = quantile Phi(3) = 99.865% of the max of p lognormal chain delays (sigma multiple z in ln t); leakage = p mu + 3 sqrt(p) sigma of chain leakage. A_stat interval: 95% bootstrap (2000 resamples of dies).

## Per supply

| Vdd (V) | t_d,nom (s) | delay mean (s) | sigma/mean | stage delay mean (s) | stage sigma/mean | I_chain,nom (pA) | leak mean (pA) | leak sigma/mean |
|---|---|---|---|---|---|---|---|---|
| 0.18 | 5.7685e-5 | 5.6194e-5 | 0.0550 | 1.1239e-6 | 0.2910 | 560.426 | 572.938 | 0.0279 |
| 0.21 | 2.9376e-5 | 2.8891e-5 | 0.0547 | 5.7783e-7 | 0.2517 | 581.370 | 594.243 | 0.0278 |
| 0.25 | 1.1472e-5 | 1.1534e-5 | 0.0546 | 2.3068e-7 | 0.2280 | 610.809 | 624.418 | 0.0280 |

## A_stat

| Vdd (V) | p | N | z (delay) | t_dly / t_d,nom | I_leak,M / (N I_leak0) | A_stat | 95% interval |
|---|---|---|---|---|---|---|---|
| 0.18 | 1 | 50 | 3.000 | 1.1477 | 1.1078 | 1.2714 | 1.2200 - 1.3156 |
| 0.21 | 1 | 50 | 3.000 | 1.1577 | 1.1075 | 1.2821 | 1.2300 - 1.3266 |
| 0.25 | 1 | 50 | 3.000 | 1.1832 | 1.1080 | 1.3110 | 1.2577 - 1.3566 |

## Sigma/mean of delay against logic depth n (first n stages)

| n | 0.18 V | 0.21 V | 0.25 V |
|---|---|---|---|
| 1 | 0.2334 | 0.2237 | 0.2154 |
| 2 | 0.1880 | 0.1898 | 0.1920 |
| 5 | 0.1379 | 0.1371 | 0.1371 |
| 10 | 0.0961 | 0.0956 | 0.0958 |
| 20 | 0.0848 | 0.0845 | 0.0845 |
| 50 | 0.0550 | 0.0547 | 0.0546 |

## Vmin,stat (alpha = 1, n = 50)

Model of `energy chain --quick` at 25 C: C_S 5.4938e-15 F, K = 2 eta n 136.1, m 1.4803. Nominal Vmin (A_stat = 1): **207.7 mV**.

| p | A_stat from Vdd (V) | A_stat | Vmin with it (mV) |
|---|---|---|---|
| 1 | 0.18 | 1.2714 | 220.3 |
| 1 | 0.21 | 1.2821 | 220.8 |
| 1 | 0.25 | 1.3110 | 221.9 |

| p | Vmin,stat fixed point (mV) | A_stat there | from the 95% ends of A_stat (mV) | Vmin,stat - Vmin (mV) |
|---|---|---|---|---|
| 1 | 221.1 | 1.2901 | 218.9 .. 222.9 | +13.4 |
