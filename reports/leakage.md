# Leakage that reaches steady state (issue 15)

Every `leakage_power` state of the six first-release cells at tt 1.2 V 25 C: before (`templates/leakage.sp` accepting the average over the last quarter of a window when it agreed within 1% with the quarter before), after (the current held over two decades of time: at H/100, H/10 and H after the state is reached, agreeing within 0.01%; every state settled at the first H, 53 ms), the DC operating point of `zetherm check` (`templates/check_leakage.sp`, a plain netlist driven into the state and solved at DC by a sweep of holding conductances down to zero), and, for the 31 states that moved by more than 0.5%, a plain 10 ms transient of the cell driven into the state (gear, reltol 1e-4, 10 us maximum step; the current at 10 ms). pW.

Worst after against the DC operating point: 0.00015% (132 states); against the 10 ms transient: 0.00014% (31 states). Worst before: +5.04% (dfrbp_2 `!CLK&!D&RESET_B&Q&!Q_N`); 31 of 132 states 0.5% or more off, from -1.41% to +5.04%.

| cell | state | before | after | DC operating point | 10 ms transient | before against the op | after against the op |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 568.782 | 568.782 | 568.781844 | - | +0.000% | +0.00003% |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 567.807 | 567.807 | 567.806639 | - | +0.000% | +0.00006% |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 542.589 | 542.584 | 542.583592 | - | +0.001% | +0.00008% |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 541.614 | 541.608 | 541.608199 | - | +0.001% | -0.00004% |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 723.048 | 688.328 | 688.327793 | 688.328 | +5.044% | +0.00003% |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 654.332 | 651.561 | 651.560964 | - | +0.425% | +0.00001% |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 661.041 | 646.145 | 646.145053 | 646.145 | +2.305% | -0.00001% |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 659.65 | 644.784 | 644.783967 | 644.784 | +2.306% | +0.00001% |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 562.448 | 563.24 | 563.239611 | - | -0.141% | +0.00007% |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 681.415 | 661.967 | 661.966866 | 661.967 | +2.938% | +0.00002% |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 544.953 | 542.149 | 542.149208 | 542.149 | +0.517% | -0.00004% |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 608.367 | 605.578 | 605.577719 | - | +0.461% | +0.00005% |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 413.635 | 413.635 | 413.634844 | - | +0.000% | +0.00004% |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 412.66 | 412.66 | 412.659446 | - | +0.000% | +0.00013% |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 387.442 | 387.437 | 387.436472 | - | +0.001% | +0.00014% |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 386.467 | 386.461 | 386.461251 | - | +0.001% | -0.00006% |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 504.03 | 497.502 | 497.502216 | 497.502 | +1.312% | -0.00004% |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 455.27 | 460.736 | 460.736047 | 460.736 | -1.186% | -0.00001% |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 457.606 | 455.321 | 455.320989 | 455.321 | +0.502% | +0.00000% |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 456.243 | 453.96 | 453.959854 | 453.960 | +0.503% | +0.00003% |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 407.519 | 408.093 | 408.092767 | - | -0.141% | +0.00006% |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 509.735 | 506.82 | 506.819576 | 506.820 | +0.575% | +0.00008% |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 381.54 | 387.002 | 387.002018 | 387.002 | -1.411% | -0.00000% |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 444.971 | 450.431 | 450.430761 | 450.431 | -1.212% | +0.00005% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 584.74 | 584.741 | 584.740467 | - | -0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 628.18 | 628.18 | 628.179613 | - | +0.000% | +0.00006% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 586.41 | 586.41 | 586.409632 | - | +0.000% | +0.00006% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 629.849 | 629.849 | 629.848758 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 580.32 | 580.321 | 580.320372 | - | -0.000% | +0.00011% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 623.759 | 623.759 | 623.759219 | - | -0.000% | -0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 613.475 | 613.475 | 613.474447 | - | +0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 672.677 | 672.677 | 672.676412 | - | +0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 621.287 | 621.287 | 621.286812 | - | +0.000% | +0.00003% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 703.697 | 703.697 | 703.696827 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 755.237 | 729.826 | 729.825362 | 729.825 | +3.482% | +0.00009% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 622.956 | 622.956 | 622.955966 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 705.366 | 705.366 | 705.365911 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 757.059 | 731.495 | 731.494582 | 731.495 | +3.495% | +0.00006% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 616.867 | 616.867 | 616.866460 | - | +0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 699.276 | 699.277 | 699.276421 | - | -0.000% | +0.00008% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 750.816 | 725.405 | 725.405288 | 725.405 | +3.503% | -0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 640.811 | 640.811 | 640.810724 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 696.062 | 676.875 | 676.874733 | 676.875 | +2.835% | +0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 661.449 | 661.45 | 661.449930 | - | -0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 644.8 | 644.8 | 644.799792 | - | +0.000% | +0.00003% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 704.002 | 704.002 | 704.001494 | - | +0.000% | +0.00007% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 580.871 | 580.871 | 580.870914 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 624.31 | 624.31 | 624.309727 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 608.23 | 608.23 | 608.229699 | - | +0.000% | +0.00005% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 667.432 | 667.432 | 667.431777 | - | +0.000% | +0.00003% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 593.624 | 593.624 | 593.623908 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 652.826 | 652.826 | 652.825683 | - | +0.000% | +0.00005% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 672.136 | 672.136 | 672.135866 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 727.377 | 708.2 | 708.199950 | 708.200 | +2.708% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 692.775 | 692.775 | 692.775026 | - | -0.000% | -0.00000% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 617.417 | 617.417 | 617.416931 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 699.827 | 699.827 | 699.827042 | - | -0.000% | -0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 751.371 | 725.956 | 725.955570 | 725.956 | +3.501% | +0.00006% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 635.566 | 635.566 | 635.565941 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 690.807 | 671.63 | 671.630061 | 671.630 | +2.855% | -0.00001% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 656.205 | 656.205 | 656.204988 | - | +0.000% | +0.00000% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 620.96 | 620.96 | 620.959757 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 676.271 | 657.024 | 657.023802 | 657.024 | +2.929% | +0.00003% |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 641.598 | 641.599 | 641.599094 | - | -0.000% | -0.00001% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 647.308 | 647.309 | 647.308508 | - | -0.000% | +0.00008% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 616.264 | 616.264 | 616.263692 | - | +0.000% | +0.00005% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 648.978 | 648.978 | 648.977554 | - | +0.000% | +0.00007% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 617.933 | 617.933 | 617.932947 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 642.888 | 642.888 | 642.888313 | - | -0.000% | -0.00005% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 611.844 | 611.844 | 611.843423 | - | +0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 619.352 | 619.352 | 619.351772 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 674.818 | 674.818 | 674.818227 | - | -0.000% | -0.00003% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 674.645 | 674.645 | 674.644730 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 691.781 | 691.781 | 691.780818 | - | +0.000% | +0.00003% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 695.283 | 695.284 | 695.284107 | - | -0.000% | -0.00002% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 676.314 | 676.314 | 676.313716 | - | +0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 693.45 | 693.45 | 693.449978 | - | +0.000% | +0.00000% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 696.952 | 696.953 | 696.953130 | - | -0.000% | -0.00002% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 670.224 | 670.224 | 670.224211 | - | -0.000% | -0.00003% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 687.36 | 687.361 | 687.360562 | - | -0.000% | +0.00006% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 690.863 | 690.864 | 690.863747 | - | -0.000% | +0.00004% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 646.689 | 646.688 | 646.688118 | - | +0.000% | -0.00002% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 750.336 | 750.336 | 750.335739 | - | +0.000% | +0.00003% |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 667.327 | 667.327 | 667.327276 | - | -0.000% | -0.00004% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 650.677 | 650.677 | 650.677000 | - | +0.000% | +0.00000% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 706.143 | 706.143 | 706.143424 | - | -0.000% | -0.00006% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 643.439 | 643.439 | 643.438564 | - | +0.000% | +0.00007% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 612.394 | 612.394 | 612.394057 | - | -0.000% | -0.00001% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 614.107 | 614.107 | 614.107032 | - | -0.000% | -0.00001% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 669.574 | 669.574 | 669.573382 | - | +0.000% | +0.00009% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 599.501 | 599.501 | 599.500908 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 654.968 | 654.967 | 654.967429 | - | +0.000% | -0.00007% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 678.013 | 678.013 | 678.013152 | - | -0.000% | -0.00002% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 781.661 | 781.661 | 781.660875 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 698.651 | 698.653 | 698.652335 | - | -0.000% | +0.00010% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 670.775 | 670.775 | 670.774934 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 687.911 | 687.911 | 687.911092 | - | -0.000% | -0.00001% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 691.413 | 691.414 | 691.414300 | - | -0.000% | -0.00004% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 641.443 | 641.443 | 641.443236 | - | -0.000% | -0.00004% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 745.091 | 745.091 | 745.090872 | - | +0.000% | +0.00002% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 662.081 | 662.083 | 662.082625 | - | -0.000% | +0.00006% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 626.837 | 626.837 | 626.837471 | - | -0.000% | -0.00008% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 730.485 | 730.485 | 730.484960 | - | +0.000% | +0.00001% |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 647.475 | 647.477 | 647.476533 | - | -0.000% | +0.00007% |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 335.395 | 335.395 | 335.394962 | - | +0.000% | +0.00001% |
| sg13g2_dlhq_1 | `D&GATE&Q` | 304.903 | 304.903 | 304.902876 | - | +0.000% | +0.00004% |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 330.352 | 332.489 | 332.489086 | 332.489 | -0.643% | -0.00003% |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 383.144 | 377.747 | 377.746610 | 377.747 | +1.429% | +0.00010% |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 326.618 | 317.374 | 317.374018 | 317.374 | +2.913% | -0.00001% |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 323.05 | 311.448 | 311.447628 | 311.448 | +3.725% | +0.00012% |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 353.741 | 353.741 | 353.740773 | - | +0.000% | +0.00006% |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 304.74 | 304.74 | 304.740184 | - | -0.000% | -0.00006% |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 333.496 | 333.496 | 333.495595 | - | +0.000% | +0.00012% |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 354.177 | 354.177 | 354.176600 | - | +0.000% | +0.00011% |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 349.696 | 349.696 | 349.696470 | - | -0.000% | -0.00013% |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 371.75 | 371.75 | 371.750002 | - | -0.000% | -0.00000% |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 298.572 | 300.696 | 300.695852 | 300.696 | -0.706% | +0.00005% |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 355.469 | 350.132 | 350.132264 | 350.132 | +1.524% | -0.00008% |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 338.513 | 329.367 | 329.366620 | 329.367 | +2.777% | +0.00012% |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 342.243 | 330.199 | 330.199085 | 330.199 | +3.647% | -0.00003% |
| sg13g2_slgcp_1 | `!CLK&!GATE&!SCE&!GCLK` | 379.06 | 379.06 | 379.060082 | - | -0.000% | -0.00002% |
| sg13g2_slgcp_1 | `!CLK&!GATE&SCE&!GCLK` | 323.28 | 323.28 | 323.280372 | - | -0.000% | -0.00012% |
| sg13g2_slgcp_1 | `!CLK&GATE&!SCE&!GCLK` | 345.609 | 345.609 | 345.608888 | - | +0.000% | +0.00003% |
| sg13g2_slgcp_1 | `!CLK&GATE&SCE&!GCLK` | 298.477 | 298.477 | 298.477132 | - | -0.000% | -0.00004% |
| sg13g2_slgcp_1 | `CLK&!GATE&!SCE&!GCLK` | 358.302 | 349.081 | 349.081308 | 349.081 | +2.641% | -0.00009% |
| sg13g2_slgcp_1 | `CLK&!GATE&SCE&!GCLK` | 385.033 | 383.48 | 383.479645 | - | +0.405% | +0.00009% |
| sg13g2_slgcp_1 | `CLK&GATE&!SCE&!GCLK` | 406.774 | 405.808 | 405.808278 | - | +0.238% | -0.00007% |
| sg13g2_slgcp_1 | `CLK&GATE&SCE&!GCLK` | 361.201 | 358.677 | 358.676479 | 358.677 | +0.704% | +0.00015% |
| sg13g2_slgcp_1 | `CLK&!GATE&!SCE&GCLK` | 423.232 | 423.151 | 423.151053 | - | +0.019% | -0.00001% |
| sg13g2_slgcp_1 | `CLK&!GATE&SCE&GCLK` | 347.351 | 346.662 | 346.662417 | - | +0.199% | -0.00012% |
| sg13g2_slgcp_1 | `CLK&GATE&!SCE&GCLK` | 369.072 | 368.991 | 368.991042 | - | +0.022% | -0.00001% |
| sg13g2_slgcp_1 | `CLK&GATE&SCE&GCLK` | 323.486 | 321.859 | 321.859324 | 321.859 | +0.505% | -0.00010% |

