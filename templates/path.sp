* zetherm path playback: {{ path }} of {{ design }}, mos_{{ corner }}, {{ vdd }} V, {{ temp }} C
* The path's cells and every cell loading a net they drive, from the kit's cell netlists, wired
* as in the Verilog. Nets whose driver is not instantiated are 0..1 PWL sources scaled by the
* supply, ramping at the STA's input transition. One transient; each point's 50% crossing after
* the measured clock edge goes to results.txt. Generated from templates/path.sp.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
vsupply vdd 0 {{ vdd }}
{% for s in sources %}vsrc_{{ s.node }} src_{{ s.node }} 0 pwl({{ s.pwl | join(" ") }})
bsrc_{{ s.node }} {{ s.node }} 0 v = v(vdd)*v(src_{{ s.node }})
{% endfor %}{% for i in instances %}x{{ i.name }} {{ i.nodes | join(" ") }} {{ i.cell }}
{% endfor %}{% for c in loads %}cport_{{ c.node }} {{ c.node }} 0 {{ c.farad }}
{% endfor %}
.control
set noaskquit
set num_threads=1
* gear with a tight truncation-error control, as in the characterisation decks, but reltol
* 1e-3: a path deck holds hundreds of transistors. Measured on ff_gates_ff_fall (1.2 V): path
* delay within 0.11% of a reltol 1e-5, trtol 0.01 run, in 3.6 s instead of 28 s.
option method=gear reltol=1e-3 trtol=0.05
option temp = {{ temp }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
let tend = time[length(time) - 1]
let tref = -1
meas tran tref when v({{ ref.node }})={{ ref.volts }} {{ ref.dir }}=1 td={{ tm0 }}
{% for p in points %}let a{{ loop.index0 }} = -1
meas tran a{{ loop.index0 }} when v({{ p.node }})={{ p.volts }} {{ p.dir }}=1 td={{ tm0 }}
let e{{ loop.index0 }} = v({{ p.node }})[length(time) - 1]
echo "P {{ loop.index0 }} $&a{{ loop.index0 }} $&e{{ loop.index0 }}" >> results.txt
{% endfor %}echo "REF $&tref $&tend" >> results.txt
echo "DONE" >> results.txt
.endc
.end
