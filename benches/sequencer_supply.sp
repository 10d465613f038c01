brisk-coil sequencer cells: supply current, leakage and output edges at one rail, word 00 at 1 MHz
.include build/sequencer.spice

.param rail_v=1.2
.param load=10f

vrail rail 0 {rail_v}
vclk clk 0 pulse(0 {rail_v} 0.5u 100p 100p 0.5u 1u)
vreset rst_n 0 pwl(0 0 1.2u 0 1.3u {rail_v})
xsequencer clk rst_n 0 0 0 d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail 0 sequencer

* word 110101 held on the data pins
vd0 d0 0 {rail_v}
vd1 d1 0 0
vd2 d2 0 {rail_v}
vd3 d3 0 0
vd4 d4 0 {rail_v}
vd5 d5 0 {rail_v}

cmod mod 0 {load}
cwl0 wl0 0 {load}

.options trtol=1
.tran 0.1n 12.6u 0 1n
.csparam rail_level={rail_v}
.csparam load_farads={load}

.control
save i(vrail) mod wl0
run

* one whole frame after reset, and quiet windows with the clock high and low
meas tran supply_amps avg i(vrail) from=4.5u to=12.5u
meas tran quiet_high_amps avg i(vrail) from=4.6u to=4.95u
meas tran quiet_low_amps avg i(vrail) from=5.1u to=5.45u
let leak_na = -(quiet_high_amps + quiet_low_amps)/2*1e9
let supply_ua = -supply_amps*1e6
* 16 clock edges in the 8 us window
let edge_charge_fc = (-supply_amps*8u - leak_na*1e-9*8u)/16*1e15
let edge_cap_ff = edge_charge_fc/rail_level
print leak_na supply_ua edge_charge_fc edge_cap_ff

let low_level = 0.2*rail_level
let high_level = 0.8*rail_level
meas tran mod_up_start when v(mod)=low_level rise=1
meas tran mod_up_end when v(mod)=high_level rise=1
meas tran mod_down_start when v(mod)=high_level fall=1
meas tran mod_down_end when v(mod)=low_level fall=1
meas tran wl0_up_start when v(wl0)=low_level rise=1
meas tran wl0_up_end when v(wl0)=high_level rise=1
meas tran wl0_down_start when v(wl0)=high_level fall=1
meas tran wl0_down_end when v(wl0)=low_level fall=1
let mod_rise_ps = (mod_up_end - mod_up_start)*1e12
let mod_fall_ps = (mod_down_end - mod_down_start)*1e12
let wl0_rise_ps = (wl0_up_end - wl0_up_start)*1e12
let wl0_fall_ps = (wl0_down_end - wl0_down_start)*1e12
print mod_rise_ps mod_fall_ps wl0_rise_ps wl0_fall_ps
rusage all
.endc
.end
