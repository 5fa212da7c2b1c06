* zetherm mc deck: {{ n }}-stage sg13g2_inv_1 chain, section {{ section }}, {{ samples }} sample(s)
* Monte Carlo (issue 8). {% if mc %}Each sample re-reads the netlist with `mc_source`, which
* re-evaluates every agauss()/gauss() of the kit's {{ section }} section (per-instance mismatch
* of w, l, delvto, factuo, or the global model parameters) from ngspice's random generator,
* seeded once with `setseed {{ seed }}` before the first sample: same seed, same samples.
{% else %}Nominal run: no random function is evaluated.
{% endif %}* Per sample and supply one rising edge runs through the chain; the 50% crossing time of
* every stage output and the static supply current before the edge are written as one line:
*   R <sample> <vdd> <temp> <I_static> <t(n0)> <t(n1)> ... <t(n{{ n }})>
* Generated from templates/mc_chain.sp.
.lib cornerMOSlv.lib {{ section }}
.include {{ cell_netlist }}
vsupply vdd 0 {{ vdd0 }}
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
* every list ends in a pad element: a one-element vector is a scalar in ngspice
compose vlist values {{ vdd_list | join(" ") }} 0
compose guess values {{ guess_tp | join(" ") }} 0
let npt = {{ vdd_list | length }}
let nsmp = {{ samples }}
let tt = {{ temp }}
* loop state: made before the first analysis so that it survives every later one
let ismp = 0
let ipt = 0
let vv = 0
let tp = 0
let vh = 0
let ok = 0
let try = 0
let t0 = 0
let tb = 0
let tq = 0
let tstop = 0
let tstep = 0
let tmx = 0
let ist = 0
let vfin = 0
let bad = 0
{% for k in nodes %}let c{{ k }} = 0
{% endfor %}{% if mc %}setseed {{ seed }}
{% endif %}
while ismp < nsmp
{% if mc %}  mc_source
{% endif %}  option method=gear reltol=1e-4
  option temp = $&tt
  save i(vsupply){% for k in nodes %} v(n{{ k }}){% endfor %}

  let ipt = 0
  while ipt < npt
    let vv = vlist[ipt]
    let tp = guess[ipt]
    alter vsupply dc = $&vv
    alter vdrv dc = $&vv
    let vh = vv*0.5
    let ok = 0
    let try = 0
    while ok = 0
      let t0 = tp*{{ n }}*0.1
      let tb = t0 + tp
      let tq = t0*0.25
      let tstop = tb + tp*({{ n }} + 6)*2
      let tstep = tstop/997
      let tmx = tstop/{{ steps }}
      alter @vinu[pwl] = [ 0 0 $&t0 0 $&tb 1 $&tstop 1 ]
      tran $&tstep $&tstop 0 $&tmx
      let ist = 0
      meas tran ist avg i(vsupply) from=$&tq to=$&t0
{% for k in nodes %}      let c{{ k }} = -1
      meas tran c{{ k }} when v(n{{ k }})=$&vh cross=1
{% endfor %}      let bad = 0
{% for k in nodes %}      if c{{ k }} <= 0
        let bad = 1
      end
{% endfor %}      let vfin = v(n{{ n }})[length(time) - 1]
      if abs(vfin/vv - {{ final_level }}) > 0.1 or time[length(time) - 1] < tstop*0.9999
        let bad = 1
      end
      let try = try + 1
      if bad = 0
        let ok = 1
        echo "R $&ismp $&vv $&tt $&ist{% for k in nodes %} $&c{{ k }}{% endfor %}" >> results.txt
      else
        let tp = tp*4
      end
      if ok = 0 and try > {{ max_tries }}
        echo "FAIL sample=$&ismp vdd=$&vv temp=$&tt tstop=$&tstop: an edge did not cross 50% or the chain output did not settle" >> results.txt
        let ok = 1
        let ipt = npt
        let ismp = nsmp
      end
      destroy all
    end
    let ipt = ipt + 1
  end
  let ismp = ismp + 1
end
echo "DONE" >> results.txt
.endc
.end
