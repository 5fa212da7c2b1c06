* zetherm design power playback: {{ design }}, mos_{{ corner }}, {{ vdd }} V, {{ temp }} C
* Every instance of the Verilog from the kit's cell netlists, all on one supply vsupply; the
* primary inputs are 0..1 PWL sources scaled by the supply through B-sources (they sense v(vdd)
* and draw nothing from vsupply), ramping at the SDC's input transition; the outputs drive the
* SDC's load. One transient: reset, warm-up, then {{ cycles }} measured clock cycles. results.txt
* gets the charge vsupply (and each instance) delivered over the measured window and, for every
* net, its level at t = 0 and every crossing of Vdd/2 (so Rust writes the VCD OpenSTA reads).
* Generated from templates/design_power.sp.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
vsupply vdd 0 {{ vdd }}
* each instance's supply pin through its own 0 V source, so the charge of every instance can be
* told apart (its internal energy and the loads its outputs charge)
{% for i in instances %}vi_{{ i.name }} vdd vdd_{{ i.name }} 0
{% endfor %}{% for s in sources %}vsrc_{{ s.node }} src_{{ s.node }} 0 pwl({{ s.pwl | join(" ") }})
bsrc_{{ s.node }} {{ s.node }} 0 v = v(vdd)*v(src_{{ s.node }})
{% endfor %}{% for i in instances %}x{{ i.name }} {{ i.nodes | join(" ") }} {{ i.cell }}
{% endfor %}{% for c in loads %}cport_{{ c.node }} {{ c.node }} 0 {{ c.farad }}
{% endfor %}
.control
set noaskquit
set num_threads=1
* only the design's nets and the supply current are read back: the transistors' internal
* nodes would hold every time point of the run in memory for nothing
save {% for n in nets %}v({{ n }}) {% endfor %}i(vsupply){% for i in instances %} i(vi_{{ i.name }}){% endfor %}
* gear with reltol 1e-3, as path.sp. Measured on scan_regs, 32 cycles at tt 1.2 V 25 C: the
* window's supply energy within 0.14% (each instance's within 0.26%) of a reltol 1e-4 run, the
* same crossings of every net, in 9984 time points instead of 20160
option method=gear reltol=1e-3 trtol=0.05
option temp = {{ temp }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
* the charge vsupply delivered over the window: i(vsupply) flows into its + node, so it is
* negative while the supply delivers
let qdd = 1
meas tran qdd integ i(vsupply) from={{ t0 }} to={{ t1 }}
echo "Q $&qdd {{ t0 }} {{ t1 }}" >> results.txt
{% for i in instances %}let qi = 1
meas tran qi integ i(vi_{{ i.name }}) from={{ t0 }} to={{ t1 }}
echo "I {{ loop.index0 }} $&qi" >> results.txt
{% endfor %}let th = {{ half }}
let npts = length(time)
{% for n in nets %}* {{ n }}: level at t = 0, how often the sampled level flips (a bound on the
* crossings: a sample exactly at Vdd/2 flips it twice without a crossing), level at the end,
* then each crossing meas finds, its time as whole ns and the rest (echo prints 6 digits: fs at
* a whole run's length), until the first it does not find
let b = v({{ n }}) gt th
let d = b[1,npts-1] - b[0,npts-2]
* rounded: mean x length is a float (20.999... for 21 flips would end the loop one early)
let c = floor(mean(abs(d))*length(d) + 0.5)
let b0 = b[0]
let bend = b[npts-1]
echo "N {{ loop.index0 }} $&b0 $&c $&bend" >> results.txt
let k = 1
while k le c
  let tc = -1
  meas tran tc when v({{ n }})={{ half }} cross=$&k
  if tc < 0
    let k = c + 1
  else
    let hi = floor(tc*1e9)
    let lo = tc*1e9 - hi
    echo "X {{ loop.index0 }} $&k $&hi $&lo" >> results.txt
    let k = k + 1
  end
end
{% endfor %}echo "DONE" >> results.txt
.endc
.end
