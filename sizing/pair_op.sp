* Cross-coupled pair at its bias
* The pair of one device width on the tank inductor model with the top mirror feeding the
* centre tap gives the gate-source voltage and each device's small-signal values; a copy
* held at that voltage gives the differential admittance from 2 to 20 GHz.
.include header.inc
.include inductor.inc
.include mirror.inc
.param width=150

ibias ibias 0 100u
xmirror vdd ibias lct 0 quelt_pmirror
vsupply vdd 0 {vdd}
xinductor lp ln lct tank_inductor
xa lp ln 0 0 sg13_lv_nmos w={width * 1u} l=0.13u ng={pair_fingers}
xb ln lp 0 0 sg13_lv_nmos w={width * 1u} l=0.13u ng={pair_fingers}

* Copy for the admittance
vlp lpa 0 dc 0.6 ac 0.5
vln lna 0 dc 0.6 ac -0.5
xc lpa lna 0 0 sg13_lv_nmos w={width * 1u} l=0.13u ng={pair_fingers}
xd lna lpa 0 0 sg13_lv_nmos w={width * 1u} l=0.13u ng={pair_fingers}

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
echo "pair: operating point and admittance against device width"

* Step the width
foreach size 100 125 150 175 200 225 250
  alterparam width = $size
  reset
  op
  let vgs = v(lp)
  let gm = @n.xa.nsg13_lv_nmos[gm]
  let gds = @n.xa.nsg13_lv_nmos[gds]
  let cgg = @n.xa.nsg13_lv_nmos[cgg]
  let cdd = @n.xa.nsg13_lv_nmos[cdd]
  let id = @n.xa.nsg13_lv_nmos[ids]
  let supply = -i(vsupply)
  set supply_text = "$&supply"
  set vgs_text = "$&vgs"
  set gm_text = "$&gm"
  set gds_text = "$&gds"
  set cgg_text = "$&cgg"
  echo "pair_width = $size vgs = $vgs_text gm = $gm_text gds = $gds_text id = $&id cgg = $&cgg cdd = $&cdd"

  * Hold a copy at that voltage for the admittance
  alter vlp dc = $vgs_text
  alter vln dc = $vgs_text
  ac lin 91 2g 20g
  let width_um = real(frequency) * 0 + $size
  let vgs_v = real(frequency) * 0 + $vgs_text
  let gm_s = real(frequency) * 0 + $gm_text
  let gds_s = real(frequency) * 0 + $gds_text
  let cgg_f = real(frequency) * 0 + $cgg_text
  let supply_a = real(frequency) * 0 + $supply_text
  let g = real(i(vln) - i(vlp)) / 2
  let b = imag(i(vln) - i(vlp)) / 2
  wrdata pair.txt width_um vgs_v gm_s gds_s cgg_f supply_a g b
  destroy all
end
echo "sizing: done"
.endc
.end
