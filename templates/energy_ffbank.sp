* zetherm energy deck: a bank of {{ nff }} sg13g2_dfrbpq_1 flops, mos_{{ corner }}
* The clock (inv_1 -> inv_4 on supply vclks) and the data (two inv_1 per flop on vdats) are
* buffered on their own supplies; the flops sit on vdd; Q loads and RESET_B on vaux, not counted.
* Time runs in units of the clock period T: every stimulus is a PWL source whose time points
* are given in T and rescaled by `alter` at each period. Schedule (in T): cycles 0-1 clocked, data static;
* {{ idle0 }}-{{ idle1 }} idle, clock low (static currents); [{{ a0 }}, {{ a1 }}) clocked with data static
* (clock energy); [{{ b0 }}, {{ b1 }}) clocked with the data pattern (clock + data energy).
* Per (Vdd, T): a scout finds clk->Q (from the unbuffered clock's 50% point, so the clock
* buffer's delay is included) and sets T to {{ period_factor }} clk->Q; then the supply
* currents are integrated with gear at a maximum step of T/N, T/2N, ... until two successive
* integrals agree within {{ conv_tol }}. Every flop's Q must end at its last D.
* Generated from templates/energy_ffbank.sp.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
vsupply vdd 0 {{ vdd0 }}
vclks vclks 0 {{ vdd0 }}
vdats vdats 0 {{ vdd0 }}
vaux vaux 0 {{ vdd0 }}
brst rstb 0 v = v(vaux)
{% for w in waves %}v{{ w.name }}u {{ w.name }}u 0 pwl(0 {{ w.v0 }} 1 {{ w.v0 }})
{% endfor %}bck ckin 0 v = v(vaux)*v(cku)
xc1 ckb ckin vclks 0 sg13g2_inv_1
xc2 clk ckb vclks 0 sg13g2_inv_4
{% for f in flops %}bd{{ f.i }} din{{ f.i }} 0 v = v(vaux)*v(d{{ f.i }}u)
xdb{{ f.i }} db{{ f.i }} din{{ f.i }} vdats 0 sg13g2_inv_1
xdd{{ f.i }} d{{ f.i }} db{{ f.i }} vdats 0 sg13g2_inv_1
xff{{ f.i }} q{{ f.i }} clk d{{ f.i }} rstb vdd 0 sg13g2_dfrbpq_1
xql{{ f.i }} ql{{ f.i }} q{{ f.i }} vaux 0 sg13g2_inv_1
{% endfor %}.control
set noaskquit
set num_threads=1
* trtol=0.05 as in the characterisation decks: at trtol=1 the truncation-error control left the
* clock and data edges under-resolved, and halving only the maximum step moved the 0.40 V
* pattern integral by 1e-3 per halving (7.615 -> 7.647e-13 C from T/50 to T/1600, no convergence).
* At trtol=0.05 it is 7.6434e-13 at T/50 and moves 1.3e-5 at T/100 (issue 7).
option method=gear reltol=1e-4 trtol=0.05
* every list ends in a pad element: a one-element vector is a scalar in ngspice
compose vlist values {{ vdd_list | join(" ") }} 0
compose tlist values {{ temp_list | join(" ") }} 0
compose guess values {{ guess_cq | join(" ") }} 0
compose qfinal values {{ q_final | join(" ") }} 0
let npt = {{ vdd_list | length }}
* stimulus waveforms: time points in units of T and levels (0..1), and the scaled PWL vectors
{% for w in waves %}compose {{ w.name }}_t values {{ w.times | join(" ") }}
compose {{ w.name }}_v values {{ w.values | join(" ") }}
let {{ w.name }}_pw = vector({{ 2 * (w.times | length) }})
{% endfor %}let iw = 0
let ipt = 0
let vv = 0
let tt = 0
let vh = 0
let per = 0
let pnew = 0
let tcq = -1
let tcq0 = 0
let ok = 0
let try = 0
let tstop = 0
let tstep = 0
let tmx = 0
let nst = 0
let conv = 0
let level = 0
let bad = 0
let qv = 0
let rel = 0
let rela = 0
let ta0 = 0
let ta1 = 0
let tb0 = 0
let tb1 = 0
let ti0 = 0
let ti1 = 0
let qa = 0
let qb = 0
let qac = 0
let qbc = 0
let qad = 0
let qbd = 0
let ia = 0
let ic = 0
let id = 0
let qaprev = 0
let qbprev = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  alter vsupply dc = $&vv
  alter vclks dc = $&vv
  alter vdats dc = $&vv
  alter vaux dc = $&vv
  option temp = $&tt
  let vh = vv*0.5
  let per = guess[ipt]*{{ scout_factor }}
  let ok = 0
  let try = 0
  let conv = 0
  let level = 0
  let nst = {{ nsteps }}
  * scout: a generous period, widened until every flop works; then T = {{ period_factor }} clk->Q
  while ok = 0
{% for w in waves %}    let iw = 0
    while iw < {{ w.times | length }}
      let {{ w.name }}_pw[2*iw] = {{ w.name }}_t[iw]*per
      let {{ w.name }}_pw[2*iw + 1] = {{ w.name }}_v[iw]
      let iw = iw + 1
    end
    alter @v{{ w.name }}u[pwl] = {{ w.name }}_pw
{% endfor %}    let tstop = {{ tstop_t }}*per
    let tstep = tstop/997
    let tmx = per/{{ scout_steps }}
    tran $&tstep $&tstop 0 $&tmx
    let tcq0 = {{ cq_t }}*per
    let tcq = -1
    meas tran tcq trig v(ckin) val=$&vh rise=1 td=$&tcq0 targ v(q0) val=$&vh cross=1 td=$&tcq0
    let bad = 0
{% for f in flops %}    let qv = v(q{{ f.i }})[length(time) - 1]/vv
    if abs(qv - qfinal[{{ f.i }}]) > 0.1
      let bad = 1
    end
{% endfor %}    if tcq > 0 and bad = 0 and time[length(time) - 1] >= tstop*0.9999
      * the stimulus ramps scale with T: shrink T until clk->Q stops moving with it
      let pnew = tcq*{{ period_factor }}
      if pnew > per*0.7
        let ok = 1
      end
      let per = pnew
    else
      let per = per*4
    end
    let try = try + 1
    if ok = 0 and try > {{ max_tries }}
      echo "FAIL $&ipt scout vdd=$&vv temp=$&tt period=$&per tcq=$&tcq bad=$&bad" >> results.txt
      let ok = 1
      let conv = 1
      let ipt = npt
    end
    destroy all
  end
{% for w in waves %}    let iw = 0
  while iw < {{ w.times | length }}
    let {{ w.name }}_pw[2*iw] = {{ w.name }}_t[iw]*per
    let {{ w.name }}_pw[2*iw + 1] = {{ w.name }}_v[iw]
    let iw = iw + 1
  end
  alter @v{{ w.name }}u[pwl] = {{ w.name }}_pw
{% endfor %}  let tstop = {{ tstop_t }}*per
  let tstep = tstop/997
  let tcq0 = {{ cq_t }}*per
  let ta0 = {{ a0 }}*per
  let ta1 = {{ a1 }}*per
  let tb0 = {{ b0 }}*per
  let tb1 = {{ b1 }}*per
  let ti0 = {{ idle0 }}*per
  let ti1 = {{ idle1 }}*per
  let qaprev = 0
  let qbprev = 0
  while conv = 0
    let tmx = per/nst
    tran $&tstep $&tstop 0 $&tmx
    let tcq = -1
    meas tran tcq trig v(ckin) val=$&vh rise=1 td=$&tcq0 targ v(q0) val=$&vh cross=1 td=$&tcq0
    meas tran qa integ i(vsupply) from=$&ta0 to=$&ta1
    meas tran qb integ i(vsupply) from=$&tb0 to=$&tb1
    meas tran qac integ i(vclks) from=$&ta0 to=$&ta1
    meas tran qbc integ i(vclks) from=$&tb0 to=$&tb1
    meas tran qad integ i(vdats) from=$&ta0 to=$&ta1
    meas tran qbd integ i(vdats) from=$&tb0 to=$&tb1
    meas tran ia avg i(vsupply) from=$&ti0 to=$&ti1
    meas tran ic avg i(vclks) from=$&ti0 to=$&ti1
    meas tran id avg i(vdats) from=$&ti0 to=$&ti1
    let bad = 0
{% for f in flops %}    let qv = v(q{{ f.i }})[length(time) - 1]/vv
    if abs(qv - qfinal[{{ f.i }}]) > 0.1
      let bad = 1
    end
{% endfor %}    if tcq <= 0 or bad = 1 or time[length(time) - 1] < tstop*0.9999
      echo "FAIL $&ipt fine vdd=$&vv temp=$&tt nst=$&nst tcq=$&tcq bad=$&bad" >> results.txt
      let conv = 1
      let ipt = npt
    else
      let qa = qa + qac + qad
      let qb = qb + qbc + qbd
      if level > 0
        let rela = abs((qa - qaprev)/qa)
        let rel = abs((qb - qbprev)/qb)
        if rel < {{ conv_tol }} and rela < {{ conv_tol }}
          let conv = 1
          echo "R $&ipt $&vv $&tt $&per $&tcq $&qa $&qb $&qac $&qbc $&qad $&qbd $&ia $&ic $&id $&qaprev $&qbprev $&nst" >> results.txt
        end
      end
      if conv = 0 and level >= {{ max_halvings }}
        echo "FAIL $&ipt notconverged vdd=$&vv temp=$&tt nst=$&nst qa=$&qa qaprev=$&qaprev qb=$&qb qbprev=$&qbprev" >> results.txt
        let conv = 1
        let ipt = npt
      end
    end
    let qaprev = qa
    let qbprev = qb
    let nst = nst*2
    let level = level + 1
    destroy all
  end
  let ipt = ipt + 1
end
echo "DONE" >> results.txt
.endc
.end
