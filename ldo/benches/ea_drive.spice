Error-amplifier drive of the regulator: pull-up and pull-down into the gate against VFB - VREF, gate held at its 1 mA and 10 mA voltages

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref fb out ibias ldo
vd fb out 0
iload out 0 0

* Holds on the gate and the output, open until hold_on is raised to 1 V
* ngspice cannot add elements in a control block, so the holds are switches that are always there.
vhold_on hold_on 0 0
vgate gate_hold 0 0
sgate xdut.gate gate_hold hold_on 0 hold
vout out_hold 0 0
sout out out_hold hold_on 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
save all @m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm21.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]

foreach load 1m 10m
  if $load lt 5m
    set tag = "_1ma"
  else
    set tag = "_10ma"
  end

  * Find the gate and output voltages with the loop closed
  alter vhold_on dc=0
  alter vd dc=0
  alter iload dc=$load
  op
  set gate_closed = $&v(xdut.gate)
  set out_closed = $&v(out)

  * Hold both and sweep V_D from -200 mV to +200 mV
  alter vgate dc=$gate_closed
  alter vout dc=$out_closed
  alter vhold_on dc=1
  let first = -0.2 - ($out_closed - 1.0)
  let last = 0.2 - ($out_closed - 1.0)
  dc vd $&first $&last 1m
  let vdiff = v(fb) - v(vref)
  let pull_up = @m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[id]
  let pull_down = @m.xdut.xm21.msky130_fd_pr__nfet_01v8_lvt[id]
  let drain_m2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]

  * Read the currents at V_D of 0, -100 mV and +100 mV
  meas dc up_zero find pull_up when vdiff=0
  meas dc down_zero find pull_down when vdiff=0
  meas dc m2_zero find drain_m2 when vdiff=0
  meas dc down_peak find pull_down when vdiff=-0.1
  meas dc up_peak find pull_up when vdiff=0.1
  meas dc up_small find pull_up when vdiff=0.02

  echo ea drive point: load $load pull-down
  let gate{$tag}_v = $gate_closed
  let quiescent_down_ua = down_zero * 1e6
  let peak_down_ua = down_peak * 1e6
  let class_ab_ratio = down_peak / down_zero
  print gate{$tag}_v quiescent_down_ua peak_down_ua class_ab_ratio

  * up_20mv_ua and id2_ua (M2 at V_D = 0) feed the weak-inversion check in the tests
  echo ea drive point: load $load pull-up
  let quiescent_up_ua = up_zero * 1e6
  let peak_up_ua = up_peak * 1e6
  let up_20mv_ua = up_small * 1e6
  let id2_ua = m2_zero * 1e6
  let class_ab_ratio = up_peak / up_zero
  print quiescent_up_ua peak_up_ua up_20mv_ua id2_ua class_ab_ratio
end
.endc
.end
