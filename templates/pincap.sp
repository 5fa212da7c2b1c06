* zetherm input-capacitance deck: {{ cell }}, mos_{{ corner }}
* For each input pin: set the state given in the cell file, then switch the pin once each way
* at the table's smallest slew and integrate the current its source delivers over the ramp
* and the settling that follows (a window `per`: two ramps and {{ settle_delays }} nominal delays);
* C = |charge| / Vdd. The switch back comes {{ gap_windows }} windows after the first, so that the
* first switch's tail does not land in the second's window. Generated from templates/pincap.sp.
{% include "common_head.sp" %}
.control
{% include "common_control.sp" %}
* a tighter truncation-error control than the shared trtol 0.05: at tt 0.55 V -40 C that read
* dfrbpq_1's pin charges up to 0.45% low (RESET_B 1.6575 fC; trtol 0.01 1.6638, 0.002 1.6655)
option trtol=0.01
let ipt = 0
let per = 0
let ramp = 0
let tm0 = 0
let tm1 = 0
let tstop = 0
let tmx = 0
let tend = 0
let qa = 0
let qb = 0
let ta1 = 0
let tb1 = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let ramp = slew_min[ipt]*{{ ramp_per_slew }}
  let ramp0 = ramp
  alter vsupply dc = $&vv
  option temp = $&tt
  * a slot long enough for the cell's internal nodes to settle after an input edge
  let per = 2*ramp + {{ settle_delays }}*guess_d[ipt]
{% for c in caps %}
  * pin {{ c.pin }}
  let tm0 = {{ c.nslots }}*per
  let tm1 = tm0 + {{ gap_windows }}*per
  let tstop = tm1 + per
  let tmx = per/20
  let tstep = tstop/997
{% for src in c.sources %}{% for e in src.events %}  let {{ e.svar }} = {{ e.start }}
  let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}  alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} 1 {{ src.last }} ]
{% endfor %}  tran $&tstep $&tstop 0 $&tmx
  let tend = time[length(time) - 1]
  let qa = 0
  let qb = 0
  let ta1 = tm0 + per
  let tb1 = tm1 + per
  meas tran qa integ i(b{{ c.node }}) from=$&tm0 to=$&ta1
  meas tran qb integ i(b{{ c.node }}) from=$&tm1 to=$&tb1
  if tend < tstop*0.9999
    echo "FAIL $&ipt {{ loop.index0 }} pin={{ c.pin }} tend=$&tend" >> results.txt
  else
    echo "C $&ipt {{ loop.index0 }} $&qa $&qb" >> results.txt
  end
  destroy all
{% endfor %}
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
