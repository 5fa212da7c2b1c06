* zetherm delay deck: sg13g2_dfrbpq_1, stimulus clk_q_fall, mos_tt
* One session: the models load once, then the control loop walks every operating point, input
* slew and output load, measures each with `meas` and appends one line per entry to
* results.txt. Generated from templates/delay.sp.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
* supply, altered per operating point
vsupply vdd 0 1.200000e0
* the cell's ground pin, through a 0 V source whose current is the ground current
vground vss 0 0
* every input is a 0..1 PWL source scaled by the live supply, so one `alter vsupply` moves
* every stimulus level with it
vp_clku p_clku 0 pwl(0 0 1 0)
bp_clk p_clk 0 v = v(vdd)*v(p_clku)
vp_du p_du 0 pwl(0 1 1 1)
bp_d p_d 0 v = v(vdd)*v(p_du)
vp_reset_bu p_reset_bu 0 pwl(0 1 1 1)
bp_reset_b p_reset_b 0 v = v(vdd)*v(p_reset_bu)
xdut p_q p_clk p_d p_reset_b vdd vss sg13g2_dfrbpq_1
cload0 p_q 0 1f

.control
set noaskquit
* one thread per ngspice: the runner starts one process per core
set num_threads=1
* gear integration: converged supply-current integrals where trapezoidal rings. A tight
* truncation-error control (trtol 0.05) puts time points where the waveforms move: measured
* on dfrbpq_1 at 1.2 V, delay within 0.05% and transition within 0.8% of a 0.25 ps fixed-step
* run, with 15-40x fewer time points than a fixed maximum step of the same accuracy.
option method=gear reltol=1e-4 trtol=0.05
* every list ends in a pad element: ngspice treats a one-element vector as a scalar that cannot be indexed
compose vlist values 1.200000e0 0
compose tlist values 25 0
compose slew_min values 1.860000e-11 0
compose slew_max values 2.507400e-9 0
compose slew_scale values 1 0
compose guess_d values 5.000000e-11 0
let npt = 1
let lmin = 1.000000e-15
let lmax = 3.000000e-13
let vv = 0
let tt = 0
let smin = 0
let smax = 0
let ramp0 = 0
let tstep = 0
* loop state: vectors made before the first analysis survive every later one
let p_clk_s0 = 0
let p_clk_e0 = 0
let p_clk_s1 = 0
let p_clk_e1 = 0
let p_clk_s2 = 0
let p_clk_e2 = 0
let p_d_s0 = 0
let p_d_e0 = 0

* the rising loads' currents, whose charge is taken out of the event's energy
save all
compose eslew values 1.860000e-11 1.860000e-11 2.507400e-9 2.507400e-9 0
compose eload values 1.000000e-15 3.000000e-13 1.000000e-15 3.000000e-13 0
let nentry = 4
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
let d0 = 0
let t0 = 0
let vp0 = 0
let vf0 = 0
let vt0 = 0

while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let smin = slew_min[ipt]
  let smax = slew_max[ipt]
  let ramp0 = smin*1.6666666666666667
  alter vsupply dc = $&vv
  * measurement thresholds in volts at this supply (meas takes no expressions)
  let vrel = vv*0.5
  let vp0 = vv*0.5
  let vf0 = vv*0.8
  let vt0 = vv*0.2
  option temp = $&tt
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
      let dest = db + smax*1.6666666666666667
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
    let ramp = s*1.6666666666666667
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
      let per = ramp0 + 4.0*(dset + 2*test)
      let tm0 = 3*per
      let tstop = tm0 + ramp + 1.5*(dest + 3*test)
      let tmx = test*2.0
      let tstep = tstop/997
      let p_clk_s0 = 1*per
      let p_clk_e0 = p_clk_s0 + ramp0
      let p_clk_s1 = 2*per
      let p_clk_e1 = p_clk_s1 + ramp0
      let p_clk_s2 = tm0
      let p_clk_e2 = p_clk_s2 + ramp
      alter @vp_clku[pwl] = [ 0 0 $&p_clk_s0 0 $&p_clk_e0 1 $&p_clk_s1 1 $&p_clk_e1 0 $&p_clk_s2 0 $&p_clk_e2 1 ]
      let p_d_s0 = 2*per
      let p_d_e0 = p_d_s0 + ramp0
      alter @vp_du[pwl] = [ 0 1 $&p_d_s0 1 $&p_d_e0 0 ]
      alter cload0 = $&l
      tran $&tstep $&tstop 0 $&tmx
      let tend = time[length(time) - 1]
      let ok = 1
      let dmax = 0
      let tmaxm = 0
      let tmin = 1
      let d0 = -1
      let t0 = -1
      meas tran d0 trig v(p_clk) val=$&vrel rise=1 td=$&tm0 targ v(p_q) val=$&vp0 fall=1 td=$&tm0
      meas tran t0 trig v(p_q) val=$&vf0 fall=1 td=$&tm0 targ v(p_q) val=$&vt0 fall=1 td=$&tm0
      let vend = v(p_q)[length(time) - 1]
      * the output must end at its new rail, else the edge did not complete
      if abs(vend/vv - 0.0) > 0.1
        let d0 = -1
      end
      * a delay may be negative (an output that crosses its 50% point before a slow input
      * ramp reaches its own, as at 0.35 V 175 C with a 40 ns ramp): only the sentinel a
      * failed meas leaves behind marks a failure
      if d0 = -1 or t0 <= 0
        let ok = 0
      else
        if d0 > dmax
          let dmax = d0
        end
        if t0 > tmaxm
          let tmaxm = t0
        end
        if t0 < tmin
          let tmin = t0
        end
      end
      * internal energy of the event (README, "Internal power"): the supply energy from VDD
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
      let ilk = i(vsupply)[length(time) - 1]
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
        if tmx > tmin*8.0
          let ok = 0
          let test = tmin
        else
          * an unsettled energy widens the window after the edge alone, x2 each time, to at most
          * 16.0 times its own width, carried or not (a tail that never settles
          * must not grow the window from one entry to the next without bound)
          if ie >= nscout and wmul < 16.0 and abs(ilk - ilq)*(tend - tm0)*vv > 0.01*abs(eint) + 1e-18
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
      if ok = 0 and try > 8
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
      echo "R $&ipt $&ie $&d0 $&t0 $&eint" >> results.txt
    end
    let ie = ie + 1
  end
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end