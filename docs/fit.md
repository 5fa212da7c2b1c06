## Fitting arcs against supply and temperature (`zetherm fit`)

`zetherm fit --libs DIR --out FIT.json` reads every `sg13g2_zetherm_*.lib` in `DIR` (our own
characterisations over a grid of supplies and temperatures), groups them by process corner, and
fits one model per number: every entry (i, j) of every delay, transition, constraint and
internal-power table, every value of the tables' slew axes, pin capacitances and leakage. Arcs
are matched by pin, related pin, timing type and `when` (`Timing::key`), so the fit follows
whatever cells and arcs the files hold. Beside `FIT.json` it writes `fit.md` (residuals and why
each solver stopped) and `inversion.md` / `inversion.csv`.

`zetherm liberty-from-fit --fit FIT.json --corner tt --vdd V --temp T --out DIR` writes the
Liberty of a point from the fit alone (same file name and layout as `characterize`).
`zetherm verify --fit FIT.json --corner tt --vdd V1,V2,.. --temp T1,T2,..` characterises the
(V, T) pairs directly, writes the fit's Liberty at the same points, and reports the error per
arc and table entry, next to the error of k-factor derating and corner interpolation from the
kit's shipped tables, with histograms (`verify.md`, `verify.csv`, `plots/`).

### The model

Timing numbers (delay, transition, constraint, slew axes) follow the drive current of `N`
effective transistors (`--devices`, default 2: roughly the pull-up and the pull-down):

    I_d(V,T) = (T/T0)^(-m_d) * [ b_d * ln(1 + exp((V - Vth_d(T)) / b_d)) ]^alpha_d
    b_d      = alpha_d * s_d * kT/q
    Vth_d(T) = Vth0_d - kappa_d * (T - T0),            T0 = 298.15 K

    D(V,T)   = a_0 + sum_d a_d * V / I_d(V,T)

- Below threshold, `ln(1+e^x) -> e^x` and the current is `exp((V - Vth)/(s kT/q))`: exponential
  in V with slope factor `s` (the subthreshold swing is `s * ln10 * kT/q`).
- Above threshold, `ln(1+e^x) -> x` and the current is `(V - Vth)^alpha`: Sakurai and Newton's
  alpha-power law (alpha near 1.3 for velocity-saturated short channels, 2 for long ones).
- The join is the EKV interpolation function `ln(1 + e^x)` (Enz, Krummenacher, Vittoz), with
  the alpha-power exponent in place of EKV's square.
- Temperature enters three ways: the threshold falls with T (`kappa`, about 1 mV/K), mobility
  falls with T (`m`, about 1.5), and the thermal voltage `kT/q` sets the subthreshold slope.
  Near threshold the falling Vth wins and hot is fast; at high supply mobility wins and hot is
  slow. So dD/dT changes sign at some supply: the temperature-inversion voltage. A polynomial
  in V and T cannot produce the exponential low-supply branch and the 20x cold/hot spread at
  0.4 V with the same few coefficients.
- `V / I` is the charge `C V` moved by the current; `a_d` carries the capacitance and the
  share of the path each device drives; `a_0` holds the part that does not scale with drive
  (e.g. the fixed input ramp's contribution). Constraints are differences of such delays and
  use the same form with signed amplitudes.

The amplitudes `a` enter linearly: for every trial of the nonlinear parameters
(`Vth0, kappa, s, alpha, m` per device) they are solved by linear least squares (nalgebra SVD),
and Levenberg-Marquardt (crate `levenberg-marquardt`, built on nalgebra) moves only the
nonlinear parameters: variable projection. Residuals are relative to each entry (delay,
transition, slew axes) or to the table's mean |value| at that point (constraints, which pass
near zero, and power). Each fit starts from the neighbouring entry's solution and from three
fixed starting points and keeps the best; `fit.md` lists why each solver stopped.

Numbers that need no drive current use linear least squares on a fixed basis:

- internal power (energy per transition): `V, V^2, V^3, V dT, V^2 dT` (`C V^2` switching plus
  short-circuit and temperature terms), dT = (T - 25 C)/100;
- leakage, fitted as `ln I`: `1, T0/T, V T0/T, ln(T/T0), V` (the logarithm of a subthreshold
  current `T^2 exp((eta V - Vth(T)) / (s kT/q))`);
