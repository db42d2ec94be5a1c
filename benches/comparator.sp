comparator decision time at 1 mV from its own trip point, and decisions at the residues of a conversion, with the ladder on the thresholds

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/comparator.spice
.include ../build/netlists/ladder.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.9 vref=0.56 od=1m
.param mode=0 start=-48m step=4m middle=0
.param cmo={vcm} previous=0 level=0
.func strobe(t) {floor((t - 20n)/64n) + 1}

vvdd vdd 0 {vdd}
vvss vss 0 0
ehalf half 0 vdd 0 0.5

* references and ladder
vrp vrefp_s 0 1.18
vrn vrefn_s 0 0.62
rrp vrefp_s vrefp 20
rrn vrefn_s vrefn 20
xlad vrefp vrefn thh thl vss ladder

* ota output stand-in around +vref/4, where 500 ohm and 900 fF stand for the
* ota with the mdac sets on its output. Two strobes 20 mV below the start come
* first, because the first decisions after the operating point are not
* representative. Mode 0 then steps once per strobe to find the trip point, and
* mode 1 alternates middle +od and middle -od. Mode 2 holds the differential output at previous
* for two strobes and then at level, around the common mode cmo.
bdp dp 0 v = 'mode > 1.5 ? (strobe(time) < 2 ? previous : level) - vref/4 : (strobe(time) < 2 ? start - 20m : (mode < 0.5 ? start + step*(strobe(time) - 2) : middle + od*cos(pi*strobe(time))))'
eop outp_s 0 vol='cmo + (vref/4 + v(dp))/2'
eon outn_s 0 vol='cmo - (vref/4 + v(dp))/2'
rop outp_s outp 500
ron outn_s outn 500
cop outp 0 900f
con outn 0 900f
vmp outp outp_hi dc 0 ac 1

* strobe through a kit buffer, 8 ns high every 64 ns as in a conversion
vck ck_s 0 pulse(0 {vdd} 8n 100p 100p 7.9n 64n)
rck ck_s ck_a 100
xbuf ck_a vss vss vdd vdd ck sky130_fd_sc_hd__buf_2

xhi vdd vss outp_hi outn thh thl ck q_hi comparator
xlo vdd vss outp outn thl thh ck q_lo comparator

.control
save v(vdd) v(half) v(ck) v(q_hi) v(q_lo) v(thh) v(thl) v(outp) v(dp) i(vrp) i(vmp)

* Decisions of both comparators at the residues the converter presents, from 30 mV beyond each
* threshold to full scale, at both ends of the output common mode that the ota_settle
* runs show over a frame. The sequencer registers a decision at the clk edge after the strobe,
* 7.7 ns after the strobe crosses half the supply. A strobe on the falling clk edge leaves half a
* period less, 3.7 ns. Each case follows two strobes at the opposite decision, so the latch must
* flip. The redundancy absorbs a threshold error below 125 mV, so only the larger overdrives
* count as wrong decisions, and a 30 mV case that goes the other way counts as a threshold shift.
alterparam mode=2
set wrong_sequencer = 0
set wrong_half = 0
set shifted = 0
set resolve_worst = 0
foreach common 0.81 1.02
  foreach out -0.56 -0.31 -0.17 -0.11 0.11 0.17 0.31 0.56
    foreach node 0 1
      let threshold = 0.14 - 0.28 * $node
      let expect = $out gt threshold
      let large = abs($out - threshold) gt 0.125
      set expect_value = "$&expect"
      set large_value = "$&large"
      let start_level = 0.56
      if expect
        let start_level = -0.56
      end
      alterparam cmo=$common
      alterparam level=$out
      alterparam previous=$&start_level
      reset
      tran 10p 150n

      * vectors made before the run stay in the previous plot
      let expect = $expect_value
      let large = $large_value
      let halfv = v(vdd)[0]/2
      if $node
        let q = v(q_lo)
      else
        let q = v(q_hi)
      end
      meas tran t_strobe when v(ck)=$&halfv rise=3
      let t_half = t_strobe + 3.7n
      let t_sequencer = t_strobe + 7.7n
      meas tran q_half find q at=$&t_half
      meas tran q_sequencer find q at=$&t_sequencer
      let decided_half = q_half gt halfv
      let decided_sequencer = q_sequencer gt halfv
      let right = (decided_half eq expect) and (decided_sequencer eq expect)

      * only a latch that flipped has a resolve time
      set resolved = "-"
      if right
        if expect
          meas tran t_q when q=$&halfv rise=1 td=$&t_strobe
        else
          meas tran t_q when q=$&halfv fall=1 td=$&t_strobe
        end
        let resolve_ns = (t_q - t_strobe) * 1e9
        set resolved = "$&resolve_ns"
        if resolve_ns gt $resolve_worst
          set resolve_worst = "$&resolve_ns"
        end
      end
      if large
        if decided_half ne expect
          let wrong_half = $wrong_half + 1
          set wrong_half = "$&wrong_half"
        end
        if decided_sequencer ne expect
          let wrong_sequencer = $wrong_sequencer + 1
          set wrong_sequencer = "$&wrong_sequencer"
        end
      else
        if right eq 0
          let shifted = $shifted + 1
          set shifted = "$&shifted"
        end
      end
      echo "case comparator $node (0 high, 1 low), output $out V, common mode $common V: decided $&decided_sequencer at 7.7 ns and $&decided_half at 3.7 ns, nominal $&expect, resolved in $resolved ns"
    end
  end
