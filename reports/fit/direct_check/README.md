# Fitted inversion voltages against direct sweeps, corner tt

The seven-cell fit of `reports/fit/` (65 training points, three devices) against direct sweeps of
two arcs at the kit's middle slew and load (0.3294 ns, 0.0648 pF): `templates/spot.sp` runs, which
share no template with the characterisation, at 0.45-1.325 V in 25 mV steps and -40, 15, 25,
35 and 125 C.

- `inversion_check.md`: every fitted voltage against the sweep's, in or out of its stated
  uncertainty (8 of 8 in).
- `inversion.md`: the fit's figures for the two cells (along their own slew and at the fixed
  entry).
- `sweep_inv_1_a_y.md`, `sweep_dfrbpq_1_clk_q.md`: the sweeps, every sampled delay.

Commands (the sweeps' CSVs and the training libraries are not committed):

    zetherm direct-sweep --cell sg13g2_inv_1 --pin Y --related A --slew 0.3294 --load 0.0648 \
        --vdd-from 0.45 --vdd-to 1.325 --vdd-step 0.025 --temp=-40,15,25,35,125 --out inv_1_A_Y.csv
    zetherm direct-sweep --cell sg13g2_dfrbpq_1 --pin Q --related CLK --timing-type rising_edge \
        --slew 0.3294 --load 0.0648 --vdd-from 0.45 --vdd-to 1.325 --vdd-step 0.025 \
        --temp=-40,15,25,35,125 --out dfrbpq_1_CLK_Q.csv
    zetherm inversion --fit FIT.json --cells sg13g2_dfrbpq_1,sg13g2_inv_1 \
        --direct inv_1_A_Y.csv,dfrbpq_1_CLK_Q.csv --libs GRID --out DIR

Cost: the sweeps 1440 decks, 2.48 M ngspice time points, 1669 s ngspice CPU; the comparison
(jackknife refits of the entries read near each root) 3 min on 3 threads.
