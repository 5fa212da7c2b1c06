* zetherm leakage deck: {{ cell }}, mos_{{ corner }}
* For each state of the cell file (inputs and stored value, named by its `when`): drive the
* cell into it one slot per input step, then hold every input for a time H and read the
* supply current at H/100, H/10 and H after the state is reached. The state counts as settled
* when the three agree within {{ settle_pct }}% of the last (two decades of time without a change:
* internal nodes between two off transistors settle over 10 us to 1 ms at 1.2 V 25 C, and not
* monotonically, so a test over one short window stops early); otherwise H grows tenfold. The
* outputs must sit at the levels the `when` names, else the slots grow (the state was not
* reached). A run that stops short of its end (ngspice's "timestep too small" at an input edge
* under a maximum step sized for a long hold: sg13g2_dlhq_1 D&!GATE&Q at ff 1.65 V -40 C, H =
* 0.39 s) runs again with eight times the time points over the hold, not a longer hold.
* Lines: L <point> <state> <leakage power W> <hold H accepted, s>.
* Generated from templates/leakage.sp.
{% include "common_head.sp" %}
.control
{% include "common_control.sp" %}
let ipt = 0
let per = 0
let hold = 0
let tstate = 0
let tstop = 0
let ta = 0
let tb = 0
let tmx = 0
let tend = 0
let ia = 0
let ib = 0
let ic = 0
let vo = 0
let tries = 0
let slots = 0
let ok = 0
let lvl = 0
let settle = 0
let hpts = 0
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
  let slots = 0
  let ok = 0
  let per = ramp0 + settle
  let hold = {{ hold_slots }}*per
  let hpts = {{ hold_points }}
  while ok = 0
    let tstate = {{ c.nslots }}*per
    let tstop = tstate + hold
    let ta = tstate + hold/100
    let tb = tstate + hold/10
    let tmx = hold/hpts
    let tstep = per/20
{% for src in c.sources %}{% for e in src.events %}    let {{ e.svar }} = {{ e.start }}
    let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}    alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} 1 {{ src.last }} ]
{% endfor %}    tran $&tstep $&tstop 0 $&tmx
    let tend = time[length(time) - 1]
    let ia = 0
    let ib = 0
    let ic = 0
    meas tran ia find i(vsupply) at=$&ta
    meas tran ib find i(vsupply) at=$&tb
    let ic = i(vsupply)[length(time) - 1]
    let lvl = 1
{% for o in c.outputs %}    let vo = v({{ o.node }})[length(time) - 1]
    if vo {{ o.wrong }} 0.5*vv
      let lvl = 0
    end
{% endfor %}    let ok = 1
    if tend < tstop*0.9999
      let ok = 3
    end
    destroy all
    if ok = 3
      * the run stopped short: a finer maximum step, the same hold
      let ok = 0
      let hpts = hpts*8
      let tries = tries + 1
      if tries > {{ max_tries }}
        echo "FAIL $&ipt {{ loop.index0 }} run_stopped_short" >> results.txt
        let ok = 2
      end
    else
    if lvl = 0
      * the state was not reached: longer slots
      let ok = 0
      let settle = settle*4
      let per = ramp0 + settle
      let slots = slots + 1
      if slots > {{ max_tries }}
        echo "FAIL $&ipt {{ loop.index0 }} state_not_reached" >> results.txt
        let ok = 2
      end
    else
      if ok = 1
        if abs(ia - ic) > {{ settle_frac }}*abs(ic) or abs(ib - ic) > {{ settle_frac }}*abs(ic)
          let ok = 0
        end
      end
      if ok = 0
        let hold = hold*10
        let tries = tries + 1
        if tries > {{ max_tries }}
          echo "FAIL $&ipt {{ loop.index0 }} not_settled" >> results.txt
          let ok = 2
        end
      end
    end
    end
    if ok = 1
      let ic = -ic*vv
      echo "L $&ipt {{ loop.index0 }} $&ic $&hold" >> results.txt
    end
  end
{% endfor %}
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
