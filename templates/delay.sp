* zetherm delay deck: {{ cell }}, stimulus {{ stimulus }}, mos_{{ corner }}
* One session: the models load once, then the control loop walks every operating point, input
* slew and output load, measures each with `meas` and appends one line per entry to
* results.txt. Generated from templates/delay.sp.
{% include "common_head.sp" %}
{% for p in probes %}cload{{ loop.index0 }} {{ p.node }} 0 1f
{% endfor %}
.control
{% include "common_control.sp" %}
* the rising loads' currents, whose charge is taken out of the event's energy
save all{% for p in probes %}{% if p.dir == "rise" %} @cload{{ loop.index0 }}[i]{% endif %}{% endfor %}
compose eslew values {{ entry_slew | join(" ") }} 0
compose eload values {{ entry_load | join(" ") }} 0
let nentry = {{ entry_slew | length }}
let nscout = 3
let ipt = 0
let ie = 0
let try = 0
let ok = 0
let s = 0
let l = 0
let fs = 0
let fl = 0
let ramp = 0
let dest = 0
let test = 0
let dset = 0
let per = 0
let tm0 = 0
let tstop = 0
let tmx = 0
let tend = 0
let dmax = 0
let tmaxm = 0
let tmin = 0
let da = 0
let db = 0
let dc = 0
let ta = 0
let tb = 0
let vend = 0
let vrel = 0
let qdd = 0
let qload = 0
let ql = 0
let ilk = 0
let ilq = 0
let tq = 0
let wmul = 1
let eint = 0
{% for p in probes %}let d{{ loop.index0 }} = 0
let t{{ loop.index0 }} = 0
let vp{{ loop.index0 }} = 0
let vf{{ loop.index0 }} = 0
let vt{{ loop.index0 }} = 0
{% endfor %}
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let smin = slew_min[ipt]
  let smax = slew_max[ipt]
  let ramp0 = smin*{{ ramp_per_slew }}
  alter vsupply dc = $&vv
  * measurement thresholds in volts at this supply (meas takes no expressions)
  let vrel = vv*{{ related.th }}
{% for p in probes %}  let vp{{ loop.index0 }} = vv*{{ p.th }}
  let vf{{ loop.index0 }} = vv*{{ p.slew_from }}
  let vt{{ loop.index0 }} = vv*{{ p.slew_to }}
{% endfor %}  option temp = $&tt
  let ie = 0
  let wmul = 1
  while ie < nentry + nscout
    * scouts: A = (smin, lmin), B = (smin, lmax), C = (smax, lmax); each starts from the
    * previous one's result, the table entries from all three
    if ie = 0
      let s = smin
      let l = lmin
      let dest = guess_d[ipt]
      let test = guess_d[ipt]
      let dset = dest
    end
    if ie = 1
      let s = smin
      let l = lmax
      let dest = da*4
      let test = ta*20
      let dset = dest
    end
    if ie = 2
      let s = smax
      let l = lmax
      let dest = db + smax*{{ ramp_per_slew }}
      let test = tb
      let dset = db
    end
    if ie >= nscout
      let s = eslew[ie - nscout]*slew_scale[ipt]
      let l = eload[ie - nscout]
      let fl = (l - lmin)/(lmax - lmin)
      let fs = (s - smin)/(smax - smin)
      let test = ta + (tb - ta)*fl
      let dset = da + (db - da)*fl
      let dest = dset + (dc - db)*fs
    end
    let ramp = s*{{ ramp_per_slew }}
    let try = 0
    * the window after the edge starts as wide as the previous entry's ended (its energy's
    * widening carried over: neighbouring entries of a table settle alike, and each widening
    * reruns the whole event)
    if ie > nscout
      let dest = dest*wmul
    end
    let ok = 0
    while ok = 0
      * slot period: edges before the measured one settle within it
      let per = ramp0 + {{ slot_factor }}*(dset + 2*test)
      let tm0 = {{ nslots }}*per
      let tstop = tm0 + ramp + {{ settle_factor }}*(dest + 3*test)
      let tmx = test*{{ step_factor }}
      let tstep = tstop/997
{% for src in sources %}{% if src.events %}{% for e in src.events %}      let {{ e.svar }} = {{ e.start }}
      let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}      alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} ]
{% endif %}{% endfor %}{% for p in probes %}      alter cload{{ loop.index0 }} = $&l
{% endfor %}      tran $&tstep $&tstop 0 $&tmx
      let tend = time[length(time) - 1]
      let ok = 1
      let dmax = 0
      let tmaxm = 0
      let tmin = 1
{% for p in probes %}      let d{{ loop.index0 }} = -1
      let t{{ loop.index0 }} = -1
      meas tran d{{ loop.index0 }} trig v({{ related.node }}) val=$&vrel {{ related.dir }}=1 td=$&tm0 targ v({{ p.node }}) val=$&vp{{ loop.index0 }} {{ p.dir }}=1 td=$&tm0
      meas tran t{{ loop.index0 }} trig v({{ p.node }}) val=$&vf{{ loop.index0 }} {{ p.dir }}=1 td=$&tm0 targ v({{ p.node }}) val=$&vt{{ loop.index0 }} {{ p.dir }}=1 td=$&tm0
      let vend = v({{ p.node }})[length(time) - 1]
      * the output must end at its new rail, else the edge did not complete
      if abs(vend/vv - {{ p.final }}) > 0.1
        let d{{ loop.index0 }} = -1
      end
      * a delay may be negative (an output that crosses its 50% point before a slow input
      * ramp reaches its own, as at 0.35 V 175 C with a 40 ns ramp): only the sentinel a
      * failed meas leaves behind marks a failure
      if d{{ loop.index0 }} = -1 or t{{ loop.index0 }} <= 0
        let ok = 0
      else
        if d{{ loop.index0 }} > dmax
          let dmax = d{{ loop.index0 }}
        end
        if t{{ loop.index0 }} > tmaxm
          let tmaxm = t{{ loop.index0 }}
        end
        if t{{ loop.index0 }} < tmin
          let tmin = t{{ loop.index0 }}
        end
      end
{% endfor %}      * internal energy of the event (README, "Internal power"): the supply energy from VDD
      * from the start of the measured edge to the end of the window, less the settled leakage
      * of the end state over the same window, less C V^2 for each rising output's load, on a
      * rising and a falling event alike. The ground current is not used: the switching input's
      * gate charge passes through VSS, and a falling event counted there (before issue 15)
      * wrote slgcp_1 CLK->GCLK fall_power [0][0] at tt 1.2 V 25 C as 0.00819 pJ where the VDD
      * energy is 0.0169 pJ (dfrbpq_1 CLK->Q, a rising input: 0.0267 pJ where it is 0.0217).
      * The rising loads' C V^2 is taken as Vdd times the charge their capacitors took in this
      * run: gear's capacitor currents do not sum to C dV under the trapezoidal `integ`, and at a
      * 0.3 pF load the difference is most of the internal energy (inv_1 A->Y rise_power [6][6]
      * at tt 1.2 V 25 C: the load took C V (1 - 6.7e-4), and with C V^2 the entry read 5.95 fJ
      * where a converged run gives 6.235 fJ; with the load's own charge 6.240 fJ).
      let qdd = 0
      let qload = 0
      meas tran qdd integ i(vsupply) from=$&tm0 to=$&tend
{% for p in probes %}{% if p.dir == "rise" %}      let ql = 0
      meas tran ql integ @cload{{ loop.index0 }}[i] from=$&tm0 to=$&tend
      let qload = qload + ql
{% endif %}{% endfor %}      let ilk = i(vsupply)[length(time) - 1]
      let eint = -vv*(qdd - ilk*(tend - tm0)) - vv*qload
      * the event's energy must have settled by the end of the window: the supply current's
      * change over the window's last quarter, carried over the window, under 1% of it. The
      * window follows the outputs' delay and transition, and some events go on inside the cell
      * after the output has switched (dllrq_1 RESET_B->Q clear at tt 1.2 V 25 C [0][0]: Q falls
      * 62 ps after the edge's start, the VDD energy is 8.8 fJ at 0.18 ns and 17.0 fJ from 0.3 ns
      * on; a window of 1.5 x (delay + 3 transitions) wrote 12.9 fJ)
      let tq = tend - 0.25*(tend - tm0)
      let ilq = 0
      meas tran ilq find i(vsupply) at=$&tq
      if tend < tstop*0.9999
        let ok = 0
      end
      let try = try + 1
      if ok = 1
        * a maximum step far above the transition found: the estimate was off, redo
        if tmx > tmin*{{ step_refine }}
          let ok = 0
          let test = tmin
        else
          * an unsettled energy widens the window after the edge alone, x2 each time, to at most
          * {{ energy_widen_max }} times its own width, carried or not (a tail that never settles
          * must not grow the window from one entry to the next without bound)
          if ie >= nscout and wmul < {{ energy_widen_max }} and abs(ilk - ilq)*(tend - tm0)*vv > 0.01*abs(eint) + 1e-18
            let ok = 0
            let dest = dest*2
            let wmul = wmul*2
          end
        end
      else
        * the edge did not complete inside the window: widen it
        let dest = dest*4
        let dset = dset*4
        let test = test*2
      end
      if ok = 0 and try > {{ max_tries }}
        echo "FAIL $&ipt $&ie tstop=$&tstop tend=$&tend" >> results.txt
        let ok = 1
        let ie = nentry + nscout
        let ipt = npt
      end
      destroy all
    end
    if ie = 0
      let da = dmax
      let ta = tmaxm
    end
    if ie = 1
      let db = dmax
      let tb = tmaxm
    end
    if ie = 2
      let dc = dmax
    end
    if ie >= nscout and ie < nentry + nscout
      echo "R $&ipt $&ie{% for p in probes %} $&d{{ loop.index0 }} $&t{{ loop.index0 }}{% endfor %} $&eint" >> results.txt
    end
    let ie = ie + 1
  end
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