- capacitances and load axes: `1, V, V^2, dT, V dT`;
- numbers equal at every training point (the kit's load axis) are stored as constants.

### Temperature-inversion voltage

For every delay and constraint table, at the middle entry: the supply where `dD/dT = 0` at
25 C on the fitted model, found by scanning the fit's supply range and bisecting each sign
change. Its standard error comes from the fit's parameter covariance `s^2 (J^T J)^+` by the
delta method: `sigma_V = sqrt(g' C g) / |d(dD/dT)/dV|`, `g` the gradient of `dD/dT` with respect
to the parameters. The report also gives the supply where the -40 C and 125 C values cross
(on the model, and fit-free by interpolating the training data), and the spread of the
inversion voltage over every entry of the table. A table without a sign change in range says
so and which side is slower.

### Valid range

A fit is valid over the supply and temperature range of its training points (stored in
`FIT.json`); `liberty-from-fit` and `verify` refuse points outside it and name the range.
The kit's device models are qualified for -40 C to 125 C; points above 125 C extrapolate the
models (their libraries say so), not the fit. Below about 0.45 V the flip-flops' delays grow
past 100 ns and the model's single subthreshold slope per device has not been checked.

### Training grid

The committed example (`reports/fit/`) was fitted from 43 ngspice characterisations of
sg13g2_dfrbpq_1 at tt:

| supply (V) | temperatures (C) |
|---|---|
| 0.45, 0.50, 0.80, 1.00 | -40, 0, 25, 60, 100, 125, 150 |
| 0.60, 1.20, 1.32 | -40, 25, 60, 125, 150 |

Why this grid: the supply steps are finest (50-100 mV, two to four subthreshold slopes
`s kT/q`) where delay is exponential in V, and coarser above threshold, where it is a power
law; 0.45 V and 1.32 V bound the range the fit may be used in. The temperatures span the
models' qualified -40 C to 125 C plus 150 C for under-bonnet use; 125 C is on every row so the
cold/hot crossover can also be read from the data without the fit. Rows at 0.6, 1.2 and 1.32 V
have five temperatures: the residuals show they are enough (two devices, 13 parameters per
entry, fitted to 43 points; delay rms residual 0.72%, worst 3.96%; transition 0.63% / 1.71%;
slew axis 0.46% / 1.15%). With only four supplies (0.45, 0.5, 0.8, 1.0 V) the same model
missed unseen points at 0.55-0.65 V by up to 22%, and with one device per entry the residual
on the full grid was 2.9% rms, 12.8% worst and the unseen error 9.1%: two devices and a
supply near 0.6 V are both needed.

Commands and wall times (8 cores shared with other runs, load 35-50):

    zetherm characterize --cells sg13g2_dfrbpq_1 --corner tt --vdd V --temp=... --out out/fitgrid   # 40-80 min per supply row
    zetherm fit --libs out/fitgrid --out out/fit/FIT.json                                            # 23 s
    zetherm characterize ... --vdd V --temp=T --out out/verify_pre                                   # 12-15 min per point
    zetherm verify --fit out/fit/FIT.json --corner tt \
        --vdd 0.55,0.65,0.75,0.85,0.95,1.05,1.15,1.26 --temp=-40,10,150,-20,40,85,110,135 \
        --direct-from out/verify_pre --out out/verify                                              # < 1 s with the runs done
    zetherm liberty-from-fit --fit out/fit/FIT.json --corner tt --vdd 0.55 --temp=-40 --out out/fromfit

`verify` without `--direct-from` runs `zetherm::characterize::run` at each point itself
(cached, so points already characterised one by one cost nothing). Negative temperatures are
given as `--temp=-40,...`.

### Results on the unseen points (corner tt, sg13g2_dfrbpq_1)

Delay and transition, worst |error| over 8 unseen points and every table entry (2352
entries): **4.09%** (CLK->Q cell_rise at 0.55 V, -40 C); per table 1.3-4.1%, medians
0.24-0.46%. The same entries from the kit's tables: k-factor derating 27-44% median, up to 97%;
corner interpolation 45-86% median, up to 117% (`reports/fit/verify.md`).

Constraints are not yet within their bound: setup, hold, recovery and removal miss the bound
of twice the deck's bisection resolution (or 5%) on 99 of 864 entries, 60 of them at 0.55 and
0.65 V (worst 2.8 ns on hold at 0.55 V, -40 C, where the values are tens of ns); min_pulse_width
passes. Their training residuals (3.4% rms, 75% worst, of the table's mean |value|) show the
same: near-zero hold and removal entries change sign with V and T, which a difference of two
drive terms fits less well than a delay.

Inversion voltages (dD/dT = 0 at 25 C, middle entry): CLK->Q 1.148 V ± 0.009 V (cell_fall) and
1.147 V ± 0.009 V (cell_rise), RESET_B->Q 1.122 V ± 0.010 V; the -40 C / 125 C crossover in the
training data lies at 1.15-1.19 V. Below these supplies cold is the slow corner.
