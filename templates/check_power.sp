* zetherm power check deck: {{ cell }} {{ what }}, mos_{{ corner }}, {{ vdd }} V {{ temp }} C.
* An independent reference for the internal-power entries `zetherm check` compares: a classic
* netlist with absolute PWL stimuli at the supply's levels and one plain .tran (gear, maximum
* step the run over 1500; gear's capacitor currents do not sum exactly to C dV under the
* trapezoidal `integ`, so a rising load's C V^2 is taken as Vdd times the charge its capacitor
* took in the same run, which cancels that error). Per window (from the start of a measured
* input edge to the next edge, or the end) the charge drawn from VDD and the settled current
* over its last 5%, and the same up to three quarters of the time after the ramp (the energy's
* change over the last quarter tells how settled it is), measured once after the run. None of
* the characterisation templates' loop, scouts, window logic or shared head
* (templates/delay.sp, inpower.sp, common_*.sp). Lines:
*   W <window> <VDD charge> <settled current> <the same two up to three quarters>
*   C <probe> <charge into its load over the first window>
*   L <probe> <level at the first window's start> <level at the end>
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
.temp {{ temp }}
.option method=gear reltol=1e-4
vsupply vdd 0 {{ vdd }}
vground vss 0 0
{% for s in sources %}v{{ s.node }} {{ s.node }} 0 pwl({{ s.pwl }})
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
{% for l in loads %}cload{{ loop.index0 }} {{ l }} 0 {{ load }}
{% endfor %}
.tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
.control
set noaskquit
set num_threads=1
* the loads' currents: a rising load's C V^2 is taken as Vdd times the charge it took in this run
save all{% for l in loads %} @cload{{ loop.index0 }}[i]{% endfor %}
run
{% for w in windows %}let q{{ loop.index0 }} = 0
let s{{ loop.index0 }} = 0
let h{{ loop.index0 }} = 0
let g{{ loop.index0 }} = 0
meas tran q{{ loop.index0 }} integ i(vsupply) from={{ w.from }} to={{ w.to }}
meas tran s{{ loop.index0 }} avg i(vsupply) from={{ w.last_from }} to={{ w.to }}
meas tran h{{ loop.index0 }} integ i(vsupply) from={{ w.from }} to={{ w.part }}
meas tran g{{ loop.index0 }} avg i(vsupply) from={{ w.part_last_from }} to={{ w.part }}
echo "W {{ loop.index0 }} $&q{{ loop.index0 }} $&s{{ loop.index0 }} $&h{{ loop.index0 }} $&g{{ loop.index0 }}" >> results.txt
{% endfor %}{% for l in loads %}let c{{ loop.index0 }} = 0
meas tran c{{ loop.index0 }} integ @cload{{ loop.index0 }}[i] from={{ windows[0].from }} to={{ windows[0].to }}
echo "C {{ loop.index0 }} $&c{{ loop.index0 }}" >> results.txt
{% endfor %}{% for l in levels %}let a{{ loop.index0 }} = 0
let b{{ loop.index0 }} = 0
meas tran a{{ loop.index0 }} find v({{ l.node }}) at={{ l.at }}
meas tran b{{ loop.index0 }} find v({{ l.node }}) at={{ tlast }}
echo "L {{ loop.index0 }} $&a{{ loop.index0 }} $&b{{ loop.index0 }}" >> results.txt
{% endfor %}echo "DONE" >> results.txt
.endc
.end
