Pull-up, pull-down and CA characteristic of the regulator with GATE and VOUT held

.lib {{ library }} {{ corner }}
.include {{ netlist }}
.param vdd={{ vin }}
.temp {{ temp }}

vin vin 0 {vdd}
vref vref 0 {{ vref }}
ibias 0 ibias {{ i_bias }}
xdut vin 0 vref fb out ibias ldo

* VOUT sits at VREF and V_D moves VFB alone, as the divider-free loop does
vout out 0 {{ vref }}
vd fb out 0
vgate xdut.gate 0 {{ gates[0] }}

* CA is free in the surface and held for its own characteristic, through a switch that is always there
vca_on ca_on 0 0
vca ca_hold 0 0
sca xdut.ca ca_hold ca_on 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
set wr_singlescale
set appendwrite
save @m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm21.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm26.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.ca)

* Sweep V_D at every held gate voltage
foreach gate {% for gate in gates %}{{ gate }} {% endfor %}

  alter vgate dc=$gate
  dc vd {{ vd_first }} {{ vd_last }} {{ vd_step }}
  let pull_up = @m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[id]
  let pull_down = @m.xdut.xm21.msky130_fd_pr__nfet_01v8_lvt[id]
  let ca_free = v(xdut.ca)
  wrdata surface.data pull_up pull_down ca_free
  echo surface point: gate $gate
end

* Hold CA and sweep it at V_D = 0 for the current of M26
alter vd dc=0
alter vca_on dc=1
dc vca {{ ca_first }} {{ ca_last }} {{ ca_step }}
let m26 = @m.xdut.xm26.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata ca.data m26
echo surface point: ca
.endc
.end
