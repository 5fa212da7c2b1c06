* zetherm check, leakage states of {{ cell }}: mos_{{ corner }}, {{ vdd }} V {{ temp }} C.
* An independent reference for `zetherm check` (none of leakage.sp or common_*.sp): a plain
* netlist, one copy of the cell, plain voltage sources; a straight-line script, one block per
* leakage state of the cell file. A state its inputs alone set (no `steps` in the cell file)
* is the DC operating point at those inputs (`op`). Any other block
*   1. drives the cell into its state: absolute PWL inputs, one slot ({{ slot_ns }} ns) per step;
*   2. sets each holder's target to its net's voltage at the end of that run;
*   3. holds every input at DC and solves the DC operating point by a sweep of the holders'
*      conductance, {{ ghold }} S x g^8, from g = 1 (every net pinned near the driven state: a
*      unique solution in the stored state's basin, as a .nodeset gives) down to g = 0, each
*      point started from the last: at g = 0 the holders carry no current and the solution is
*      the cell's own steady state, with no time constant to wait for.
* The outputs named by the `when` must be at their levels there (the state held). Tight
* tolerances for the DC solution: leakage currents are pA, the default abstol is 1 pA.
* Lines (ngspice `print`): l_<state> = <leakage power W>, g_<state> = <last g, 0>,
* o_<state>_<pin> = <volts>.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
.temp {{ temp }}
vsupply vdd 0 {{ vdd }}
{% for s in inputs %}v_{{ s }} p_{{ s }} 0 pwl(0 0 1 0)
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
* the holders: off (g = 0) while driving
vgctl gctl 0 0
{% for h in holders %}vt{{ loop.index0 }} t{{ loop.index0 }} 0 0
bh{{ loop.index0 }} {{ h }} 0 i = {{ ghold }}*v(gctl)^8*(v({{ h }})-v(t{{ loop.index0 }}))
{% endfor %}
.control
set noaskquit
set num_threads=1
set numdgt=10
{% for c in states %}
* state {{ c.k }}: {{ c.when }} (an op's vectors hold one value and take no index)
alter vgctl dc = 0
{% if c.drive %}option reltol=1e-4 abstol=1e-12
{% for s in c.sources %}alter @v_{{ s.pin }}[pwl] = [ {{ s.pwl }} ]
{% endfor %}tran {{ c.tstep }} {{ c.tstop }} 0 {{ c.tmax }}
let e = length(time) - 1
{% for h in holders %}let a = v({{ h }})[e]
alter vt{{ loop.index0 }} dc = $&a
{% endfor %}{% for s in c.sources %}alter @v_{{ s.pin }}[pwl] = [ 0 {{ s.dc }} 1 {{ s.dc }} ]
{% endfor %}option reltol=1e-6 abstol=1e-15
dc vgctl 1 0 -0.25
let e = length(v(gctl)) - 1
{% else %}{% for s in c.sources %}alter @v_{{ s.pin }}[pwl] = [ 0 {{ s.dc }} 1 {{ s.dc }} ]
{% endfor %}option reltol=1e-6 abstol=1e-15
op
{% endif %}{% set ix = "[e]" if c.drive else "" %}let l_{{ c.k }} = -i(vsupply){{ ix }}*{{ vdd }}
let g_{{ c.k }} = v(gctl){{ ix }}
print l_{{ c.k }} >> results.txt
print g_{{ c.k }} >> results.txt
{% for o in c.outputs %}let o_{{ c.k }}_{{ o }} = v(p_{{ o }}){{ ix }}
print o_{{ c.k }}_{{ o }} >> results.txt
{% endfor %}destroy all
{% endfor %}
echo "DONE" >> results.txt
.endc
.end
