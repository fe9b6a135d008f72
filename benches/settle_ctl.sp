bodia fast-settle controller, power-up, re-arm and gain-code pulses with the bias cell

.param vdd=1.8 vref=0.75 ibias=1u

* power copy: 1 ms ramp at 10 us, idle, fs pin pulse, 1 ms at 0 V from 150 ms, 1 ms ramp back,
* then a g1 edge 5 ms into the pulse of a g0 edge
vdd_pwr vdd_pwr 0 pwl(0 0 10u 0 1.01m {vdd} 150m {vdd} 150.01m 0 151.01m 0 152.01m {vdd})
vmeter_pwr vdd_pwr ctl_pwr dc 0
iibias_pwr vdd_pwr ibias_pwr {ibias}
ribias_pwr vdd_pwr ibias_pwr 100meg
xbias_pwr vdd_pwr 0 ibias_pwr pbias_pwr nbias_pwr pcas_pwr ncas_pwr bias
xdut_pwr ctl_pwr 0 fs_pwr g0_pwr g1_pwr g2_pwr pbias_pwr nbias_pwr fsi_pwr fsi_b_pwr settle_ctl
vfs_pwr fs_drive_pwr 0 pwl(0 0 142m 0 142.00001m {vdd} 143m {vdd} 143.00001m 0)
rfs_pwr fs_drive_pwr fs_pwr 10k
vg0_pwr g0_drive_pwr 0 pwl(0 0 260m 0 260.00001m {vdd})
vg1_pwr g1_drive_pwr 0 pwl(0 0 265m 0 265.00001m {vdd})
rg0_pwr g0_drive_pwr g0_pwr 10k
rg1_pwr g1_drive_pwr g1_pwr 10k
rg2_pwr 0 g2_pwr 10k

* code copy: 1 us ramp at 10 us, then each gain pin up and down
vdd_code vdd_code 0 pwl(0 0 10u 0 11u {vdd})
iibias_code vdd_code ibias_code {ibias}
ribias_code vdd_code ibias_code 100meg
xbias_code vdd_code 0 ibias_code pbias_code nbias_code pcas_code ncas_code bias
xdut_code vdd_code 0 fs_code g0_code g1_code g2_code pbias_code nbias_code fsi_code fsi_b_code settle_ctl
rfs_code 0 fs_code 10k
vg0_code g0_drive_code 0 pwl(0 0 60m 0 60.00001m {vdd} 120m {vdd} 120.00001m 0)
vg1_code g1_drive_code 0 pwl(0 0 180m 0 180.00001m {vdd} 240m {vdd} 240.00001m 0)
vg2_code g2_drive_code 0 pwl(0 0 300m 0 300.00001m {vdd} 360m {vdd} 360.00001m 0)
rg0_code g0_drive_code g0_code 10k
rg1_code g1_drive_code g1_code 10k
rg2_code g2_drive_code g2_code 10k

* switch gates and wire on every output
vswitch vswitch 0 {vref}
.subckt switch_load gate vsw
cwire gate 0 60f
xs1 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 vsw gate vsw vsw sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
xload1 fsi_pwr vswitch switch_load
xload2 fsi_b_pwr vswitch switch_load
xload3 fsi_code vswitch switch_load
xload4 fsi_b_code vswitch switch_load

* gear integration, because the trapezoidal rule rang on the schmitt trigger's outputs where 50 us
* steps followed a fast edge, and moved its threshold by 0.25 V
.option method=gear

.control
set num_threads=1
save vdd_pwr vdd_code fsi_pwr fsi_b_pwr fsi_code fsi_b_code fs_pwr fs_drive_pwr vmeter_pwr#branch xdut_pwr.timer xdut_code.timer
* the flat parts are slow ramps on the timing capacitor, so the step may grow to 50 us
tran 10u 430m 0 50u uic

* every measure starts from -1e3, which no figure can take, and a measure left there stops the bench
let missing = -1e3
let failed = 0
let full = missing
meas tran full max v(vdd_code)
if full < 0
  echo "Error: no supply level"
  quit
end
let half = full / 2
let high_mark = 0.9 * full
let low_mark = 0.1 * full

* fsi must follow the supply from 1 V up while the bias starts, and stay high after the ramp
let track_pwr = v(fsi_pwr) - 0.9 * v(vdd_pwr)
let track_code = v(fsi_code) - 0.9 * v(vdd_code)
let track_up = missing
meas tran track_up min track_pwr from=0.56m to=1.5m
let track_min = missing
meas tran track_min min track_pwr from=151.57m to=152.5m
if track_min < track_up
  let track_up = track_min
end
let track_min = missing
meas tran track_min min track_code from=11u to=0.5m
if track_min < track_up
  let track_up = track_min
end
if track_up = missing
  echo "Error: no fsi level during a ramp"
  quit
end
if track_up < 0
  echo "Error: fsi falls behind the supply during a ramp, $&track_up V under 0.9 vdd"
  let failed = 1
end

* power-up pulse after the 1 ms ramp, and after the 1 us ramp
let t_end = missing
meas tran t_end when v(fsi_pwr)=$&half fall=1 td=1.01m
if t_end < 0
  echo "Error: fsi does not fall after the 1 ms ramp"
  quit
