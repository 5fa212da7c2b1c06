* A cell whose setup constraint is known in closed form (written for the bisection test):
* Q is an ideal AND of A and B through an RC of tau = 1 ns (R = 1 kohm, C = 1 pF). With B
* high long before A rises, Q crosses 50% tau*ln2 = 0.693 ns after the AND output steps; when B
* arrives after A by d, Q is late by d. The 10% pushout point is d = 0.1 x the relaxed delay,
* so the setup of B to A ("before" relation) is -0.1 x the relaxed delay, about -69 ps.
.subckt zt_and_rc Q A B VDD VSS
band n1 VSS v = v(A,VSS)*v(B,VSS)/v(VDD,VSS)
r1 n1 Q 1k
c1 Q VSS 1p
.ends
