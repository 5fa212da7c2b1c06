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
let ja2 = 0
let ja3 = 0
let ja4 = 0
let ja5 = 0
let jb2 = 0
let jb3 = 0
let jb4 = 0
let jb5 = 0
let fa1 = 0
let fa2 = 0
let fa3 = 0
let fb1 = 0
let fb2 = 0
let fb3 = 0
let sfa = 0
let sfb = 0
let tq1 = 0
let tq2 = 0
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
      * the same quarter-window drift at 1/16 and 1/4 of each window after its edge (see the
      * scale-free test below)
      let tq1 = tm0 + per*0.046875
      let tq2 = tm0 + per*0.0625
      meas tran ja3 find i(vsupply) at=$&tq1
      meas tran ja2 find i(vsupply) at=$&tq2
      let tq1 = tm0 + per*0.1875
      let tq2 = tm0 + per*0.25
      meas tran ja5 find i(vsupply) at=$&tq1
      meas tran ja4 find i(vsupply) at=$&tq2
      let tq1 = tm1 + per*0.046875
      let tq2 = tm1 + per*0.0625
      meas tran jb3 find i(vsupply) at=$&tq1
      meas tran jb2 find i(vsupply) at=$&tq2
      let tq1 = tm1 + per*0.1875
      let tq2 = tm1 + per*0.25
      meas tran jb5 find i(vsupply) at=$&tq1
      meas tran jb4 find i(vsupply) at=$&tq2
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
      * A third way to settle: a scale-free tail. Under reset, D switching on the pass device
      * of an isolated node charges that node in subthreshold, with a current excess falling as
      * 1/t for as long as the node takes to reach its leakage balance (dfrbpq_1, D under reset,
      * tt 0.6 V -40 C: net10 between XN0 and the off XN1 climbs from 0.03 V to 0.50 V; the
      * excess over the -7.71 pA leakage is 1.5 nA at 10 ns, 0.18 nA at 100 ns, 17 pA at 1 us,
      * 0.3 pA at 40 us, within 1% only after ~150 us; reltol 1e-6 abstol 1e-16 move the edges
      * by under 0.03%, so this is physics, not noise). For i = il + A/t the drift carried over
      * a window, |i(T) - i(0.75T)|*T*vdd = A*vdd/3, is the same at every window (measured
      * 3.0..4.0e-18 J from 11 ns to 10 us windows against a 2.7e-18 J limit, so no window
      * passes), and each 4x window adds ~A*vdd*ln4 (1.4..2.1e-17 J, ~6% of the -2.6e-16 J
      * edge) until the node settles near 1 ms. Such a window cannot be simulated in this deck:
      * edge times reach ngspice as 6-digit text, so past ~1 us the 0.34 ns ramp is distorted
      * (-12% at a 10 us window, collapsed at 165 us, where the edge energies flip sign). The
      * remainder of such a tail is leakage-limited and is left to leakage, as above. It is
      * recognised inside one run: the drift scaled by its sub-window, measured over the last
      * quarter of 1/16, 1/4 and all of the window after the edge, changes by under a factor
      * 1.43 twice in a row, with one sign (measured 0.80..1.19 on that tail; a single
      * exponential tail cannot do that: its ratio is 8x at T = tau, 1.2x at 4 tau, ~0 at 16 tau).
      let fa1 = ja2 - ja3
      let fa2 = 4*(ja4 - ja5)
      let fa3 = 16*(ia - ia1)
      let fb1 = jb2 - jb3
      let fb2 = 4*(jb4 - jb5)
      let fb3 = 16*(ilk - ib1)
      let sfa = 0
      if fa1*fa2 > 0 and fa2*fa3 > 0
        if abs(fa2) > 0.7*abs(fa1) and abs(fa2) < 1.43*abs(fa1) and abs(fa3) > 0.7*abs(fa2) and abs(fa3) < 1.43*abs(fa2)
          let sfa = 1
        end
      end
      let sfb = 0
      if fb1*fb2 > 0 and fb2*fb3 > 0
        if abs(fb2) > 0.7*abs(fb1) and abs(fb2) < 1.43*abs(fb1) and abs(fb3) > 0.7*abs(fb2) and abs(fb3) < 1.43*abs(fb2)
          let sfb = 1
        end
      end
      if abs(ia - ia1)*per*vv > 0.01*emax + 1e-19 and abs(ia - ia1) > 0.01*abs(ia) and sfa = 0
        let ok = 0
      end
      if abs(ilk - ib1)*per*vv > 0.01*emax + 1e-19 and abs(ilk - ib1) > 0.01*abs(ilk) and sfb = 0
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