`cell_leakage_power` (the mean over the states):

| cell | before | after |
|---|---|---|
| sg13g2_dfrbp_2 | 609.671 | 602.044 |
| sg13g2_dfrbpq_1 | 434.76 | 435.005 |
| sg13g2_sdfbbp_1 | 663.024 | 660.792 |
| sg13g2_dlhq_1 | 333.91 | 329.893 |
| sg13g2_dllrq_1 | 340.24 | 337.799 |
| sg13g2_slgcp_1 | 360.073 | 358.678 |

sg13g2_dfrbpq_1 at tt 0.55 V -40 C (every state settled at the first H, 6.6 s):

| state | before | after | DC operating point | before against the op | after against the op |
|---|---|---|---|---|---|
| `!CLK&!D&!RESET_B&!Q` | 3.46417 | 3.46418 | 3.464218 | -0.001% | -0.00110% |
| `!CLK&D&!RESET_B&!Q` | 3.35938 | 3.35934 | 3.359397 | -0.001% | -0.00170% |
| `CLK&!D&!RESET_B&!Q` | 3.19907 | 3.19908 | 3.199067 | +0.000% | +0.00041% |
| `CLK&D&!RESET_B&!Q` | 3.09424 | 3.09427 | 3.094242 | -0.000% | +0.00090% |
| `!CLK&!D&RESET_B&Q` | 3.79309 | 3.70754 | 3.707568 | +2.307% | -0.00076% |
| `!CLK&D&RESET_B&Q` | 3.49762 | 3.52914 | 3.529190 | -0.895% | -0.00142% |
| `CLK&!D&RESET_B&Q` | 3.80383 | 3.77553 | 3.775578 | +0.748% | -0.00127% |
| `CLK&D&RESET_B&Q` | 3.74564 | 3.71748 | 3.717500 | +0.757% | -0.00054% |
| `!CLK&!D&RESET_B&!Q` | 3.14504 | 3.14912 | 3.149119 | -0.130% | +0.00003% |
| `!CLK&D&RESET_B&!Q` | 3.6854 | 3.65482 | 3.654884 | +0.835% | -0.00175% |
| `CLK&!D&RESET_B&!Q` | 2.87143 | 2.90351 | 2.903527 | -1.105% | -0.00059% |
| `CLK&D&RESET_B&!Q` | 3.19173 | 3.22355 | 3.223559 | -0.987% | -0.00028% |

`cell_leakage_power`: before 3.40422, after 3.39813 pW.

ngspice CPU of the six cells' leakage decks at tt 1.2 V 25 C (one deck per cell): 21.7 s before, 17.0 s after (each state settles at its first hold).

Reproduce: `zetherm characterize --cells sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_sdfbbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1`, then `zetherm check --lib out/sg13g2_zetherm_tt_1p20V_25C.lib` (the `leakage_power` rows).
