outbuf testbench, 600 MHz into 200 fF, out_en raised and dropped at four phases of ckv

.include $ROOT/spice/outbuf.sp

.param tck=1.6667n
.param phase=0
.param ten_on={4.26n + phase * tck}
.param ten_off={16.26n + phase * tck}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vout vdd_out 0 {vdd}

* ckv as the DCO's buffer gives it
Vckv ckv_src 0 pulse({vdd} 0 0.2n 60p 60p {tck/2-60p} {tck})
Rckv ckv_src ckv_in 200
XMPB ckv ckv_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNB ckv ckv_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Cw_ckv ckv vss 5f   ; 50 um of Metal2

* out_en from a logic output, two inverters behind a slow source
Ven en_src 0 pwl(0 0 {ten_on} 0 {ten_on+50p} {vdd} {ten_off} {vdd} {ten_off+50p} 0)
Ren en_src en_in 1k
XMPE1 en_b en_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNE1 en_b en_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE2 out_en en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNE2 out_en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cw_out_en out_en vss 5f   ; 50 um of Metal2 from the logic

* block into the specified clock load
Xoutbuf ckv out_en clk_out vdd_out vss outbuf
Cload clk_out vss 200f

.csparam threshold={vdd/2}
.csparam supply_v={vdd}

.control
set vth = $&threshold
let low = 0.1 * supply_v
let high = 0.9 * supply_v
set low = $&low
set high = $&high
set clean_all = 1
set index = 0

* out_en edges at four phases of ckv, from the rising edge on
foreach phase 0 0.25 0.5 0.75
  alterparam phase = $phase
  reset
  tran 1p 24n 0 5p

  * edges, delay and supply with the gate open
  if $index eq 0
    meas tran rise_time trig v(clk_out) val=$low rise=4 targ v(clk_out) val=$high rise=4
    meas tran fall_time trig v(clk_out) val=$high fall=4 targ v(clk_out) val=$low fall=4
    * ckv to clk_out from the ckv edge that launched the third pulse, whichever edge the enable opened on
    meas tran out_edge when v(clk_out)=$vth rise=3
    let search_from = out_edge - 1.6667e-9 / 2
    meas tran ckv_edge when v(ckv)=$vth rise=1 from=$&search_from
    let delay = out_edge - ckv_edge
    if delay le 0
      echo "Error: no ckv edge within half a period before the third clk_out pulse"
      quit 1
    end
    meas tran high_time trig v(clk_out) val=$vth rise=3 targ v(clk_out) val=$vth fall=3
    meas tran out_period trig v(clk_out) val=$vth rise=3 targ v(clk_out) val=$vth rise=4
    meas tran edge_start when v(ckv)=$vth rise=5
    let edge_stop = edge_start + 5 * 1.6667e-9
    meas tran supply avg i(Vout) from=$&edge_start to=$&edge_stop
    let clk_out_rise_ps = rise_time * 1e12
    let clk_out_fall_ps = fall_time * 1e12
    let ckv_to_clk_out_ps = delay * 1e12
    let duty_pct = high_time / out_period * 100
    let outbuf_supply_ua = -supply * 1e6
    let outbuf_uw = -supply * supply_v * 1e6
    echo "clk_out_rise_ps = $&clk_out_rise_ps"
    echo "clk_out_fall_ps = $&clk_out_fall_ps"
    echo "ckv_to_clk_out_ps = $&ckv_to_clk_out_ps"
    echo "duty_pct = $&duty_pct"
    echo "outbuf_supply_ua = $&outbuf_supply_ua"
    echo "outbuf_uw = $&outbuf_uw"
  end

  * pulses at three levels, a runt shows as unequal counts
  linearize v(ckv) v(out_en) v(clk_out)
  let last = length(time) - 1
  let later = time[1,last]
  let never = 1
  let state = v(clk_out) gt $vth
  let rises = state[1,last] * (1 - state[0,last - 1])
  let falls = state[0,last - 1] * (1 - state[1,last])
  let pulses = mean(rises) * length(rises)
  let state = v(clk_out) gt $low
  let pulses_low = mean(state[1,last] * (1 - state[0,last - 1])) * length(rises)
  let state = v(clk_out) gt $high
  let pulses_high = mean(state[1,last] * (1 - state[0,last - 1])) * length(rises)

  * mean high time of the pulses, as long as the ckv high time when every pulse is whole
  let first_rise = vecmin(later + (1 - rises) * never)
  let last_fall = vecmax(later * falls)
  let high_total = mean((v(clk_out)[1,last] gt $vth) * (later gt first_rise - 1e-12) * (later lt last_fall + 1e-12)) * length(rises) * (time[1] - time[0])
  let mean_high = high_total / pulses
  let clean = (pulses eq pulses_low) and (pulses eq pulses_high) and (pulses ge 5)
  if clean eq 0
    set clean_all = 0
  end
  let mean_high_ps = mean_high * 1e12
  echo "clk_out_pulses_$index = $&pulses"
  echo "mean_high_ps_$index = $&mean_high_ps"
  echo "clean_$index = $&clean"

  let next = $index + 1
  set index = $&next
end
echo "outbuf_clean = $clean_all"
.endc

.end
