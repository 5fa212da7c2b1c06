# Energy side (issue 7): minimum-energy supply, tt

Produced by `zetherm energy chain` (tt; -40, 25, 125 C) and `zetherm energy ffbank`. Every number
comes from this project's own ngspice decks (`templates/energy_*.sp`); full tables, CSV and
plots go to `out/energy/` (not committed). Method, in short:

- Chain: 50 x sg13g2_inv_1, one rising edge, drivers and load on their own supply. Supply current
  integrated with gear, max step window/1000 halved until two integrals agree within 1e-3 (all
  points converged at window/2000; largest last change 5.5e-4). E_leak = Vdd I_static t_d,
  E_active = window energy less static part; at activity alpha, E = alpha E_active + E_leak.
- Model (001 eq. 14, 000 eq. 2-3): E = alpha n C_S/2 Vdd^2 (1 + 2 eta n_eff exp(-Vdd/(m v_T))),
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

**The tool's full run stopped with an error**: at 0.40 V the pattern window's integral does not
converge (change 1.0e-3 from T/400 to T/800 and 1.25e-3 from T/800 to T/1600; the limit is 1e-3).
Not resolved yet. The other 21 coarse points converged (largest last change 7.3e-4); from those
cached results, per cycle: 0.16 V 30.7 fJ (leakage 79%), 0.22 V 20.9, **0.24 V 20.2** (clock 8.2,
data 5.3, leakage 6.7), 0.26 V 20.6, 0.30 V 23.2, 1.2 V 364 fJ. A parabola through 0.22-0.26 V puts
the sweep minimum at 243 mV; the model with m = 1.480 and K fitted on ln(E_leak/E_dyn) + Vdd/(m v_T)
(nearly constant, 5.51 at 0.16 V to 5.70 at 0.38 V, K about 270) gives about 243 mV: these two are
hand evaluations of the run's numbers, not the tool's report.

![E against Vdd, chain, 25 C](chain_25C.png)
