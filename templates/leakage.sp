* zetherm leakage deck: {{ cell }}, mos_{{ corner }}
* For each state of the cell file (inputs and stored value, named by its `when`): drive the
* cell into it, let it settle, and average the supply current over the last part of the
* window. The state counts as settled when the averages over the two last quarters agree
* within 1%; otherwise the window grows. Lines: L <point> <state> <leakage power W>.
* Generated from templates/leakage.sp.
{% include "common_head.sp" %}
.control
{% include "common_control.sp" %}
let ipt = 0
let per = 0
let tstop = 0
let tq2 = 0
let tq3 = 0
let tmx = 0
let tend = 0
let i3 = 0
let i4 = 0
let tries = 0
let ok = 0
let settle = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let ramp0 = slew_min[ipt]*{{ ramp_per_slew }}
  alter vsupply dc = $&vv
  option temp = $&tt
  let settle = {{ settle_delays }}*guess_d[ipt]
{% for c in cases %}
  * state {{ loop.index0 }}: {{ c.when }}
  let tries = 0
  let ok = 0
  while ok = 0
    let per = ramp0 + settle
    let tstop = ({{ c.nslots }} + 1)*per
    let tq2 = tstop - per*0.5
    let tq3 = tstop - per*0.25
    let tmx = per/20
    let tstep = tstop/997
{% for src in c.sources %}{% for e in src.events %}    let {{ e.svar }} = {{ e.start }}
    let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}    alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} 1 {{ src.last }} ]
{% endfor %}    tran $&tstep $&tstop 0 $&tmx
    let tend = time[length(time) - 1]
    let i3 = 0
    let i4 = 0
    meas tran i3 avg i(vsupply) from=$&tq2 to=$&tq3
    meas tran i4 avg i(vsupply) from=$&tq3 to=$&tend
    let ok = 1
    if tend < tstop*0.9999 or abs(i3 - i4) > 0.01*abs(i4)
      let ok = 0
    end
    destroy all
    if ok = 0
      let settle = settle*4
      let tries = tries + 1
      if tries > {{ max_tries }}
        echo "FAIL $&ipt {{ loop.index0 }} not_settled" >> results.txt
        let ok = 1
      end
    else
      let i4 = -i4*vv
      echo "L $&ipt {{ loop.index0 }} $&i4" >> results.txt
    end
  end
{% endfor %}
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
