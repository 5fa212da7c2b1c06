* zetherm energy device deck: the currents of sg13g2_inv_1's two transistors, mos_{{ corner }}
* The inverter's output is held by a source, so one device at a time carries current (the
* other has V_ds = 0). Per (Vdd, T): on-currents (V_gs = V_ds = Vdd) and off-currents
* (V_gs = 0, V_ds = Vdd) of the nmos and the pmos, for t_p = eta C_S Vdd / I_on (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A,
* eq. 12). Per temperature: I_ds(V_gs) at V_ds = {{ vds_m }} V for the slope factor m (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 5-6).
* Generated from templates/energy_device.sp.
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cell_netlist }}
vsupply vdd 0 {{ vdd0 }}
vin a 0 0
vout y 0 0
xdut y a vdd 0 sg13g2_inv_1
.control
set noaskquit
set num_threads=1
compose vlist values {{ vdd_list | join(" ") }} 0
compose tlist values {{ temp_list | join(" ") }} 0
compose mtemps values {{ m_temps | join(" ") }} 0
let npt = {{ vdd_list | length }}
let nmt = {{ m_temps | length }}
let ipt = 0
let vv = 0
let tt = 0
let inon = 0
let inoff = 0
let ipon = 0
let ipoff = 0
let it = 0
let ig = 0
let ng = 0
let vds = {{ vds_m }}
let vlo = vds - {{ vg_max }}
let vg = 0
let ii = 0
while ipt < npt
  let vv = vlist[ipt]
  let tt = tlist[ipt]
  alter vsupply dc = $&vv
  option temp = $&tt
  * nmos: output held at Vdd, gate at 0 then Vdd
  alter vout dc = $&vv
  dc vin 0 $&vv $&vv
  let inoff = abs(i(vout)[0])
  let inon = abs(i(vout)[1])
  destroy all
  * pmos: output held at 0, gate at 0 (on) then Vdd (off)
  alter vout dc = 0
  dc vin 0 $&vv $&vv
  let ipon = abs(i(vout)[0])
  let ipoff = abs(i(vout)[1])
  destroy all
  echo "I $&ipt $&vv $&tt $&inon $&inoff $&ipon $&ipoff" >> results.txt
  let ipt = ipt + 1
end
* slope-factor curves: |V_ds| = vds, |V_gs| from 0 to {{ vg_max }} V
alter vsupply dc = $&vds
while it < nmt
  let tt = mtemps[it]
  option temp = $&tt
  alter vout dc = $&vds
  dc vin 0 {{ vg_max }} {{ vg_step }}
  let ng = length(v(a))
  let ig = 0
  while ig < ng
    let vg = v(a)[ig]
    let ii = abs(i(vout)[ig])
    echo "N $&it $&tt $&vg $&ii" >> results.txt
    let ig = ig + 1
  end
  destroy all
  * pmos: source at vds, |V_gs| = vds - V(in)
  alter vout dc = 0
  dc vin $&vlo $&vds {{ vg_step }}
  let ng = length(v(a))
  let ig = 0
  while ig < ng
    let vg = vds - v(a)[ig]
    let ii = abs(i(vout)[ig])
    echo "P $&it $&tt $&vg $&ii" >> results.txt
    let ig = ig + 1
  end
  destroy all
  let it = it + 1
end
echo "DONE" >> results.txt
.endc
.end
