* zetherm energy deck: {{ n }}-stage sg13g2_inv_1 chain, mos_{{ corner }}
* A single rising edge is propagated through the chain (the subthreshold design overview, Sec. II, The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A). Per
* (Vdd, T) the control loop first scouts the propagation time, then integrates the chain's
* supply current over the transition with gear integration at a maximum step of window/N,
* window/2N, window/4N ... until two successive integrals agree within {{ conv_tol }} (relative).
* Generated from templates/energy_chain.sp.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
* the chain's own supply: the only one integrated
vsupply vdd 0 {{ vdd0 }}
* the two input drivers and the load inverter sit on their own supply, so their energy is not
* counted but the chain sees real edges and a real load
vdrv vdrv 0 {{ vdd0 }}
vinu inu 0 pwl(0 0 1 0)
bin in 0 v = v(vdrv)*v(inu)
xd1 nd in vdrv 0 sg13g2_inv_1
xd2 n0 nd vdrv 0 sg13g2_inv_1
{% for k in stages %}xs{{ k }} n{{ k }} n{{ k - 1 }} vdd 0 sg13g2_inv_1
{% endfor %}xl nl n{{ n }} vdrv 0 sg13g2_inv_1
.control
set noaskquit
set num_threads=1
option method=gear reltol=1e-4
* every list ends in a pad element: a one-element vector is a scalar in ngspice
compose vlist values {{ vdd_list | join(" ") }} 0
compose tlist values {{ temp_list | join(" ") }} 0
compose guess values {{ guess_tp | join(" ") }} 0
let npt = {{ vdd_list | length }}
* loop state: made before the first analysis so that it survives every later one
let ipt = 0
let vv = 0
let tt = 0
let tp = 0
let vh = 0
let v90 = 0
let ok = 0
let try = 0
let ramp = 0
let t0 = 0
let tq = 0
let tstop = 0
let tstep = 0
let tmx = 0
let tend = 0
let td = 0
let t90 = 0
let tw = 0
let tb = 0
let nst = 0
let qw = 0
let qprev = 0
let rel = 0
let ist = 0
let qsc = 0
let iscst = 0
let conv = 0
let level = 0
let vfin = 0
save i(vsupply) v(n0) v(n{{ n }}){% for k in stages %} @n.xs{{ k }}.xn0.nsg13_lv_nmos[ids] @n.xs{{ k }}.xp0.nsg13_lv_pmos[ids]{% endfor %}

while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  let tp = guess[ipt]
  alter vsupply dc = $&vv
  alter vdrv dc = $&vv
  option temp = $&tt
  let vh = vv*0.5
  let v90 = vv*0.9
  * scout: find the propagation time, widening the window until the edge leaves the chain
  let ok = 0
  let try = 0
  while ok = 0
    let ramp = tp
    let t0 = tp*{{ n }}*0.1
    let tstop = t0 + ramp + tp*({{ n }} + 6)*2
    let tstep = tstop/997
    let tmx = tstop/400
    let tb = t0 + ramp
    alter @vinu[pwl] = [ 0 0 $&t0 0 $&tb 1 $&tstop 1 ]
    tran $&tstep $&tstop 0 $&tmx
    let td = -1
    let t90 = -1
    meas tran td trig v(n0) val=$&vh rise=1 targ v(n{{ n }}) val=$&vh rise=1
    meas tran t90 when v(n{{ n }})=$&v90 rise=1
    let try = try + 1
    if td > 0 and t90 > 0
      let ok = 1
      let tp = td/{{ n }}
    else
      let tp = tp*4
    end
    if ok = 0 and try > {{ max_tries }}
      echo "FAIL $&ipt scout vdd=$&vv temp=$&tt tstop=$&tstop" >> results.txt
      let ok = 1
      let ipt = npt
    end
    destroy all
  end
  if ipt < npt
    * the integration window: from the input edge to well after the output settled
    let tend = t90 + {{ settle_stages }}*tp
    let tw = tend - t0
    let tq = t0*0.25
    let tstop = tend*1.02
    let tstep = tstop/997
    let nst = {{ nsteps }}
    let conv = 0
    let level = 0
    let qprev = 0
    while conv = 0
      let tmx = tw/nst
      tran $&tstep $&tstop 0 $&tmx
      let td = -1
      let qw = 0
      let ist = 0
      let qsc = 0
      let iscst = 0
      meas tran td trig v(n0) val=$&vh rise=1 targ v(n{{ n }}) val=$&vh rise=1
      meas tran qw integ i(vsupply) from=$&t0 to=$&tend
      meas tran ist avg i(vsupply) from=$&tq to=$&t0
      * short-circuit current: per stage the smaller of its nmos and pmos channel currents
      let sc = 0*time
{% for k in stages %}      let sc = sc + 0.5*(@n.xs{{ k }}.xn0.nsg13_lv_nmos[ids] + @n.xs{{ k }}.xp0.nsg13_lv_pmos[ids] - abs(@n.xs{{ k }}.xn0.nsg13_lv_nmos[ids] - @n.xs{{ k }}.xp0.nsg13_lv_pmos[ids]))
{% endfor %}      meas tran qsc integ sc from=$&t0 to=$&tend
      meas tran iscst avg sc from=$&tq to=$&t0
      let vfin = v(n{{ n }})[length(time) - 1]
      if td <= 0 or abs(vfin/vv - 1) > 0.1 or time[length(time) - 1] < tstop*0.9999
        echo "FAIL $&ipt fine vdd=$&vv temp=$&tt nst=$&nst td=$&td vfin=$&vfin" >> results.txt
        let conv = 1
        let ipt = npt
      else
        if level > 0
          let rel = abs((qw - qprev)/qw)
          if rel < {{ conv_tol }}
            let conv = 1
            echo "R $&ipt $&vv $&tt $&td $&t0 $&tend $&qw $&qprev $&rel $&nst $&ist $&qsc $&iscst" >> results.txt
          end
        end
        if conv = 0 and level >= {{ max_halvings }}
          echo "FAIL $&ipt notconverged vdd=$&vv temp=$&tt nst=$&nst q=$&qw qprev=$&qprev" >> results.txt
          let conv = 1
          let ipt = npt
        end
      end
      let qprev = qw
      let nst = nst*2
      let level = level + 1
      destroy all
    end
  end
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
