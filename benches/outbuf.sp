outbuf testbench, 600 MHz into 200 fF

.include $ROOT/spice/outbuf.sp

.param tck=1.6667n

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

* block into the specified clock load
Xoutbuf ckv clk_out vdd_out vss outbuf
Cload clk_out vss 200f

.csparam threshold={vdd/2}
.csparam supply_v={vdd}
.csparam period={tck}

.control
tran 1p 12n 0 5p
let low = 0.1 * supply_v
let high = 0.9 * supply_v
set vth = $&threshold
set low = $&low
set high = $&high

* edges and delay, over the last full cycle
meas tran rise_time trig v(clk_out) val=$low rise=6 targ v(clk_out) val=$high rise=6
meas tran fall_time trig v(clk_out) val=$high fall=6 targ v(clk_out) val=$low fall=6
meas tran delay trig v(ckv) val=$vth rise=6 targ v(clk_out) val=$vth rise=6
meas tran high_time trig v(clk_out) val=$vth rise=5 targ v(clk_out) val=$vth fall=5
meas tran out_period trig v(clk_out) val=$vth rise=5 targ v(clk_out) val=$vth rise=6

* supply over five whole cycles
meas tran edge_start when v(ckv)=$vth rise=2
let edge_stop = edge_start + 5 * period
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
.endc

.end
