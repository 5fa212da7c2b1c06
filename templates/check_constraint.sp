* zetherm constraint check deck: {{ cell }} {{ constraint }} ({{ check }}), mos_{{ corner }}, {{ vdd }} V {{ temp }} C,
* constrained slew {{ con_slew_ns }} ns, related slew {{ rel_slew_ns }} ns, offset {{ offset_ns }} ns ({{ what }}).
* An independent reference for `zetherm check` (src/validate/check_constraint.rs): ONE offset per
* deck, a classic netlist with absolute PWL stimuli, a plain .tran and `meas` once after it. The
* search (calibration, bracket, bisection) runs in Rust, one deck per probe; nothing here shares
* the characterisation templates (constraint.sp, common_*.sp).
* Line appended to results.txt: C <tend> <vend> <first> <last> <lo> <hi>: the end of the run, the
* probe's voltage there, its first and last {{ dir }} crossing of {{ vth }} V after {{ tsearch }} s,
* and its last crossings of the transition thresholds ({{ vfrom }} V, {{ vto }} V); -1 where none.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
.temp {{ temp }}
* trapezoidal integration with a tight truncation-error control: a pushout criterion is a delay
* threshold, and where the delay moves slowly with the offset a delay error moves the answer
* far (dfrbpq_1 hold_rising rise [2][2] at tt 0.55 V -40 C: the delay within 1% of the 10%
* criterion over 3 ns of offset; at ngspice's default trtol the delay jittered by 0.5% from
* offset to offset and the answer fell at -2.92 ns, with trtol 0.05 the delay is smooth and the
* answer -0.70 ns, as with a 10x smaller maximum step)
.option method=trap reltol=1e-4 trtol=0.05
vsupply vdd 0 {{ vdd }}
vground vss 0 0
{% for s in sources %}v{{ s.node }} {{ s.node }} 0 pwl({{ s.pwl }})
{% endfor %}xdut {{ ports | join(" ") }} {{ cell }}
cload {{ probe }} 0 {{ load }}
.tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
.control
set noaskquit
set num_threads=1
run
let tend = time[length(time) - 1]
let vend = v({{ probe }})[length(time) - 1]
let cfirst = -1
let clast = -1
let clo = -1
let chi = -1
meas tran cfirst when v({{ probe }})={{ vth }} {{ dir }}=1 td={{ tsearch }}
meas tran clast when v({{ probe }})={{ vth }} {{ dir }}=LAST td={{ tsearch }}
meas tran clo when v({{ probe }})={{ vfrom }} {{ dir }}=LAST td={{ tsearch }}
meas tran chi when v({{ probe }})={{ vto }} {{ dir }}=LAST td={{ tsearch }}
echo "C $&tend $&vend $&cfirst $&clast $&clo $&chi" >> results.txt
echo "DONE" >> results.txt
.endc
.end
