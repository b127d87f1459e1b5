Kohva start-up, fast range, 50 uA, from a discharged output or after a stop
* The whole IP runs here, the synthesised control logic included. en rises
* at en_time; the fit of the last 3 us gives the settled level. With
* charged=1 the pump starts near its running state instead, en falls again at
* stop_at and rises once it has been low for off_min and vout has fallen
* to restart_v, and the start-up is timed from that last rise.

.include ../spice/pump_core.spice
.include ../spice/kohva.spice
.include ../build/logic/kohva_ctrl.spice

* CONDITIONS
.param vdd=1.2
.param period=50n
.param edge=0.2n
.param iload=50u
.param cload=100p
.param en_time=200n
.param stop_time=8.2u
.param max_step=2.5n
.csparam stop_time={stop_time}
.csparam max_step={max_step}

* The step tolerance is five times looser here than in the steady-state
* benches, because the start-up time needs 1% and the tighter one doubles
* this run. The default of 1e-3 stops with a too small step at ss_cold.
.options reltol=5e-4

* STOP AND RESTART
* stop_at lies in the middle of the clock's high half, so the stop cuts a
* switch phase short.
.param charged=0
.param stop_at=1
.param off_min=0
.param restart_v=0
.csparam stop_at={stop_at}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
vclock clock_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* CONTROLS THROUGH KIT INVERTERS
* The bench switch closes once vout has fallen to restart_v after the stop and
* stays closed, because its hysteresis spans every level the control reaches.
ven enable_pwl 0 pwl(0 {vdd} {en_time} {vdd} {en_time+edge} 0 {stop_at} 0 {stop_at+edge} {vdd})
renable enable_pwl enable_source 10k
cenable enable_source 0 20f
brestart restart_control 0 v=time > {stop_at+off_min} ? {restart_v} - v(vout) : -1
srestart enable_source 0 restart_control 0 restart_switch off
.model restart_switch sw vt=-5 vh=5 ron=10 roff=1e12
xenable en enable_source vdd_bench 0 sg13g2_inv_1
vrange range_source 0 {vdd}
xrange range_slow range_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd 0 clk en range_slow vout kohva

* LOAD
vsense vout load 0
cload load 0 {cload}
bload load 0 i={iload*tanh(v(load)/0.1)}

* INITIAL STATE
* Discharged (charged=0): every pumped node starts at ground. latch_on=0
* leaves every shifter latch in its off state, where the skew puts it at
* power-up; latch_on=1 starts every latch on instead. hung_flip=1 starts
* the latches hung from n2 and n3 in the state opposite to the one their
* kick lines at rest hold, so the first kick drives the low node further down.
* Charged (charged=1): stage nodes and output at the levels of a fast run at
* tt with every plate low, and every latch in the state that its kick lines
* at rest hold.
* Each stack midpoint sits at the split of its two plates, with the switch
* lines at rest (switch_a and switch_b low, their complements high).
.param latch_on=0
.param latch={latch_on*vdd}
.param low={charged ? vdd : latch}
.param hung_flip=0
.param flipped={hung_flip*(1-charged)}
.param flip={flipped*vdd}
.param start_out={charged*3.19*vdd}
.param start_n1={charged*vdd}
.param start_n2={charged*1.535*vdd}
.param start_n3={charged*2.535*vdd}
.ic v(vout)={start_out} v(load)={start_out} v(xdut.xanalog.xcore.n1)={start_n1}
+ v(xdut.xanalog.xcore.n2)={start_n2} v(xdut.xanalog.xcore.n3)={start_n3}
+ v(xdut.xanalog.xcore.xchain_mid3)={start_n3/2}
+ v(xdut.xanalog.xcore.pull_up2)={start_n2-low*(1-flipped)} v(xdut.xanalog.xcore.pull_up2_n)={start_n2-flip}
+ v(xdut.xanalog.xcore.pull_up3)={start_n3-low*(1-flipped)} v(xdut.xanalog.xcore.pull_up3_n)={start_n3-flip}
+ v(xdut.xanalog.xcore.pull_down2)={charged ? 0 : latch} v(xdut.xanalog.xcore.pull_down2_n)={charged ? vdd : 0}
+ v(xdut.xanalog.xcore.pull_down3)={charged ? start_n1 : latch}
+ v(xdut.xanalog.xcore.pull_down3_n)={charged ? start_n1+vdd : 0}
+ v(xdut.xanalog.xcore.g4)={charged ? start_out : 0-latch} v(xdut.xanalog.xcore.g4_n)={charged ? start_out-vdd : 0}
+ v(xdut.xanalog.xcore.xhung2_mid_p)={(start_n2-low*(1-flipped))/2}
+ v(xdut.xanalog.xcore.xhung2_mid_n)={(start_n2-flip+vdd)/2}
+ v(xdut.xanalog.xcore.xhung3_mid_p)={(start_n3-low*(1-flipped))/2}
+ v(xdut.xanalog.xcore.xhung3_mid_n)={(start_n3-flip+vdd)/2}
+ v(xdut.xanalog.xcore.xhung4_mid_p)={charged ? (start_out-vdd)/2 : 0}
+ v(xdut.xanalog.xcore.xhung4_mid_n)={charged ? (start_out+vdd)/2 : (vdd-latch)/2}

.control
* A stop keeps every node from stop_at on, for the stress while stopped, and
* the restart is timed inside that record.
if stop_at < stop_time
  save all
  tran 1n $&stop_time $&stop_at $&max_step
else
  save v(vout) v(vdd) v(en)
  tran 1n $&stop_time 0 $&max_step
end
rusage time

if stop_at < stop_time
  write startup.raw

  * STOP FIGURES
  * Every line must hold still from 200 ns after the stop to the restart.
  let half_vdd = v(vdd)[0] / 2
  meas tran restart_at when v(en)=$&half_vdd rise=last
  let rest_from = stop_at + 200e-9
  meas tran restart_from_v find v(vout) at=$&restart_at
  let rest_swing = 0
  foreach line switch_a switch_a_n switch_b switch_b_n plate_a plate_b
    let swing = 99
    meas tran swing pp v(xdut.xanalog.{$line}) from=$&rest_from to=$&restart_at
    if swing > rest_swing
      let rest_swing = swing
    end
  end
  let rest_swing_mv = 1000 * rest_swing
  let restart_us = 1e6 * restart_at
  print restart_us restart_from_v rest_swing_mv
else
  write startup.raw v(vout) v(en) v(vdd)
end
.endc
.end
