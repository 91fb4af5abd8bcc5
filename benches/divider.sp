divider testbench, N = 8 and N = 12 side by side at 1.2, 1.7 and 0.8 GHz

.include $ROOT/spice/divider.sp

.param tck=833.33p
.param trun={0.2n + 6.3 * tck}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdiv vdd_div 0 {vdd}

* ckv as the DCO's buffer gives it
Vckv ckv_src 0 pulse({vdd} 0 0.2n 60p 60p {tck/2-60p} {tck})
Rckv ckv_src ckv_in 200
XMPB ckv ckv_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNB ckv ckv_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Cw_ckv ckv vss 5f   ; 50 um of Metal2 to both dividers

* run from the logic, rising between two ckv edges
Vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd})
Rrun run_src run_in 1k
XMPR1 run_b run_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR1 run_b run_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR2 run run_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR2 run run_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dividers, n tied as a register would hold them
Xn8 ckv run vss vss vss vdd a0 a1 a2 a3 a4 a5 a6 adiv vdd_div vss divider
Xn12 ckv run vss vss vdd vdd b0 b1 b2 b3 b4 b5 b6 bdiv vdd_div vss divider

* count capture inputs, about 3 fF each
.subckt capture_input a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN y a vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
.ends
XLa0 a0 vdd vss capture_input
XLa1 a1 vdd vss capture_input
XLa2 a2 vdd vss capture_input
XLa3 a3 vdd vss capture_input
XLa4 a4 vdd vss capture_input
XLa5 a5 vdd vss capture_input
XLa6 a6 vdd vss capture_input
XLa7 adiv vdd vss capture_input
XLb0 b0 vdd vss capture_input
XLb1 b1 vdd vss capture_input
XLb2 b2 vdd vss capture_input
XLb3 b3 vdd vss capture_input
XLb4 b4 vdd vss capture_input
XLb5 b5 vdd vss capture_input
XLb6 b6 vdd vss capture_input
XLb7 bdiv vdd vss capture_input

.csparam threshold={vdd/2}
.csparam supply_v={vdd}

.control
set vth = $&threshold

