* zetherm constraint deck: {{ cell }}, {{ constraint }} ({{ relation }}, {{ check }}), mos_{{ corner }}
* One session: the models load once, then for every operating point and table entry
* (constrained-pin slew x related-pin slew) the offset between the constrained edge and the
* reference edge is found by bisection inside this control loop:
*   calibrate: a run at the relaxed offset (pushout) or the failing offset (stay) gives the
*              point's delay and time scale;
*   bracket:   from the neighbouring entry's answer, widen until one offset passes and one fails;
*   bisect:    until the bracket is narrower than max(1 ps, 1% of the value), scaled with the
*              point's delay.
* Pass criterion, {{ check }}: {% if check == "pushout" %}the {{ probe.dir }} of {{ probe.pin }} happens and its delay is at most
* (1 + {{ pushout }}) x the relaxed delay, and {{ probe.pin }} ends at its new level{% else %}{{ probe.pin }} never makes the wrong {{ probe.dir }} transition
* (it stays on the far side of its {{ probe.th }} threshold){% endif %}.
* Lines appended to results.txt: K <point> <entry> <offset> <steps> <limited>.
* Generated from templates/constraint.sp.
{% include "common_head.sp" %}
cload {{ probe.node }} 0 {{ load }}
.control
{% include "common_control.sp" %}
* a constraint is a pass/fail decision against a 10% pushout: at the kit's supplies reltol 1e-3
* is enough. Measured on dfrbpq_1 setup (D rising), 16 entries at 1.2 V: every answer within
* 4 ps (about the bisection's resolution) of reltol 1e-4, for 35% less CPU. Below them it is
* not, where the delay moves slowly with the offset: dfrbpq_1 hold_rising rise [2][2] at tt
* 0.55 V -40 C (the delay within 1% of the criterion over 3 ns of offset) read -1.21 ns at
* 1e-3, -0.51 ns at 1e-4, and an independent search (check) -0.52 to -0.70 ns. Set per point.
compose econ values {{ entry_con | join(" ") }} 0
compose erel values {{ entry_rel | join(" ") }} 0
compose ei values {{ entry_i | join(" ") }} 0
compose ej values {{ entry_j | join(" ") }} 0
let nentry = {{ entry_con | length }}
let nrel = {{ nrel }}
let res = vector(nentry + 1)
let nstep = vector(nentry + 1)
let dcalj = vector(nentry + 1)
let tcalj = vector(nentry + 1)
{% if check != "pushout" %}* a stay check's failing calibration offset, per column: the search floor never comes
* closer than it (the time scale no longer holds the offset, so -xrelax shrinks after it)
let xcalj = vector(nentry + 1)
let xcal = 0
{% endif %}let kcal = 0
let ipt = 0
let ie = 0
let phase = 0
let x = 0
let xhi = 0
let xlo = 0
let xrelax = 0
let xfloor = 0
let wstep = 0
let tol = 0
let steps = 0
let limited = 0
let nretry = 0
let pass = 0
let dcal = 0
let tcal = 0
let d = 0
let tw = 0
let vend = 0
let vext = 0
let tref = 0
let tcon = 0
let tref_s = 0
let tcon_s = 0
let rampr = 0
let rampc = 0
let base = 0
let per = 0
let tstop = 0
let tmx = 0
let tend = 0
let guess = 0
let lokn = 0
let fv = 0
let fk = 0
let fhi = 0
let flo = 0
let khi = 0
let klo = 0
let side = 0
let bis = 0
let wlast = 0
let m = 0
let xs = 0
let rfhi = 0
let rflo = 0
let sl = 0
let sk = 0
let tries = 0
let done = 0
let vthr = 0
let vthc = 0
let vthp = 0
let vfin = 0
let ii = 0
let jj = 0
let k = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let smin = slew_min[ipt]
  let ramp0 = smin*{{ ramp_per_slew }}
  alter vsupply dc = $&vv
  option temp = $&tt
  if vv < {{ tight_below }}
    option reltol=1e-4
  else
    option reltol=1e-3
  end
  let vthr = vv*{{ reference.th }}
  let vthc = vv*{{ constrained.th }}
  let vthp = vv*{{ probe.th }}
  let dcal = guess_d[ipt]
  let tcal = guess_d[ipt]
  let sk = 0
  let ie = 0
  while ie < nentry
    let ii = ei[ie]
    let jj = ej[ie]
    let rampc = econ[ie]*slew_scale[ipt]*{{ ramp_per_slew }}
    let rampr = erel[ie]*slew_scale[ipt]*{{ ramp_per_slew }}
    let steps = 0
    let limited = 0
    let nretry = 0
    let done = 0
    let tries = 0
{% if trigger_var == "tcon" %}    * the delay runs from the constrained edge, so it depends on the constrained slew:
    * calibrate once per constrained slew (first column), or for every entry of a 1-D table
    let kcal = ii
    let phase = 0
    if jj > 0 and nrel > 1
      let dcal = dcalj[kcal]
      let tcal = tcalj[kcal]
{% if check != "pushout" %}      let xcal = xcalj[kcal]
{% endif %}      let phase = 1
    end
{% else %}    * the delay runs from the reference edge, so it depends on the related slew: calibrate
    * once per related slew (first row), or for every entry of a 1-D table
    let kcal = jj
    let phase = 0
    if ii > 0 and nrel > 1
      let dcal = dcalj[kcal]
      let tcal = tcalj[kcal]
{% if check != "pushout" %}      let xcal = xcalj[kcal]
{% endif %}      let phase = 1
    end
{% endif %}
    while done = 0
      * --- time scale and search limits of this point
      let per = ramp0 + {{ settle_factor }}*(dcal + 2*tcal)
      let xrelax = per + rampr + rampc
{% if same_pin %}      * a pulse narrower than its two half-ramps never reaches full swing: that is the floor
      let xfloor = (rampr + rampc)*0.5
{% else %}      let xfloor = -xrelax
{% if check != "pushout" %}      * (sdfbbp_1 nonseq_hold_set at tt 0.8 V -40 C passed at -xrelax once calibrated)
      if xfloor > xcal
        let xfloor = xcal
      end
{% endif %}{% endif %}      if phase = 1
        * first bracketing step of this entry: start from the neighbouring entry's answer
        let tol = {{ res_floor }}
        if dcal > 1e-10
          let tol = {{ res_floor }}*dcal/1e-10
        end
        if ie = 0
          let guess = 0
        else
          if jj > 0
            let guess = res[ie - 1]
            if ii > 0
              let guess = res[ie - 1] + res[ie - nrel] - res[ie - nrel - 1]
            end
          else
            let guess = res[ie - nrel]
          end
        end
        if guess < xfloor
          let guess = xfloor
        end
        let wstep = 2*tol + 0.02*abs(guess)
        * along the first row and column the guess is the last answer at another slew, and
        * the answer moves with the ramp: on dfrbpq_1 at 1.2 V 25 C by 2-18% of the change in
        * ramp. Start at 5% of it rather than widen from 2% of the guess.
        if jj > 0 and ii = 0
          let wstep = wstep + 0.05*abs(rampr - erel[ie - 1]*slew_scale[ipt]*{{ ramp_per_slew }})
        end
        if jj = 0 and ie > 0
          let wstep = wstep + 0.05*abs(rampc - econ[ie - nrel]*slew_scale[ipt]*{{ ramp_per_slew }})
        end
        if ie = 0
          let wstep = 0.25*(dcal + rampr + rampc)
        end
        let xhi = guess + wstep
        let xlo = guess - wstep
        if xlo < xfloor
          let xlo = xfloor
        end
        let x = xhi
        let lokn = 0
        let khi = 0
        let klo = 0
        let side = 0
        let bis = 0
        let phase = 2
{% if check == "pushout" %}        if sk = 1
          * the previous entry left the slope of the delay against the offset near its
          * answer: probe the guess itself, then step to where that slope puts the criterion
          let x = guess
          let phase = 8
        end
{% endif %}
      end
      * --- offsets for this phase
      if phase = 0
{% if check == "pushout" %}        let x = xrelax
{% else %}        let x = {% if same_pin %}xfloor{% else %}-xrelax{% endif %}
{% endif %}      end
      * --- place the edges: reference at its 50% point tref, constrained at tref -/+ x
      let base = {{ nslots }}*per
{% if relation == "before" %}      if x > 0
        let tref = base + x + rampr + rampc
      else
        let tref = base + rampr + rampc
      end
      let tcon = tref - x
{% else %}      if x < 0
        let tref = base - x + rampr + rampc
      else
        let tref = base + rampr + rampc
      end
      let tcon = tref + x
{% endif %}      let tref_s = tref - rampr*0.5
      let tcon_s = tcon - rampc*0.5
      if tcon > tref
        let tstop = tcon + rampc + {{ settle_factor }}*(dcal + 3*tcal)
      else
        let tstop = tref + rampr + {{ settle_factor }}*(dcal + 3*tcal)
      end
{% if check == "pushout" %}      if tstop < {{ trigger_var }} + (1 + {{ pushout }})*dcal*2 + 3*tcal
        let tstop = {{ trigger_var }} + (1 + {{ pushout }})*dcal*2 + 3*tcal
      end
{% else %}      * a stay must also see a late wrong transition: near its balance point a flop resolves
      * slowly (dfrbpq_1 removal [0][0] at tt 0.55 V -40 C: Q rose 124 ns, 25 time scales, after
      * CLK at 0.11 ns from the boundary, and 3.75 time scales put the answer 0.62 ns early)
      let tstop = tstop + {{ stay_tail }}*dcal
{% endif %}      let tmx = tcal*{{ step_factor }}
      let tstep = tstop/997
{% for src in sources %}{% if src.events %}{% for e in src.events %}      let {{ e.svar }} = {{ e.start }}
      let {{ e.evar }} = {{ e.svar }} + {{ e.ramp }}
{% endfor %}      alter @v{{ src.name }}u[pwl] = [ 0 {{ src.init }}{% for e in src.events %} $&{{ e.svar }} {{ e.from }} $&{{ e.evar }} {{ e.to }}{% endfor %} ]
{% endif %}{% endfor %}      tran $&tstep $&tstop 0 $&tmx
      let tend = time[length(time) - 1]
      let d = -1
      let pass = 0
{% if check == "pushout" %}      meas tran d trig v({{ trigger.node }}) val=$&{{ trigger.thv }} {{ trigger.dir }}=1 td={{ "$&" ~ trigger_var }}_s targ v({{ probe.node }}) val=$&vthp {{ probe.dir }}=1 td={{ "$&" ~ trigger_var }}_s
      let vend = v({{ probe.node }})[length(time) - 1]
      let fk = 0
      if d > 0 and abs(vend/vv - {{ probe.final }}) < 0.1
        * how far this offset is from the criterion: the interpolation's measure
        let fv = d - (1 + {{ pushout }})*dcal
        let fk = 1
        if phase = 0 or d <= (1 + {{ pushout }})*dcal
          let pass = 1
        end
      end
{% else %}      let fk = 0
      * stays: no crossing of the probe threshold in the wrong direction anywhere in the last
      * slot (a latch can pass the wrong value before the reference edge, not only after it)
      let tw = -1
      meas tran tw when v({{ probe.node }})=$&vthp {{ probe.dir }}=1 td=$&base
      let pass = 1
      if tw > 0
        let pass = 0
        * time scale: from the last edge before the wrong transition to it. Not from the
        * earlier edge: that holds the offset too, and since the calibration's offset is sized
        * from the time scale, each calibration grew the next (dfrbpq_1 removal at tt 1.2 V
        * 25 C: 36 ns by the fourth column, windows of 360 ns and a bisection tolerance of
        * 364 ps, answers 170 ps off a 10 ps sweep). From the edge's 50% point, where offsets
        * and delays are measured, not from its ramp's start: that held half the ramp, and the
        * bisection's stop with it (slgcp_1 GATE setup_rising fall_constraint [3][3] at tt 1.2 V
        * 25 C: 2.43 ns from the start of a 4.18 ns ramp, a 24 ps stop, the answer 8.8 ps above
        * an independent search's; from the 50% point 0.34 ns and a 3.4 ps stop)
        let d = tw - tref
        if tcon > tref and tw > tcon
          let d = tw - tcon
        end
        if tcon < tref and tw < tref
          let d = tw - tcon
        end
        if d < 1e-12
          let d = 1e-12
        end
      end
      if phase = 0
        * the calibration run sits at the failing offset: it must show the wrong transition
        let pass = 1 - pass
      end
{% endif %}      if tend < tstop*0.9999
        let pass = -1
      end
      * --- advance the state machine (before `destroy all`: the measured d lives in this plot)
      * a bisection probe that lands on the metastable offset can stop with `timestep too
      * small' (dfrbpq_1 recovery at tt 0.5 V -40 C: node net12 balanced, 842 ns into a 1.39 us
      * window). Any offset inside the bracket is a valid probe, so move a quarter of the way
      * towards the passing end, away from the balance point, and try again, at most 3 times.
      if phase = 4 and pass < 0 and nretry < 3
        let nretry = nretry + 1
        let steps = steps + 1
        let x = x + 0.25*(xhi - x)
        let pass = -2
      end
      * the same outside a bracket: a probe aimed along the slope (phase 8) lands next to the
      * balance point by design (sdfbbp_1 removal at tt 0.5 V -40 C, `timestep too small' on
      * node resetbb); step towards the passing side, the larger offset
      if pass < 0 and nretry < 3
        if phase = 2 or phase = 3 or phase = 8
          let nretry = nretry + 1
          let steps = steps + 1
          let x = x + 2*tol + 0.1*wstep
          if phase = 2
            let xhi = x
          end
          if phase = 3
            if x > 0.5*(xlo + xhi)
              let x = 0.5*(xlo + xhi)
            end
            let xlo = x
          end
          let pass = -2
        end
      end
      if phase > 0 and pass = -1
        echo "FAIL $&ipt $&ie nonconvergence x=$&x tend=$&tend tstop=$&tstop" >> results.txt
        let done = 1
        let ie = nentry
        let ipt = npt
        let phase = 9
      end
      if phase = 4 and pass > -2
        let steps = steps + 1
        let wlast = xhi - xlo
        if pass = 1
          let xhi = x
          let fhi = fv
          let rfhi = fv
          let khi = fk
          * Illinois: the same end moved twice, so halve the other end's weight
          if side = 1
            let flo = flo*0.5
          end
          let side = 1
        else
          let xlo = x
          let flo = fv
          let rflo = fv
          let klo = fk
          if side = -1
            let fhi = fhi*0.5
          end
          let side = -1
        end
        * an interpolation that did not halve the bracket is followed by a bisection
        let bis = 0
        if xhi - xlo > 0.5*wlast
          let bis = 1
        end
      end
      if phase = 3 and pass > -2
        * looking for a failing lower end
        let steps = steps + 1
        if pass = 1
          let xhi = xlo
          let fhi = fv
          let rfhi = fv
          let khi = fk
          if xlo <= xfloor
{% if same_pin %}            * passes at the floor: the pulse width is limited by its own ramps
            let limited = 1
            let res[ie] = xhi
            echo "K $&ipt $&ie $&xhi $&steps $&limited" >> results.txt
            let done = 1
{% else %}            echo "FAIL $&ipt $&ie no_failing_offset_above x=$&xfloor" >> results.txt
            let done = 1
            let ie = nentry
            let ipt = npt
{% endif %}          else
            let wstep = wstep*2
            let xlo = xlo - wstep
            if xlo < xfloor
              let xlo = xfloor
            end
            let x = xlo
          end
        else
          let flo = fv
          let rflo = fv
          let klo = fk
          let phase = 4
        end
      end
      if phase = 2 and pass > -2
        * looking for a passing upper end
        let steps = steps + 1
        if pass = 1
          let fhi = fv
          let rfhi = fv
          let khi = fk
          if lokn = 1
            let phase = 4
          else
            let x = xlo
            let phase = 3
          end
        else
          let lokn = 1
          let xlo = xhi
          let flo = fv
          let rflo = fv
          let klo = fk
          let wstep = wstep*2
          let xhi = xhi + wstep
          let x = xhi
          if xhi > xrelax
            echo "FAIL $&ipt $&ie no_passing_offset_below x=$&xrelax" >> results.txt
            let done = 1
            let ie = nentry
            let ipt = npt
          end
        end
      end
{% if check == "pushout" %}      if phase = 8 and pass > -2
        * the guess was probed: aim 0.45 tol beyond where the last entry's slope puts the
        * criterion (at least 0.9 tol away), so that a good aim brackets at once
        let steps = steps + 1
        if pass = 1
          let xhi = x
          let fhi = fv
          let rfhi = fv
          let khi = fk
          let xs = x - wstep
          if fk = 1
            let xs = x + fv/sl - 0.45*tol
            if xs > x - 0.9*tol
              let xs = x - 0.9*tol
            end
          end
          if xs < xfloor
            let xs = xfloor
          end
          let wstep = x - xs
          let xlo = xs
          let x = xs
          let phase = 3
        else
          let xlo = x
          let flo = fv
          let rflo = fv
          let klo = fk
          let xs = x + wstep
          if fk = 1
            let xs = x + fv/sl + 0.45*tol
            if xs < x + 0.9*tol
              let xs = x + 0.9*tol
            end
          end
          if xs > xrelax
            let xs = xrelax
          end
          let wstep = xs - x
          let xhi = xs
          let x = xs
          let lokn = 1
          let phase = 2
        end
      end
{% endif %}      if phase = 0
        * a calibration is only valid if its slots were at least half as long as the ones it
        * sizes (dcal + 2 tcal = 2d after it): slots too short for the cell leave the state of
        * the earlier slots unfinished, and the measured delay is of a half-switched cell
        * (dfrbpq_1 mpw_reset_low at tt 0.7 V -40 C: 754 ps from a 86 ps guess, 1.45 ns in
        * slots sized from it). Otherwise run it again with slots sized from what it measured.
        * Half, not all: on dfrbpq_1 hold at 1.2 V 25 C, runs again in slots 1.3-2x longer moved
        * the calibrated delay by 0.1% or less, and a run again costs a transient per column.
        * (A stay check's d runs from the earlier edge, so it holds the offset too: not a delay.)
        if pass = 1 and {% if check == "pushout" %}d > dcal + 2*tcal{% else %}0{% endif %}
          let pass = 0
          let dcal = d
          let tcal = d
          let tries = tries + 1
          if tries > {{ max_tries }}
            echo "FAIL $&ipt $&ie calibration_window x=$&x d=$&d" >> results.txt
            let done = 1
            let ie = nentry
            let ipt = npt
          end
        else
        if pass = 1
          let dcal = d
          let tcal = dcal*0.5
          let dcalj[kcal] = dcal
          let tcalj[kcal] = tcal
{% if check != "pushout" %}          let xcal = x
          let xcalj[kcal] = x
{% endif %}          let phase = 1
        else
          let tries = tries + 1
          let dcal = dcal*4
          let tcal = tcal*4
          if tries > {{ max_tries }}
            echo "FAIL $&ipt $&ie calibration x=$&x tend=$&tend" >> results.txt
            let done = 1
            let ie = nentry
            let ipt = npt
          end
        end
        end
      end
      if phase = 4 and done = 0 and pass > -2
        * bisect until the bracket is narrower than max(1 ps, 1% of the value), the 1 ps
        * scaled with the point's delay over 100 ps
        let tol = {{ res_floor }}
        if dcal > 1e-10
          let tol = {{ res_floor }}*dcal/1e-10
        end
        if {{ res_fraction }}*abs(xhi) > tol
          let tol = {{ res_fraction }}*abs(xhi)
        end
        if xhi - xlo > tol
          let x = 0.5*(xhi + xlo)
          if khi = 1 and klo = 1 and bis = 0
            * both ends measured a delay: aim where the delay meets the criterion
            * (regula falsi), at least 0.45 tol inside the bracket so that a good aim and
            * one more probe on its other side close it
            let m = 0.45*tol
            let xs = xhi - fhi*(xhi - xlo)/(fhi - flo)
            if xs > xhi - m
              let xs = xhi - m
            end
            if xs < xlo + m
              let xs = xlo + m
            end
            let x = xs
          end
        else
          * both ends were simulated (xhi passed, xlo failed): this is the answer. Simulating
          * them again in the same session gives the same waveforms, so it checks nothing.
          let res[ie] = xhi
          let sk = 0
          if khi = 1 and klo = 1 and rflo > rfhi
            let sl = (rflo - rfhi)/(xhi - xlo)
            let sk = 1
          end
          echo "K $&ipt $&ie $&xhi $&steps $&limited" >> results.txt
          let done = 1
        end
      end
      destroy all
    end
    let ie = ie + 1
  end
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
