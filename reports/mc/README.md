# Monte Carlo of the 50-stage chain (issue 8): A_stat and Vmin,stat, tt 25 C

Produced by `zetherm mc` (method and the kit's variation model: README, section "zetherm mc").
Every number below comes from our own ngspice runs on `mos_tt_mismatch` (per-device agauss of
w, l, delvto, factuo), the nominal reference from `mos_tt`, the energy model (C_S, eta, m) from
`energy chain --quick` at 25 C. Full reports, per-sample CSV and plots are under `out/mc/`
(not committed). 25 C lies inside the models' -40..125 C range: nothing extrapolated.

Worst case: t_dly = 99.865% (= Phi(3)) quantile of the largest of p lognormal chain delays
(z = 3.00 for p = 1, 4.20 for p = 100, in sigma of ln t_d); I_leak,M = p mu_L + 3 sqrt(p)
sigma_L of chain leakage (input low, before the edge). A_stat = I_leak,M t_dly / (N I_leak0
t_d,nom), N = 50 p. Intervals: 95% bootstrap over dies (2000 resamples).

## A_stat: 200 samples (seed 1) against 50 samples (seed 2, independent dies)

| Vdd (V) | p | A_stat, 200 | 95% | A_stat, 50 | 95% |
|---|---|---|---|---|---|
| 0.18 | 1 | 1.2746 | 1.248 - 1.301 | 1.2641 | 1.220 - 1.300 |
| 0.21 | 1 | 1.2857 | 1.258 - 1.312 | 1.2737 | 1.230 - 1.310 |
| 0.25 | 1 | 1.3149 | 1.287 - 1.342 | 1.3014 | 1.256 - 1.338 |
| 0.21 | 100 | 1.2718 | 1.242 - 1.301 | 1.2562 | 1.206 - 1.297 |

Each run's A_stat lies inside the other's 95% interval. Parts at 0.21 V, p = 1 (200 samples):
t_dly / t_d,nom 1.157, I_leak,M / (N I_leak0) 1.112; mean leakage is 2.3% above nominal and
mean delay 1.2% below it (the kit's mismatch is not centred on the nominal device).

## Vmin,stat against nominal Vmin (alpha = 1, n = 50)

Model: C_S 5.494 fF, K = 2 eta n = 136.1, m 1.480. Nominal Vmin (A_stat = 1) **207.7 mV**
(the full `energy chain` sweep gave 207.9 mV). Vmin,stat is the fixed point V = Vmin(A_stat(V)):

| run | p | Vmin,stat (mV) | A_stat there | with A_stat at its 95% ends (mV) | Vmin,stat - Vmin |
|---|---|---|---|---|---|
| 200 samples, seed 1 | 1 | **221.2** | 1.294 | 220.1 .. 222.3 | +13.5 mV |
| 200 samples, seed 1 | 100 | 220.7 | 1.279 | 219.4 .. 221.9 | +12.9 mV |
| 50 samples, seed 2 | 1 | 220.7 | 1.281 | 218.9 .. 222.2 | +13.0 mV |
| 50 samples, seed 2 | 100 | 220.0 | 1.263 | 217.8 .. 221.7 | +12.3 mV |

Vmin,stat lies above the nominal Vmin, as the paper finds. The shift is small because, with
n = 50, sigma/mean of the chain delay is only about 5% and A_stat about 1.3; with
E ~ V^2 (1 + K A exp(-V/(m v_T))) the root moves by about m v_T ln A_stat ~ 10-14 mV.

## Sigma/mean of delay against logic depth n and Vdd (50 samples, seed 2)

Delay through the first n stages of the chain (stage 1 driven by two driver inverters):

| n | 0.18 V | 0.21 V | 0.25 V | 0.4 V | 0.6 V | 1.2 V |
|---|---|---|---|---|---|---|
| 1 | 0.234 | 0.224 | 0.215 | 0.174 | 0.078 | 0.029 |
| 2 | 0.205 | 0.205 | 0.204 | 0.179 | 0.075 | 0.025 |
| 5 | 0.154 | 0.151 | 0.150 | 0.130 | 0.051 | 0.018 |
| 10 | 0.115 | 0.114 | 0.113 | 0.099 | 0.038 | 0.012 |
| 20 | 0.071 | 0.071 | 0.070 | 0.062 | 0.024 | 0.008 |
| 50 | 0.049 | 0.049 | 0.048 | 0.042 | 0.016 | 0.0045 |

The 200-sample run (0.18 / 0.21 / 0.25 V) gives at n = 1, 10, 50: 0.257 / 0.246 / 0.236,
0.099, 0.053. In subthreshold the relative spread hardly depends on Vdd (delay ~
exp(-dV_th/(m v_T)), independent of supply); it falls 10x from 0.4 V to 1.2 V. Averaging over
depth is weaker than 1/sqrt(n) (0.23 at n = 1 to 0.049 at n = 50, against 0.033 for
independent stages): a rising and a falling stage share the same input-edge shape.
Leakage sigma/mean of the whole chain: 2.8% at 0.18-0.6 V, 1.8% at 1.2 V.

![sigma/mean of delay against logic depth, per Vdd](cv_depth_vdd.svg)

## Cost and determinism

- 200 samples at one supply (0.2 V, 20 decks of 10 samples, no model): **207 s wall** with 3
  ngspice processes on cores 2-7 (`taskset -c 2-7 --jobs 3`), 459 s ngspice CPU (2.3 s per
  sample). The issue's 8-core figure was not measured (cores 0-1 were reserved); at 8
  processes the CPU figure would put it near 60-70 s.
- 200 samples at three supplies plus the model: 595 s wall (Monte Carlo 456 s, energy chain
  --quick 134 s), 3 processes.
- Same seed: two runs of `--samples 50 --seed 1 --vdd 0.21 --no-vmin` in empty caches (with
  `--jobs 2` and `--jobs 3`; 59 s and 51 s wall) wrote byte-identical report, CSV and SVG
  (report md5 44348b24...). The first 50 samples of a 200-sample seed-1 run were
  byte-identical to a separate 50-sample seed-1 run, and sample 0 of seed 1 at 0.21 V is the
  same die (same leakage and delays to the last digit) in a 1-supply and a 3-supply run. The
  two samples of the unit test's deck differ; seeds 1 and 2 give different samples.
- Timings go to `<stem>_times.txt` and stdout, not into the report, so that it repeats.
