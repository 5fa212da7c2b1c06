.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
* supply, altered per operating point
vsupply vdd 0 {{ vdd0 }}
* the cell's ground pin, through a 0 V source whose current is the ground current
vground vss 0 0
* every input is a 0..1 PWL source scaled by the live supply, so one `alter vsupply` moves
* every stimulus level with it
{% for src in sources %}v{{ src.name }}u {{ src.name }}u 0 pwl(0 {{ src.init }} 1 {{ src.init }})
b{{ src.name }} {{ src.node }} 0 v = v(vdd)*v({{ src.name }}u)
{% endfor %}{% for t in ties %}b{{ t.node }} {{ t.node }} 0 v = v(vdd)*{{ t.level }}
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
