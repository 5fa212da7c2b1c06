* zetherm energy-integral check: a ramp source charging C through R, integrated exactly as the
* chain deck integrates its supply (gear, maximum step window/N halved until two integrals
* agree within {{ conv_tol }}). Generated from templates/energy_rc.sp.
vsrc in 0 pwl(0 0 {{ t0 }} 0 {{ t1 }} {{ v }})
r1 in out {{ r }}
c1 out 0 {{ c }}
.control
set noaskquit
set num_threads=1
option method=gear reltol=1e-4
let nst = {{ nsteps }}
let conv = 0
let level = 0
let q = 0
let qprev = 0
let rel = 0
let tw = {{ tend }}
let tmx = 0
let tstep = tw/997
while conv = 0
  let tmx = tw/nst
  tran $&tstep $&tw 0 $&tmx
  let q = 0
  * energy from the source: integral of v(in) * current out of its + terminal
  let p = -v(in)*i(vsrc)
  meas tran q integ p from=0 to=$&tw
  if level > 0
    let rel = abs((q - qprev)/q)
    if rel < {{ conv_tol }}
      let conv = 1
      echo "R $&q $&qprev $&nst" >> results.txt
    end
  end
  if conv = 0 and level >= {{ max_halvings }}
    echo "FAIL notconverged nst=$&nst q=$&q qprev=$&qprev" >> results.txt
    let conv = 1
  end
  let qprev = q
  let nst = nst*2
  let level = level + 1
  destroy all
end
echo "DONE" >> results.txt
.endc
.end