end
echo "wrong_decisions_sequencer = $wrong_sequencer"
echo "wrong_decisions_half_period = $wrong_half"
echo "threshold_shifts_30mv = $shifted"
echo "resolve_ns_worst = $resolve_worst"
alterparam cmo=0.9

* coarse trip search, 4 mV a strobe from -48 mV
alterparam mode=0
alterparam start=-48m
alterparam step=4m
alterparam middle=0
reset
tran 10p 1670n
meas tran t_coarse when v(q_hi)=v(half) rise=1 td=130n
let index = floor((t_coarse - 8n)/64n) - 2
if index < 1
  echo "trip point below -48 mV"
  quit 1
end
let fine_start = -48m + 4m*index - 4m
set fine_start = "$&fine_start"

* fine trip search, 0.25 mV a strobe from 4 mV below
alterparam start=$fine_start
alterparam step=0.25m
reset
tran 10p 1410n
meas tran t_fine when v(q_hi)=v(half) rise=1 td=130n
let index = floor((t_fine - 8n)/64n) - 2
if index < 1
  echo "fine trip search started above the trip point"
  quit 1
end
let trip = $fine_start + 0.25m*index - 0.125m
set trip = "$&trip"
let trip_mv = trip*1e3
echo "trip_mv = $&trip_mv"

* decisions at trip +1 mV, then -1 mV, then +1 mV
alterparam mode=1
alterparam start=$trip
alterparam middle=$trip
reset
tran 10p 330n
let halfv = v(vdd)[0]/2
meas tran t_rise_s trig v(ck) val=$&halfv rise=3 targ v(q_hi) val=$&halfv rise=1 td=130n
meas tran t_fall_s trig v(ck) val=$&halfv rise=4 targ v(q_hi) val=$&halfv fall=1 td=190n
let t_rise_ns = t_rise_s*1e9
let t_fall_ns = t_fall_s*1e9
let t_decide_ns = t_rise_ns
if t_fall_ns > t_rise_ns
  let t_decide_ns = t_fall_ns
end
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_decide_ns = $&t_decide_ns"

* lo comparator reads 1 near +vref/4
meas tran q_lo_v find v(q_lo) at=300n

* taps and ladder current before the first strobe
meas tran thh_v find v(thh) at=7n
meas tran thl_v find v(thl) at=7n
let tap_high_mv = (thh_v - 0.9)*1e3
let tap_low_mv = (thl_v - 0.9)*1e3
let tap_error_pct = 100*((thh_v - thl_v)/(2*0.07) - 1)
meas tran i_ladder find i(vrp) at=7n
let i_ladder_ua = -i_ladder*1e6
echo "tap_high_mv = $&tap_high_mv"
echo "tap_low_mv = $&tap_low_mv"
echo "tap_error_pct = $&tap_error_pct"
echo "i_ladder_ua = $&i_ladder_ua"

* kick-back on thh at the third strobe, what is left one clk period after
* precharge starts and just before the next strobe
meas tran thh_min min v(thh) from=136n to=152n
meas tran thh_max max v(thh) from=136n to=152n
meas tran thh_late find v(thh) at=152n
meas tran thh_next find v(thh) at=199n
let tap_kick_mv = 1e3*(thh_v - thh_min)
if thh_max - thh_v > thh_v - thh_min
  let tap_kick_mv = 1e3*(thh_max - thh_v)
end
let tap_settle_mv = 1e3*abs(thh_late - thh_v)
let tap_next_strobe_mv = 1e3*abs(thh_next - thh_v)
echo "tap_kick_mv = $&tap_kick_mv"
echo "tap_settle_mv = $&tap_settle_mv"
echo "tap_next_strobe_mv = $&tap_next_strobe_mv"

* time from the strobe edge to the first 1 mV of kick-back on outp
meas tran outp_before find v(outp) at=135n
let kick_level = outp_before - 1m
meas tran t_kick_s trig v(ck) val=$&halfv rise=3 targ v(outp) val=$&kick_level fall=1 td=135n
let t_kick_ns = t_kick_s*1e9
echo "t_kick_ns = $&t_kick_ns"

* input capacitance in precharge, at 10 MHz
ac lin 1 10meg 10meg
let cin_ff = abs(imag(i(vmp)))/(2*pi*10e6)*1e15
echo "cin_ff = $&cin_ff"
.endc

.end
