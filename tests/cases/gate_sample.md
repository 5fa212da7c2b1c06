# gate_sample_tt_1p20V_25C.lib

Our own Liberty (not the kit's): `zetherm characterize --cells sg13g2_dfrbpq_1,sg13g2_inv_1`
at tt 1.2 V 25 C (commit 29b5162), full arc set. The gate tests (`past_limit_*`,
`within_limit_*`) build their cases from scaled copies of it, so that each gate is shown to
fail just past its limit and pass just inside it without a new simulation.
