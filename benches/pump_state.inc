* FIRST-PASS STATE
* The levels come from state_fast.inc or state_slow.inc, included before this
* file. Stack midpoints have no DC path, so they are part of the state too.
* Inner nets carry the extracted core's flat names (xchain_mid3 for
* xchain.mid3), because the drawn core is what the benches simulate.
.ic v(vout)={ic_vout} v(xdut.xcore.n1)={ic_n1} v(xdut.xcore.n2)={ic_n2} v(xdut.xcore.n3)={ic_n3}
+ v(xdut.xcore.xchain_mid3)={ic_mid3}
+ v(xdut.xcore.g1)={ic_g1} v(xdut.xcore.g2)={ic_g2} v(xdut.xcore.g3)={ic_g3} v(xdut.xcore.g4)={ic_g4}
+ v(xdut.xcore.g4_n)={ic_g4_n}
+ v(xdut.xcore.pull_up2)={ic_pull_up2} v(xdut.xcore.pull_up2_n)={ic_pull_up2_n}
+ v(xdut.xcore.pull_down2)={ic_pull_down2} v(xdut.xcore.pull_down2_n)={ic_pull_down2_n}
+ v(xdut.xcore.pull_up3)={ic_pull_up3} v(xdut.xcore.pull_up3_n)={ic_pull_up3_n}
+ v(xdut.xcore.pull_down3)={ic_pull_down3} v(xdut.xcore.pull_down3_n)={ic_pull_down3_n}
+ v(xdut.xcore.xhung2_mid_p)={ic_xhung2_p} v(xdut.xcore.xhung2_mid_n)={ic_xhung2_n}
+ v(xdut.xcore.xhung3_mid_p)={ic_xhung3_p} v(xdut.xcore.xhung3_mid_n)={ic_xhung3_n}
+ v(xdut.xcore.xhung4_mid_p)={ic_xhung4_p} v(xdut.xcore.xhung4_mid_n)={ic_xhung4_n}
