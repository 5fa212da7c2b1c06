* zetherm truth-table deck: {{ cell }}, mos_tt, {{ vdd }} V 25 C. Every combination of the
* inputs is applied as DC levels and the outputs read from a DC operating point: an independent
* check of the cell file's `function` against the netlist (no characterisation template shared).
.lib cornerMOSlv.lib mos_tt
.include {{ cell_netlist }}
.temp 25
vsupply vdd 0 {{ vdd }}
vground vss 0 0
{% for s in inputs %}v{{ s }} {{ s }} 0 0
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
.control
set noaskquit
set num_threads=1
{% for combo in combos %}{% for lv in combo.levels %}alter v{{ lv.node }} dc = {{ lv.v }}
{% endfor %}op
{% for o in outputs %}let o{{ loop.index0 }} = v({{ o }})
{% endfor %}echo "T {{ combo.index }}{% for o in outputs %} $&o{{ loop.index0 }}{% endfor %}" >> results.txt
destroy all
{% endfor %}echo "DONE" >> results.txt
.endc
.end