end
let pulse_powerup_ms = 1e3 * (t_end - 1.01m)
let t_end = missing
meas tran t_end when v(fsi_code)=$&half fall=1 td=11u
if t_end < 0
  echo "Error: fsi does not fall after the 1 us ramp"
  quit
end
let pulse_powerup_fast_ms = 1e3 * (t_end - 11u)

* levels: fsi idle and fsi_b high from 130 to 140 ms, fsi high and fsi_b low early in the first pulse
let idle_fsi = missing
meas tran idle_fsi max v(fsi_pwr) from=130m to=140m
let idle_fsi_b = missing
meas tran idle_fsi_b min v(fsi_b_pwr) from=130m to=140m
let pulse_fsi = missing
meas tran pulse_fsi min v(fsi_pwr) from=1.5m to=2m
let pulse_fsi_b = missing
meas tran pulse_fsi_b max v(fsi_b_pwr) from=1.5m to=2m
if idle_fsi = missing or idle_fsi_b = missing or pulse_fsi = missing or pulse_fsi_b = missing
  echo "Error: an fsi level was not measured"
  quit
end
let fsi_low_v = idle_fsi
if pulse_fsi_b > fsi_low_v
  let fsi_low_v = pulse_fsi_b
end
let fsi_high_v = pulse_fsi
if idle_fsi_b < fsi_high_v
  let fsi_high_v = idle_fsi_b
end

* supply current and fs pin current, idle
let supply = missing
meas tran supply avg i(vmeter_pwr) from=130m to=140m
if supply = missing
  echo "Error: no supply current"
  quit
end
let settle_ctl_supply_ua = 1e6 * supply
let fs_current = abs(v(fs_drive_pwr) - v(fs_pwr)) / 10k
let fs_leak = missing
meas tran fs_leak max fs_current from=130m to=140m
if fs_leak = missing
  echo "Error: no fs pin current"
  quit
end
if fs_leak > 1n
  echo "Error: $&fs_leak A flows at the low fs pin"
  let failed = 1
end

* the fs pin alone raises fsi, and nothing follows it
let level = missing
meas tran level find v(fsi_pwr) at=142.5m
if level < high_mark
  echo "Error: the fs pin does not raise fsi"
  let failed = 1
end
let level = full
meas tran level find v(fsi_pwr) at=144m
if level > low_mark
  echo "Error: fsi stays high after the fs pin falls"
  let failed = 1
end

* re-arm after 1 ms at 0 V
let level = full
meas tran level find v(fsi_pwr) at=149m
if level > low_mark
  echo "Error: fsi is not idle before the supply falls"
  let failed = 1
end
let t_end = missing
meas tran t_end when v(fsi_pwr)=$&half fall=1 td=152.01m
if t_end < 0
  echo "Error: fsi does not fall after the supply returns"
  quit
end
let pulse_rearm_ms = 1e3 * (t_end - 152.01m)

* gain-code edges on the code copy, each from idle
let pulse_code_min = 1e3
let pulse_code_max = 0
foreach edge 0.06 0.12 0.18 0.24 0.3 0.36
  let level = full
  let t_check = $edge - 0.1m
  meas tran level find v(fsi_code) at=$&t_check
  if level > low_mark
    echo "Error: fsi is not idle before the edge at $edge s"
    let failed = 1
  end
  let level = missing
  let t_check = $edge + 20u
  meas tran level find v(fsi_code) at=$&t_check
  if level < high_mark
    echo "Error: fsi is not high 20 us after the edge at $edge s"
    let failed = 1
  end
  let t_end = missing
  meas tran t_end when v(fsi_code)=$&half fall=1 td=$edge
  if t_end < 0
    echo "Error: fsi does not fall after the edge at $edge s"
    quit
  end
  let pulse = 1e3 * (t_end - $edge)
  if pulse < pulse_code_min
    let pulse_code_min = pulse
  end
  if pulse > pulse_code_max
    let pulse_code_max = pulse
  end
end

* an edge during a pulse restarts it: where the first pulse still runs at 265 ms, the second
* must last as long as one from idle
let t_end = missing
meas tran t_end when v(fsi_pwr)=$&half fall=1 td=265m
if t_end < 0
  echo "Error: fsi does not fall after the edge at 265 ms"
  quit
end
let pulse_restart_ms = 1e3 * (t_end - 265m)
let level = missing
meas tran level find v(fsi_pwr) at=264.9m
if level = missing
  echo "Error: no fsi level before the edge at 265 ms"
  quit
end
if level > high_mark and pulse_restart_ms < pulse_code_min - 1
  echo "Error: the edge at 265 ms does not restart the pulse"
  let failed = 1
end

if failed > 0
  quit
end
echo "pulse_powerup_ms = $&pulse_powerup_ms"
echo "pulse_powerup_fast_ms = $&pulse_powerup_fast_ms"
echo "pulse_rearm_ms = $&pulse_rearm_ms"
echo "pulse_code_ms = $&pulse_code_min"
echo "pulse_code_ms = $&pulse_code_max"
echo "pulse_restart_ms = $&pulse_restart_ms"
echo "settle_ctl_supply_ua = $&settle_ctl_supply_ua"
echo "fsi_low_v = $&fsi_low_v"
echo "fsi_high_v = $&fsi_high_v"
.endc
.end
