# Energy side (issue 7): minimum-energy supply, tt

Produced by `zetherm energy chain` (tt; -40, 25, 125 C) and `zetherm energy ffbank`. Every number
comes from this project's own ngspice decks (`templates/energy_*.sp`); full tables, CSV and
plots go to `out/energy/` (not committed). Method, in short:

- Chain: 50 x sg13g2_inv_1, one rising edge, drivers and load on their own supply. Supply current
  integrated with gear, max step window/1000 halved until two integrals agree within 1e-3 (all
  points converged at window/2000; largest last change 5.5e-4). E_leak = Vdd I_static t_d,
  E_active = window energy less static part; at activity alpha, E = alpha E_active + E_leak.
- Model (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 14, the subthreshold design overview, Sec. II, eq. 2-3): E = alpha n C_S/2 Vdd^2 (1 + 2 eta n_eff exp(-Vdd/(m v_T))),
  n_eff = n/alpha; Vmin = root of dE/dVdd = 0 (Brent). Sweep Vmin: vertex of a parabola through
  the refined points (2.5 mV steps) within 10 mV of the lowest.
- eta: t_p = eta C_S Vdd / I_on fitted through the origin over 0.15-0.40 V (C_S = 2 E_active/(n Vdd^2),
  I_on from DC on the inverter's own devices). m: ln I(V_gs) at |V_ds| = 0.25 V, 0-0.30 V.
- Integral check: a ramp charging 1 fF through 10 kohm, same method: 5.55438e-16 J against the
  closed form 5.55443e-16 J (-8.7e-6).

## Chain: Vmin

| T (C) | alpha | n_eff | model (mV) | sweep (mV) | model - sweep (mV) |
|---|---|---|---|---|---|
| -40 | 1 | 50 | 173.8 | 180.4 | -6.6 |
| -40 | 0.1 | 500 | 265.3 | 274.1 | -8.8 |
| -40 | 0.01 | 5000 | 348.6 | 358.5 | -9.8 |
| 25 | 1 | 50 | 207.9 | 207.9 | +0.1 |
| 25 | 0.1 | 500 | 318.7 | 318.1 | +0.6 |
| 25 | 0.01 | 5000 | 419.5 | 416.4 | +3.1 |
| 125 | 1 | 50 | 268.5 | 265.9 | +2.6 |
| 125 | 0.1 | 500 | 414.2 | 405.2 | +9.1 |
| 125 | 0.01 | 5000 | 546.5 | 570.1 | -23.6 |

The probe's "minimum near 0.20 V at tt 25 C" is reproduced: 207.9 mV (9.37 fJ per operation).
At 125 C, alpha = 0.01 the minimum (0.57 V) lies above the inverter's threshold, where the
subthreshold model no longer holds: the model's energy there is 0.50 fJ against 0.85 fJ simulated.

## Fitted parameters (chain)

| T (C) | eta | rms / max resid. | eta within 10% | m | rms / max resid. (ln I) | m within 10% |
|---|---|---|---|---|---|---|
| -40 | 1.416 | 1.7% / 3.4% | 0.15-0.50 V | 1.568 | 0.052 / 0.192 | 0.035-0.44 V |
| 25 | 1.366 | 1.5% / 2.8% | 0.15-0.50 V | 1.480 | 0.010 / 0.029 | 0.005-0.39 V |
| 125 | 1.290 | 2.6% / 6.6% | 0.15-0.40 V | 1.453 | 0.008 / 0.029 | 0.005-0.315 V |

eta rises from 1.33 (0.15 V) to 1.39 (0.35 V) and falls to 0.96 at 1.2 V (25 C). m (mean of the
two devices' currents): nmos 1.43, pmos 1.50 at 25 C.

## Short-circuit share (chain)

Measured per stage as the integral of min(I_ds,n, I_ds,p) (PSP channel currents of all 50
stages) less its static value: 1.6% of E_total at Vmin (2.5% of E_active) at every temperature,
against 1.8-3.6% at 1.2 V. The paper's figure is under 9%; reported, not checked.

## Flop bank (8 x sg13g2_dfrbpq_1, activity 0.5, T = 10 clk->Q)

Full `zetherm energy ffbank` run, tt 25 C (29 points, 0.16-1.2 V, 5 mV steps at 0.225-0.255 V):

| | Vmin model | Vmin sweep | model - sweep | E at Vmin |
|---|---|---|---|---|
| 25 C | 244.1 mV | 239.4 mV | +4.7 mV | 20.19 fJ/cycle |

Per cycle at the sweep's lowest point (0.240 V, T = 27.6 us = 10 clk->Q): clock 8.22 fJ, data 5.29 fJ,
leakage 6.68 fJ (33%). At 0.16 V leakage is 79% of 30.4 fJ; at 1.2 V the total is 364 fJ. Model: m =
1.480 (inverter devices), K = 277 (rms 5.4%, max 16%; within 10% over 0.18-0.38 V), so the chain's
form holds for the bank near its minimum. Near the minimum the points scatter by about 0.2 fJ because
T is 10 x the clk->Q of the last scout, not of the final run (0.245 V: T = 10.3 clk->Q, E_leak 3% high).

Convergence: the deck had `option trtol=1`. There the truncation-error control, not the maximum step,
set the edge steps, so halving the maximum step did not converge: at 0.40 V the pattern-window charge
went 7.615, 7.617, 7.620, 7.630, 7.638, 7.647e-13 C from T/50 to T/1600. With `trtol=0.05` (as in
the characterisation decks) it is 7.6434e-13 C at T/50 and 7.6435e-13 C at T/100 (1.3e-5), and
reltol=1e-5 at trtol=1 gave 7.6401/7.6406e-13 C. The limit stays at 1e-3: every point now converges at
T/100, largest last change 1.6e-4 (A) / 9.6e-5 (B). Run: 15 decks, 1554 s wall, 3822 s ngspice CPU.

![E against Vdd, flop bank, 25 C](ffbank_25C.png)

![E against Vdd, chain, 25 C](chain_25C.png)
