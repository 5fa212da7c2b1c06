* zetherm spot deck: {{ cell }} {{ stimulus }}, mos_{{ corner }}, {{ vdd }} V {{ temp }} C,
* input slew {{ slew_ns }} ns, load {{ load_pf }} pF.
* An independent reference for `zetherm check`: a classic netlist with absolute PWL stimuli, a
* plain .tran with a fixed maximum step and trapezoidal integration, measured once after the
* run - none of the characterisation templates' loop, scouts or window logic.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
.temp {{ temp }}
.option method=trap reltol=1e-4
vsupply vdd 0 {{ vdd }}
vground vss 0 0
{% for s in sources %}v{{ s.node }} {{ s.node }} 0 pwl({{ s.pwl }})
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
{% for p in probes %}cload{{ loop.index0 }} {{ p.node }} 0 {{ load }}
{% endfor %}
.tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
.control
set noaskquit
set num_threads=1
run
{% for p in probes %}let d{{ loop.index0 }} = -1
let t{{ loop.index0 }} = -1
meas tran d{{ loop.index0 }} trig v({{ related }}) val={{ vrel }} {{ related_dir }}=1 td={{ tedge }} targ v({{ p.node }}) val={{ p.vth }} {{ p.dir }}=1 td={{ tedge }}
meas tran t{{ loop.index0 }} trig v({{ p.node }}) val={{ p.vfrom }} {{ p.dir }}=1 td={{ tedge }} targ v({{ p.node }}) val={{ p.vto }} {{ p.dir }}=1 td={{ tedge }}
echo "S {{ loop.index0 }} $&d{{ loop.index0 }} $&t{{ loop.index0 }}" >> results.txt
{% endfor %}echo "DONE" >> results.txt
.endc
.end
