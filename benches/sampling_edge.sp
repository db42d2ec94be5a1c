* sampling_edge: delay from bs and bt to the gates of the bottom-plate switches

.param tedge=100p

vsupply vdd 0 {vdd}
vsubstrate vss 0 0
vboost_source boost_board 0 1.85
rboost boost_board vboost 10
cboost vboost 0 10p
vgh_source vgh 0 1.6
vcm_source vcm 0 0.9
vinp inp 0 0.9
vinn inn 0 0.9
csump sump vcm 0.5p
csumn sumn vcm 0.5p

* bs falls at 10 ns (the sampling instant) and rises at 70 ns, bt is high from 30 to 60 ns
vbs bs_drive 0 pulse({vdd} 0 10n {tedge} {tedge} 60n 100n)
vbt bt_drive 0 pulse(0 {vdd} 30n {tedge} {tedge} 30n 100n)
rbs bs_drive bs 1k
rbt bt_drive bt 1k

xsampler vdd vss vboost vgh inp inn vcm sump sumn bs bt 0 0 0 0 0 sampler

.control
save bs bt vdd xsampler.gbs xsampler.gbt
tran 10p 90n
let half = v(vdd)[0] / 2
* the lvt switches open near vcm plus a threshold, so each gate is timed at 1.35 V
meas tran sample_s trig v(bs) val=$&half fall=1 targ v(xsampler.gbs) val=1.35 fall=1
meas tran track_s trig v(bs) val=$&half rise=1 targ v(xsampler.gbs) val=1.35 rise=1
meas tran transfer_on_s trig v(bt) val=$&half rise=1 targ v(xsampler.gbt) val=1.35 rise=1
meas tran transfer_off_s trig v(bt) val=$&half fall=1 targ v(xsampler.gbt) val=1.35 fall=1
meas tran gbs_fall_s trig v(xsampler.gbs) val=1.6 fall=1 targ v(xsampler.gbs) val=0.4 fall=1
let sample_ns = sample_s * 1e9
let track_ns = track_s * 1e9
let transfer_on_ns = transfer_on_s * 1e9
let transfer_off_ns = transfer_off_s * 1e9
let gbs_fall_ns = gbs_fall_s * 1e9
echo "sample_delay_ns = $&sample_ns"
echo "track_delay_ns = $&track_ns"
echo "transfer_on_delay_ns = $&transfer_on_ns"
echo "transfer_off_delay_ns = $&transfer_off_ns"
echo "gbs_fall_ns = $&gbs_fall_ns"
.endc

.end
