# Sign-off of scan_regs

| step | time | verdict |
|---|---|---|
| flow (OpenROAD-flow-scripts) | 61 s | pass: 6_final.v, 6_final.spef, 6_final.gds written; cells: sg13g2_buf_1, sg13g2_buf_4, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_inv_1, sg13g2_mux2_1, sg13g2_nand2_1, sg13g2_sdfbbp_1, sg13g2_slgcp_1 |
| DRC (the kit's run_drc.py) | 57 s | pass: no violation but minimum density (AFil.g x1, GFil.g x1, M1.j x1, M2.j x1, M3.j x1, M4.j x1, M5.j x1; counted in UNMET.md) |
| LVS (the kit's run_lvs.py, deep) | 10 s | pass: netlists match |
| STA at tt_1p20V_25C (scan_regs.sdc) | 0 s | pass: no warning; every instance linked; 52 checks timed; worst slack 0.1703 ns |
| STA at tt_0p55V_m40C (scan_regs_0p55V_m40C.sdc) | 0 s | pass: no warning; every instance linked; 52 checks timed; worst slack 5.2240 ns |

## DRC by rule (the kit's run_drc.py)

| rule | count | minimum density | description |
|---|---|---|---|
| AFil.g | 1 | yes | 5.6. AFil.g: Min. global Activ density [%]: 35.00. |
| GFil.g | 1 | yes | 5.9. GFil.g: Min. global GatPoly density [%]: 15.00. |
| M1.j | 1 | yes | 5.16. M1.j: Min. global Metal1 density [%]: 35.00. |
| M2.j | 1 | yes | 5.17. M2.j: Min. global Metal2 density [%]: 35.00. |
| M3.j | 1 | yes | 5.17. M3.j: Min. global Metal3 density [%]: 35.00. |
| M4.j | 1 | yes | 5.17. M4.j: Min. global Metal4 density [%]: 35.00. |
| M5.j | 1 | yes | 5.17. M5.j: Min. global Metal5 density [%]: 35.00. |

## Worst slack per check and corner (ns; OpenSTA, routed netlist, SPEF, our Liberty alone)

| corner | SDC | check | worst slack | endpoints | at |
|---|---|---|---|---|---|
| tt_1p20V_25C | scan_regs.sdc | clock_gating | 0.5434 | 4 | u_icg/SCE |
| tt_1p20V_25C | scan_regs.sdc | hold | 0.1703 | 15 | u_ff3/D |
| tt_1p20V_25C | scan_regs.sdc | recovery | 3.6063 | 9 | u_ff3/RESET_B |
| tt_1p20V_25C | scan_regs.sdc | removal | 0.2362 | 9 | u_sff2/SET_B |
| tt_1p20V_25C | scan_regs.sdc | setup | 1.7518 | 15 | u_lat0/D |
| tt_0p55V_m40C | scan_regs_0p55V_m40C.sdc | clock_gating | 19.9815 | 4 | u_icg/SCE |
| tt_0p55V_m40C | scan_regs_0p55V_m40C.sdc | hold | 5.2240 | 15 | u_ff3/D |
| tt_0p55V_m40C | scan_regs_0p55V_m40C.sdc | recovery | 142.9282 | 9 | u_ff3/RESET_B |
| tt_0p55V_m40C | scan_regs_0p55V_m40C.sdc | removal | 8.8192 | 9 | u_sff2/SET_B |
| tt_0p55V_m40C | scan_regs_0p55V_m40C.sdc | setup | 68.0615 | 15 | u_lat0/D |

Physical-only cells: the flow's fill cells (sg13g2_fill_1/2) are in the GDS, so DRC and LVS see them; 6_final.v leaves them out, so STA links only cells with timing.
