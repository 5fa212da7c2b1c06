* zetherm check, input capacitance of {{ cell }}: mos_{{ corner }}, {{ vdd }} V {{ temp }} C.
* An independent reference for `zetherm check` (none of pincap.sp or common_*.sp): a plain
* netlist, one copy of the cell, plain voltage sources; a straight-line script, one block per
* capacitance state of the cell file. Each block walks the cell into its state one slot
* ({{ slot_ns }} ns) per step, then switches the pin away and, ten windows later, back, each at the
* smallest slew of the cell's tables, and integrates the current its source delivers over the
* README's window from each switch's start (two ramps and six nominal delays). Gear
* integration (trapezoidal rings in the pin current: at tt 0.55 V -40 C its integrals read up to
* 2% off against a 20 ps fixed step, gear's within 0.05%), a tight truncation-error control
* (trtol 0.01: time points where the current moves) under a maximum step of a hundredth of a
* slot.
* Lines: C <state> <charge away> <charge back>.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4 trtol=0.01
vsupply vdd 0 {{ vdd }}
{% for s in inputs %}v_{{ s }} p_{{ s }} 0 pwl(0 0 1 0)
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
.control
set noaskquit
set num_threads=1
{% for c in states %}
* state {{ c.k }}: pin {{ c.pin }}
{% for s in c.sources %}alter @v_{{ s.pin }}[pwl] = [ {{ s.pwl }} ]
{% endfor %}tran {{ c.tstep }} {{ c.tstop }} 0 {{ c.tmax }}
let qa = 0
let qb = 0
meas tran qa integ i(v_{{ c.pin }}) from={{ c.ta }} to={{ c.ta_end }}
meas tran qb integ i(v_{{ c.pin }}) from={{ c.tb }} to={{ c.tb_end }}
echo "C {{ c.k }} $&qa $&qb" >> results.txt
destroy all
{% endfor %}
echo "DONE" >> results.txt
.endc
.end
