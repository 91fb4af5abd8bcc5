retime testbench, fref_b stepped across the falling ckv edge at 1.2 GHz into 0.5 pF

.include $ROOT/spice/retime.sp

.param tck=833.33p
.param offset=0
* skew cancels the difference between the two driver delays, so offset holds at the pins
.param skew=-60p
.param trise={0.26n + 3.5 * tck}
.param tfall={0.26n + 9.5 * tck}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vret vdd_ret 0 {vdd}

* ckv as the DCO's buffer gives it
Vckv ckv_src 0 pulse({vdd} 0 0.2n 60p 60p {tck/2-60p} {tck})
Rckv ckv_src ckv_in 200
XMPB ckv ckv_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNB ckv ckv_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Cw_ckv ckv vss 5f   ; 50 um of Metal2

* fref_b as the TDC's receiver gives it, through its own inverter
Vref ref_src 0 pwl(0 {vdd} {trise+offset+skew-50p} {vdd} {trise+offset+skew+50p} 0
+ {tfall+offset+skew-50p} 0 {tfall+offset+skew+50p} {vdd})
Rref ref_src ref_in 200
XMPF fref_b ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF fref_b ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_fref_b fref_b vss 10f   ; the first taps of the TDC line and 50 um of Metal2

* block, loaded by the sense-amplifier bank and the count capture
Xretime fref_b ckv ckr vdd_ret vss retime
Cbank ckr vss 0.5p

.csparam threshold={vdd/2}
.csparam supply_v={vdd}
.csparam rise_at={trise}
.csparam fall_at={tfall}
.csparam period={tck}

.control
set vth = $&threshold
let low = 0.1 * supply_v
let high = 0.9 * supply_v
set low = $&low
set high = $&high
let stop_at = fall_at + 2.5 * period
set clean_all = 1
set index = 0

* offsets of fref_b from the falling ckv edge at the pins, 0 is right at the edge
* The sense amplifier balances at +46.61 ps at typical, where ckr takes longest but must still rise once.
foreach offset -200e-12 -100e-12 -50e-12 0 30e-12 40e-12 46.61e-12 50e-12 100e-12 200e-12
  alterparam offset = $offset
  reset
  tran 1p $&stop_at 0 5p
  meas tran supply avg i(Vret) from=$&period to=$&fall_at
  let supply_ua = -supply * 1e6
  if $index eq 0
    echo "retime_supply_ua = $&supply_ua"
  end

  linearize v(ckv) v(fref_b) v(ckr)
  let last = length(time) - 1
  let later = time[1,last]
  let never = 1

  * sampling edges and the offset at the pins
  let state = v(ckv) gt $vth
  let falls = later + (1 - state[0,last - 1] * (1 - state[1,last])) * never
  let edge = vecmin(falls + (later lt rise_at - period / 2) * never)
  let edge_back = vecmin(falls + (later lt fall_at - period / 2) * never)
  let state = v(fref_b) gt $vth
  let ref_rise = vecmin(later + (1 - state[1,last] * (1 - state[0,last - 1])) * never)
  let ref_fall = vecmin(later + (1 - state[0,last - 1] * (1 - state[1,last])) * never)
  let offset_ps = (ref_rise - edge) * 1e12

  * ckr crossings at three levels, a runt or glitch shows as unequal counts
  let state = v(ckr) gt $vth
  let rises = state[1,last] * (1 - state[0,last - 1])
  let count_mid = mean(rises) * length(rises)
  let ckr_rise = vecmin(later + (1 - rises) * never)
  let ckr_fall = vecmin(later + (1 - state[0,last - 1] * (1 - state[1,last])) * never)
  let state = v(ckr) gt $low
  let count_low = mean(state[1,last] * (1 - state[0,last - 1])) * length(rises)
  let state = v(ckr) gt $high
  let count_high = mean(state[1,last] * (1 - state[0,last - 1])) * length(rises)
  let clean = (count_mid eq 1) and (count_low eq 1) and (count_high eq 1) and (ckr_fall lt never)
  if clean eq 0
    set clean_all = 0
  end

  * delays from the nominal sampling edges, one period more when the next edge took it
  let rise_ps = (ckr_rise - edge) * 1e12
  let fall_ps = (ckr_fall - edge_back) * 1e12
  let fall_offset_ps = (ref_fall - edge_back) * 1e12
  echo "offset_ps_$index = $&offset_ps"
  echo "rise_ps_$index = $&rise_ps"
  echo "fall_offset_ps_$index = $&fall_offset_ps"
  echo "fall_ps_$index = $&fall_ps"
  echo "clean_$index = $&clean"

  * edges and delay with fref_b well ahead of the edge
  if $index eq 0
    meas tran ckr_delay trig v(ckv) val=$vth fall=4 targ v(ckr) val=$vth rise=1
    meas tran ckr_rise_time trig v(ckr) val=$low rise=1 targ v(ckr) val=$high rise=1
    meas tran ckr_fall_time trig v(ckr) val=$high fall=1 targ v(ckr) val=$low fall=1
    let ckr_delay_ps = ckr_delay * 1e12
    let ckr_rise_ps = ckr_rise_time * 1e12
    let ckr_fall_ps = ckr_fall_time * 1e12
    echo "ckr_delay_ps = $&ckr_delay_ps"
    echo "ckr_rise_ps = $&ckr_rise_ps"
    echo "ckr_fall_ps = $&ckr_fall_ps"
  end
  let next = $index + 1
  set index = $&next
end
echo "retime_clean = $clean_all"
.endc

.end
