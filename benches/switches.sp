mdac switch on-resistance over the signal swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/mdac.spice

vdd vdd 0 {vdd}
vboost vboost 0 1.795

* every signal port sits at vx and every plate node 1 mV above it
vx vx 0 0.9
xmdac vdd 0 vboost vx vx vx vx vx vx vx
+ ctl_a_sv ctl_a_sa ctl_a_fo ctl_a_co ctl_a_rp ctl_a_rn ctl_a_rz ctl_a_fz
+ ctl_b_sv ctl_b_sa ctl_b_fo ctl_b_co ctl_b_rp ctl_b_rn ctl_b_rz ctl_b_fz 0 mdac

vpa_s xmdac.a_sp vx 1m
vpa_c xmdac.a_cp vx 1m
vpa_f xmdac.a_fp vx 1m
vna_s xmdac.a_sn vx 1m
vna_c xmdac.a_cn vx 1m
vna_f xmdac.a_fn vx 1m
vpb_s xmdac.b_sp vx 1m
vpb_c xmdac.b_cp vx 1m
vpb_f xmdac.b_fp vx 1m
vnb_s xmdac.b_sn vx 1m
vnb_c xmdac.b_cn vx 1m
vnb_f xmdac.b_fn vx 1m

* controls follow vdd with a gain of 0 or 1
ea_sv ctl_a_sv 0 vdd 0 0
ea_sa ctl_a_sa 0 vdd 0 0
ea_fo ctl_a_fo 0 vdd 0 0
ea_co ctl_a_co 0 vdd 0 0
ea_rp ctl_a_rp 0 vdd 0 0
ea_rn ctl_a_rn 0 vdd 0 0
ea_rz ctl_a_rz 0 vdd 0 0
ea_fz ctl_a_fz 0 vdd 0 0
eb_sv ctl_b_sv 0 vdd 0 0
eb_sa ctl_b_sa 0 vdd 0 0
eb_fo ctl_b_fo 0 vdd 0 0
eb_co ctl_b_co 0 vdd 0 0
eb_rp ctl_b_rp 0 vdd 0 0
eb_rn ctl_b_rn 0 vdd 0 0
eb_rz ctl_b_rz 0 vdd 0 0
eb_fz ctl_b_fz 0 vdd 0 0

.control
let rmax = 0
foreach kind sv sa
  alter ea_$kind gain = 1
  alter eb_$kind gain = 1
  dc vx 0.4 1.3 0.01
  let rk = 0
  let r = vecmax(1m / abs(i(vpa_s)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vna_s)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vpb_s)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vnb_s)))
  if r > rk
    let rk = r
  end
  echo "r_{$kind}_ohm = $&rk"
  if rk > rmax
    let rmax = rk
  end
  alter ea_$kind gain = 0
  alter eb_$kind gain = 0
  destroy all
end
foreach kind fo fz
  alter ea_$kind gain = 1
  alter eb_$kind gain = 1
  dc vx 0.4 1.3 0.01
  let rk = 0
  let r = vecmax(1m / abs(i(vpa_f)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vna_f)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vpb_f)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vnb_f)))
  if r > rk
    let rk = r
  end
  echo "r_{$kind}_ohm = $&rk"
  if rk > rmax
    let rmax = rk
  end
  alter ea_$kind gain = 0
  alter eb_$kind gain = 0
  destroy all
end
foreach kind co rp rn rz
  alter ea_$kind gain = 1
  alter eb_$kind gain = 1
  dc vx 0.4 1.3 0.01
  let rk = 0
  let r = vecmax(1m / abs(i(vpa_c)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vna_c)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vpb_c)))
  if r > rk
    let rk = r
  end
  let r = vecmax(1m / abs(i(vnb_c)))
  if r > rk
    let rk = r
  end
  echo "r_{$kind}_ohm = $&rk"
  if rk > rmax
    let rmax = rk
  end
  alter ea_$kind gain = 0
  alter eb_$kind gain = 0
  destroy all
end
echo "r_max_ohm = $&rmax"
.endc
.end
