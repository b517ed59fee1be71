* ============================================================================
* cap_multiplier.spice cascoded Gm-based capacitance multiplier, first cut
* ============================================================================
* Hand-written topology. adasize keeps the connections and device names and
* writes the sized copy to netlists/cap_multiplier.spice.
*
* MK7 is diode-connected, so node G sits at its gate-source voltage and the
* resistance there is 1/(gm7 + gds7). The catch device MK11 runs from S to
* node A: it is off at the operating point, where A sits one gate-source
* voltage above S, and conducts once MK6 is cut off and MK9 has pulled A
* down, which holds S when C_p pushes more than the sense current into it.
*
* On that edge MK6 carries nothing, and G would float up towards the supply
* and leave the pair steered for microseconds after the edge. MK17 with its
* load MK18 inverts A, so MK15 connects a second sense sink MK16 to G while
* A is low and MK7 keeps its own current. The replica branch carries eight
* sense units, so that the pair's common source cannot kick GR.

.subckt cap_multiplier top out itune isense vdd vss

* sense bias
XMKB1  isense isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB2  nb     isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB3  nb     nb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1

* sense branch
XMK5   s      nb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK6   g      a      s    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK9   a      s      vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
XMK10  a      isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK11  s      s      a    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=1
XMK7   g      g      vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1

* catch of G while MK6 is cut off
XMK17  b      a      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK18  b      isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK15  g      b      h    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XMK16  h      nb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1

* replica branch for the gate of MK2
XMK5R  sr     nb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK6R  gr     ar     sr   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK9R  ar     sr     vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
XMK10R ar     isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK11R sr     sr     ar   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=1
XMK7R  gr     gr     vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK17R br     ar     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK18R br     isense vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK15R gr     br     hr   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XMK16R hr     nb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1

* sensing capacitor
XCP    top    s           sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* pair and tail
XMK1   d1     g      t    vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
XMK2   f      gr     t    vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
XMK8   t      itune  vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1

* folded output with its cascode
XMK3   d1     d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4   f      d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK12  f      vtp    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK13  out    vcp    f    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1
XMK14  out    itune  vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1

* tuning bias
XMKT1  itune  itune  vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMKT2  vtp    itune  vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMKT3  vtp    vtp    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMKT5  vcp    itune  vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMKT4  vcp    vcp    c4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMKT4B c4     vcp    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1

.ends cap_multiplier
