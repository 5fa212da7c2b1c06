* zetherm input internal-power deck: {{ cell }}, mos_{{ corner }}
* For each input-power case of the cell file (a pin, the state named by its `when`), and for
* every input slew of the power table: switch the pin away and back, and integrate the supply
* energy of each edge over a window long enough for the cell to settle, less the settled
* leakage over the same window. An edge that moves an output is still simulated (to reach the
* next edge's state) but its energy belongs to the output's internal_power group.
* Lines: P <point> <case> <slew> <energy of the rising edge> <energy of the falling edge>.
* Generated from templates/inpower.sp.
{% include "common_head.sp" %}
.control
{% include "common_control.sp" %}
compose pslew values {{ power_slews | join(" ") }} 0
let nslew = {{ power_slews | length }}
let ipt = 0
let is = 0
let per = 0
let ramp = 0
let tm0 = 0
let tm1 = 0
let tstop = 0
let tmx = 0
let tend = 0
let qa = 0
let qb = 0
let ilk = 0
let ia = 0
let ia1 = 0
let ib1 = 0
let ta1 = 0
let tb1 = 0
let ea = 0
let eb = 0
let settle = 0
let emax = 0
let tries = 0
let ok = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let ramp0 = slew_min[ipt]*{{ ramp_per_slew }}
  alter vsupply dc = $&vv
  option temp = $&tt
{% for c in cases %}
  * case {{ loop.index0 }}: pin {{ c.pin }} when {{ c.when }}
  * each case starts from the point's base window: one slow case must not stretch the rest
  let settle = {{ settle_delays }}*guess_d[ipt]
  let is = 0
  while is < nslew
    let ramp = pslew[is]*slew_scale[ipt]*{{ ramp_per_slew }}
    let tries = 0
    let ok = 0
    while ok = 0
      let per = 2*ramp + ramp0 + settle
      let tm0 = {{ c.nslots }}*per
      let tm1 = tm0 + per
      let tstop = tm1 + per
      let tmx = per/50
      let tstep = tstop/997
{% for src in c.sources %}{% for e in src.events %}      let {{ e.svar }} = {{ e.start }}
      let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}      alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} 1 {{ src.last }} ]
{% endfor %}      tran $&tstep $&tstop 0 $&tmx
      let tend = time[length(time) - 1]
      let qa = 0
      let qb = 0
      meas tran qa integ i(vsupply) from=$&tm0 to=$&tm1
      meas tran qb integ i(vsupply) from=$&tm1 to=$&tend
      * the settled current after each edge, read at the end of its own window (the two
      * edges leave different states, with different leakage); each window must be flat over
      * its last quarter
      let ilk = i(vsupply)[length(time) - 1]
      let ta1 = tm1 - per*0.25
      let tb1 = tend - per*0.25
      meas tran ia find i(vsupply) at=$&tm1
      meas tran ia1 find i(vsupply) at=$&ta1
      meas tran ib1 find i(vsupply) at=$&tb1
      let ea = -vv*(qa - ia*(tm1 - tm0))
      let eb = -vv*(qb - ilk*(tend - tm1))
      let ok = 1
      if tend < tstop*0.9999
        let ok = 0
      end
      * settled when what is still moving in the last quarter of a window, carried over the
      * whole window, is under 1% of the larger edge of the toggle, or when the current is
      * within 1% of its own settled leakage. Why both: a node that rebalances by leakage
      * alone drifts for microseconds (dfrbp_2, D under reset, tt 1.2 V 25 C: -12 nA at 2 ns
      * decaying to within 1.8% of the -0.472 nA leakage only after 2 us). What is left then
      * is a leakage current, charged to leakage_power, and the toggle's edges (-0.61 and
      * +1.15 fJ there) moved by under 0.05 fJ from 0.5 us to 2 us windows.
      let emax = abs(ea)
      if abs(eb) > emax
        let emax = abs(eb)
      end
      if abs(ia - ia1)*per*vv > 0.01*emax + 1e-19 and abs(ia - ia1) > 0.01*abs(ia)
        let ok = 0
      end
      if abs(ilk - ib1)*per*vv > 0.01*emax + 1e-19 and abs(ilk - ib1) > 0.01*abs(ilk)
        let ok = 0
      end
      destroy all
      if ok = 0
        let settle = settle*4
        let tries = tries + 1
        if tries > {{ max_tries }}
          echo "FAIL $&ipt {{ loop.index0 }} $&is window_or_convergence" >> results.txt
          let ok = 1
        end
      end
    end
{% if c.first_rises %}    echo "P $&ipt {{ loop.index0 }} $&is $&ea $&eb" >> results.txt
{% else %}    echo "P $&ipt {{ loop.index0 }} $&is $&eb $&ea" >> results.txt
{% endif %}    let is = is + 1
  end
{% endfor %}
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
