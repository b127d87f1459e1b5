Kohva start-up, fast range, 50 uA, from a discharged output
* The whole IP runs here, the synthesised control logic included. en rises
* at en_time; the fit of the last 3 us gives the settled level.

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
.param stop_time=11u
.csparam stop_time={stop_time}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
vclock clock_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* CONTROLS THROUGH KIT INVERTERS
* en rises a quarter period away from any clock edge.
ven enable_source 0 pwl(0 {vdd} {en_time} {vdd} {en_time+edge} 0)
xenable en enable_source vdd_bench 0 sg13g2_inv_1
vrange range_source 0 {vdd}
xrange range_slow range_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd 0 clk en range_slow vout kohva

* LOAD
vsense vout load 0
cload load 0 {cload}
bload load 0 i={iload*tanh(v(load)/0.1)}

* DISCHARGED START
* Every pumped node starts at ground. latch_on=0 leaves every shifter latch in
* its off state, where the skew puts it at power-up; latch_on=1 starts every
* latch on instead. Each stack midpoint sits at the split of its two plates,
* with the switch lines at rest (switch_a and switch_b low, their complements
* high).
.param latch_on=0
.param latch={latch_on*vdd}
.ic v(vout)=0 v(load)=0 v(xdut.xanalog.xcore.n1)=0 v(xdut.xanalog.xcore.n2)=0 v(xdut.xanalog.xcore.n3)=0
+ v(xdut.xanalog.xcore.xchain.mid3)=0
+ v(xdut.xanalog.xcore.pull_up2)={-latch} v(xdut.xanalog.xcore.pull_up2_n)=0
+ v(xdut.xanalog.xcore.pull_up3)={-latch} v(xdut.xanalog.xcore.pull_up3_n)=0
+ v(xdut.xanalog.xcore.pull_down2)={latch} v(xdut.xanalog.xcore.pull_down2_n)=0
+ v(xdut.xanalog.xcore.pull_down3)={latch} v(xdut.xanalog.xcore.pull_down3_n)=0
+ v(xdut.xanalog.xcore.g4)={-latch} v(xdut.xanalog.xcore.g4_n)=0
+ v(xdut.xanalog.xcore.xhung2.mid_p)={-latch/2} v(xdut.xanalog.xcore.xhung2.mid_n)={vdd/2}
+ v(xdut.xanalog.xcore.xhung3.mid_p)={-latch/2} v(xdut.xanalog.xcore.xhung3.mid_n)={vdd/2}
+ v(xdut.xanalog.xcore.xhung4.mid_p)=0 v(xdut.xanalog.xcore.xhung4.mid_n)={(vdd-latch)/2}

.control
save v(vout) v(vdd) v(en)
tran 1n $&stop_time
write startup.raw v(vout) v(en) v(vdd)
rusage time
.endc
.end
