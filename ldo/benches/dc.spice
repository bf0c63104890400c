DC bench of the regulator: quiescent current, dropout, line and load regulation

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo
iload out 0 0

.control
set num_threads=1

* No external load: the supply current and IBIAS
op
let iq_ua = (-i(vin) + 1e-6) * 1e6
print iq_ua
set vout_noload = $&v(out)

* Headroom of the gate below VIN at no load
let gate_gap_mv = (v(vin) - v(xdut.gate)) * 1e3
print gate_gap_mv

* Load regulation from no load to 10 mA at VIN = vdd
alter iload dc=10m
op
let load_mv_per_ma = ($vout_noload - v(out)) * 1e3 / 10
print load_mv_per_ma

* VIN from 1.5 V down at 10 mA: line regulation, then dropout at 1 % below VOUT at 1.5 V
dc vin 1.5 0.9 -2m
let vout_top = v(out)[0]
meas dc vout_low find v(out) at=1.2
let line_mv_per_v = (vout_top - vout_low) * 1e3 / 0.3
print line_mv_per_v
meas dc vin_drop find v(vin) when v(out)=0.99*vout_top fall=1
meas dc vout_drop find v(out) when v(out)=0.99*vout_top fall=1
let dropout_mv = (vin_drop - vout_drop) * 1e3
print dropout_mv

* Gate voltage at the same crossing, as low as the pull-down takes it
meas dc gate_drop find v(xdut.gate) when v(out)=0.99*vout_top fall=1
let gate_low_mv = gate_drop * 1e3
print gate_low_mv
.endc
.end
