retime testbench, fref_b across the sampling ckv edge at 400 MHz, 1.2 and 1.6 GHz into 0.5 pF

.include $ROOT/spice/retime.sp

.param tck=2.5n
.param offset=0
* the second rising ckv edge at the pins; fref_b falls half a period away from a sampling edge
.param tedge={0.26n + 2 * tck}
.param trise={tedge + offset - 60p}
.param tfall={tedge + offset + 6.5 * tck - 60p}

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

* fref_b as the TDC's buffer gives it, through its own inverter
Vref ref_src 0 pwl(0 {vdd} {trise-50p} {vdd} {trise+50p} 0 {tfall-50p} 0 {tfall+50p} {vdd})
Rref ref_src ref_in 200
XMPF fref_b ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF fref_b ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_fref_b fref_b vss 10f   ; the first taps of the TDC line and 50 um of Metal2

* block, loaded by the TDC sample bank and the count capture
Xretime fref_b ckv ckr vdd_ret vss retime
Cbank ckr vss 0.5p

.csparam threshold={vdd/2}
.csparam supply_v={vdd}

.control
set numdgt = 12
set vth = $&threshold
let low = 0.1 * supply_v
let high = 0.9 * supply_v
set low = $&low
set high = $&high
set clean_all = 1
set slot_error_all = 0

* Values that must outlive a transient are kept in variables, because each run opens a new plot.
* 400 MHz is the lowest CKV of the loop, 1.2 and 1.6 GHz are 1.2 times the DCO's highest at typical and fast
foreach tck 2.5e-9 833.33e-12 625e-12
  set edges_run = 0
  if $tck eq 2.5e-9
    set suffix = "_400"
    set edges_run = 1
  end
  if $tck eq 833.33e-12
    set suffix = "_1200"
  end
  if $tck eq 625e-12
    set suffix = "_1600"
  end
  alterparam tck = $tck
  let edge_nominal = 0.26e-9 + 2 * $tck
  set edge_nominal = $&edge_nominal

  * balance point of the first stage, by bisection on whether the sampling edge takes fref_b
  * ckr is high half a period after the next falling edge only if that edge passed it.
  set early = -150e-12
  set late = 150e-12
  let probe = $edge_nominal + 1.5 * $tck
  set probe = $&probe
  repeat 24
    let middle = ($early + $late) / 2
    set middle = $&middle
    alterparam offset = $middle
    reset
    tran 1p $probe 0 10p
    let taken = v(ckr)[length(time) - 1] gt $vth
    if taken
      set early = $middle
    else
      set late = $middle
    end
  end
  let balance = ($early + $late) / 2
  set balance = $&balance

  * offsets from the balance point, down to attoseconds where the first stage decides slowest
  set slot_error = 0
  set late_runs = 0
  set index = 0
  foreach relative -200e-12 -20e-12 -1e-12 -10e-15 -10e-18 0 10e-18 10e-15 1e-12 20e-12 200e-12
    let offset = $balance + $relative
    set offset = $&offset
    alterparam offset = $offset
    reset
    let stop_at = $edge_nominal + 9 * $tck
    set stop_at = $&stop_at
    tran 1p $stop_at 0 10p
    if $index eq 0
      meas tran supply avg i(Vret) from=$tck to=$stop_at
      let supply_ua = -supply * 1e6
      echo "retime_supply_ua$suffix = $&supply_ua"
    end

    linearize v(ckv) v(fref_b) v(ckr)
    let last = length(time) - 1
    let later = time[1,last]
    let never = 1

    * sampling edge, the falling edge after it, and the offset at the pins
    let state = v(ckv) gt $vth
    let rises = later + (1 - state[1,last] * (1 - state[0,last - 1])) * never
    let falls = later + (1 - state[0,last - 1] * (1 - state[1,last])) * never
    let edge = vecmin(rises + (later lt $edge_nominal - $tck / 2) * never)
    let edge_fall = vecmin(falls + (later lt edge) * never)
    let state = v(fref_b) gt $vth
    let ref_rise = vecmin(later + (1 - state[1,last] * (1 - state[0,last - 1])) * never)
    let offset_ps = (ref_rise - edge) * 1e12

    * ckr crossings at three levels, a runt or second edge shows as unequal counts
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

    * ckr must come on the falling edge after the sampling edge or one period later, never between
    let rise_ps = (ckr_rise - edge_fall) * 1e12
    if $index eq 0
      set delay_early = $&rise_ps
    end
    let error_here = abs(rise_ps - $delay_early)
    let error_next = abs(rise_ps - $delay_early - $tck * 1e12)
    if error_next lt error_here
      let error_here = error_next
      let late_runs = $late_runs + 1
      set late_runs = $&late_runs
    end
    if error_here gt $slot_error
      set slot_error = $&error_here
    end
    if $index eq 5
      set balance_ps = $&offset_ps
    end
    echo "offset_ps_$index$suffix = $&offset_ps"
    echo "rise_ps_$index$suffix = $&rise_ps"
    echo "clean_$index$suffix = $&clean"

    * edges and delays with fref_b well ahead of the edge, at 400 MHz
    if ($index eq 0) and ($edges_run eq 1)
      meas tran ckr_rise_time trig v(ckr) val=$low rise=1 targ v(ckr) val=$high rise=1
      meas tran ckr_fall_time trig v(ckr) val=$high fall=1 targ v(ckr) val=$low fall=1
      let state = v(ckv) gt $vth
      let falls = later * state[0,last - 1] * (1 - state[1,last])
      let fall_edge = vecmax(falls * (falls lt ckr_fall))
      let ckr_fall_ps = (ckr_fall - fall_edge) * 1e12
      let ckr_rise_edge_ps = ckr_rise_time * 1e12
      let ckr_fall_edge_ps = ckr_fall_time * 1e12
      echo "ckv_fall_to_ckr_rise_ps = $&rise_ps"
      echo "ckv_fall_to_ckr_fall_ps = $&ckr_fall_ps"
      echo "ckr_rise_ps = $&ckr_rise_edge_ps"
      echo "ckr_fall_ps = $&ckr_fall_edge_ps"
    end
    let next = $index + 1
    set index = $&next
  end
  if $slot_error gt $slot_error_all
    set slot_error_all = $slot_error
  end
  echo "balance_offset_ps$suffix = $balance_ps"
  echo "late_runs$suffix = $late_runs"
  echo "slot_error_ps$suffix = $slot_error"
end
echo "slot_error_ps = $slot_error_all"
echo "retime_clean = $clean_all"
.endc

.end