* 1.2 GHz is the DCO's highest at typical, 1.7 GHz is 1.2 times its highest at fast,
* 0.8 GHz is 1.2 times its highest at slow
foreach tck 833.33e-12 588.24e-12 1.25e-9
  if $tck eq 833.33e-12
    set suffix = ""
  end
  if $tck eq 588.24e-12
    set suffix = "_1g7"
  end
  if $tck eq 1.25e-9
    set suffix = "_0g8"
  end
  alterparam tck = $tck
  reset
  let tstop = 33.5 * $tck
  tran 2p $&tstop 0 10p

  * supply of both dividers
  meas tran supply avg i(Vdiv) from=$tck to=$&tstop
  let divider_uw = -supply * supply_v / 2 * 1e6
  echo "divider_uw$suffix = $&divider_uw"

  * Crossings are read from uniform samples with vector operations rather than meas,
  * because a meas that finds no crossing stops the deck and a broken count must still report.
  linearize v(ckv) v(run) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(adiv) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(bdiv)
  let step = time[1] - time[0]
  let last = length(time) - 1
  let later = time[1,last]
  let never = 1

  * ckv period
  let high = v(ckv) gt $vth
  let rises = high[1,last] * (1 - high[0,last - 1])
  let edge_one = vecmin(later + (1 - rises) * never)
  let edge_last = vecmax(later * rises)
  let period = (edge_last - edge_one) / (mean(rises) * length(rises) - 1)

  * terminal count periods
  let high = v(adiv) gt $vth
  let rises = later + (1 - high[1,last] * (1 - high[0,last - 1])) * never
  let n8_first = vecmin(rises)
  let n8_second = vecmin(rises + (later le n8_first) * never)
  let n8_third = vecmin(rises + (later le n8_second) * never)
  let high = v(bdiv) gt $vth
  let rises = later + (1 - high[1,last] * (1 - high[0,last - 1])) * never
  let n12_first = vecmin(rises)
  let n12_second = vecmin(rises + (later le n12_first) * never)
  let n12_third = vecmin(rises + (later le n12_second) * never)
  let ckv_period_ns = period * 1e9
  * a period that could not be measured reads -1
  let n8_found = n8_third lt never
  let n12_found = n12_third lt never
  let n8_period_ns = n8_found * (n8_third - n8_second) * 1e9 - (1 - n8_found)
  let n12_period_ns = n12_found * (n12_third - n12_second) * 1e9 - (1 - n12_found)
  let n8_ratio = n8_found * (n8_third - n8_second) / period - (1 - n8_found)
  let n12_ratio = n12_found * (n12_third - n12_second) / period - (1 - n12_found)

  * run low: every output stays at 0 with ckv running
  let high = v(run) gt $vth
  let run_pin = vecmin(later + (1 - high[1,last] * (1 - high[0,last - 1])) * never)
  let reset_end = floor(run_pin / step)
  let reset_begin = floor(period / step)
  let highest = 0
  foreach node a0 a1 a2 a3 a4 a5 a6 adiv b0 b1 b2 b3 b4 b5 b6 bdiv
    let peak = vecmax(v($node)[reset_begin,reset_end])
    if peak gt highest
      let highest = peak
    end
  end
  let reset_held = highest lt 0.6 * $vth

  * every count sampled 0.4 of a period after its edge, as the capture on ckr sees it
  let first_index = ceil((run_pin - edge_one) / period)
  let first_edge = edge_one + first_index * period
  let errors = 0
  let edges = 0
  let k = 1
  while first_edge + (k - 0.6) * period lt time[last]
    let index = floor((first_edge + (k - 0.6) * period) / step)
    let phase8 = (k - 1) % 8
    let phase12 = (k - 1) % 12
    let want8 = 7 - phase8 + 16 * ((floor((k - 1) / 8) + 1) % 8)
    let want12 = 11 - phase12 + 16 * ((floor((k - 1) / 12) + 1) % 8)
    let got8 = (v(a0)[index] gt $vth) + 2 * (v(a1)[index] gt $vth) + 4 * (v(a2)[index] gt $vth) + 8 * (v(a3)[index] gt $vth)
    let got8 = got8 + 16 * (v(a4)[index] gt $vth) + 32 * (v(a5)[index] gt $vth) + 64 * (v(a6)[index] gt $vth)
    let got12 = (v(b0)[index] gt $vth) + 2 * (v(b1)[index] gt $vth) + 4 * (v(b2)[index] gt $vth) + 8 * (v(b3)[index] gt $vth)
    let got12 = got12 + 16 * (v(b4)[index] gt $vth) + 32 * (v(b5)[index] gt $vth) + 64 * (v(b6)[index] gt $vth)
    let div8 = (v(adiv)[index] gt $vth)
    let div12 = (v(bdiv)[index] gt $vth)
    if (got8 ne want8) or (got12 ne want12) or (div8 ne (phase8 eq 0)) or (div12 ne (phase12 eq 0))
      let errors = errors + 1
    end
    let edges = edges + 1
    let k = k + 1
  end
  let count_ok = (errors eq 0) and (edges ge 25)

  * first edge after run counts, and reaches cnt0 this fast
  let high = v(a0) gt $vth
  let bit_rise = vecmin(later + (1 - high[1,last] * (1 - high[0,last - 1])) * never)
  let clk_to_cnt_ps = (bit_rise - first_edge) * 1e12
  let first_edge_ns = first_edge * 1e9
  let first_count_ns = n8_first * 1e9
  let first_edge_counted = (n8_first gt first_edge) and (n8_first lt first_edge + period)

  echo "ckv_period_ns$suffix = $&ckv_period_ns"
  echo "n8_period_ns$suffix = $&n8_period_ns"
  echo "n12_period_ns$suffix = $&n12_period_ns"
  echo "n8_ratio$suffix = $&n8_ratio"
  echo "n12_ratio$suffix = $&n12_ratio"
  echo "count_ok$suffix = $&count_ok"
  echo "count_errors$suffix = $&errors"
  echo "edges_checked$suffix = $&edges"
  echo "reset_held$suffix = $&reset_held"
  echo "first_edge_ns$suffix = $&first_edge_ns"
  echo "first_count_ns$suffix = $&first_count_ns"
  echo "first_edge_counted$suffix = $&first_edge_counted"
  echo "clk_to_cnt_ps$suffix = $&clk_to_cnt_ps"
end
.endc

.end
