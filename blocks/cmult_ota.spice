* ============================================================================
* cmult_ota.spice      OTA with capacitance-multiplier compensation, first cut
* ============================================================================
* Hand-written topology. adasize keeps the connections and device names and
* writes the sized copy to netlists/cmult_ota.spice. XMUL is the block's own
* cap_multiplier and is written unchanged.

.subckt cmult_ota vinp vinn vout ibias itune vdd vss

* bias mirror
XM8  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM7  tail  ibias vss  vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6  vout  ibias vss  vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XMS  isense ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1

* input pair
XM1  n1    vinn  tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM2  x     vinp  tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1

* mirror load
XM3  n1    n1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM4  x     n1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1

* output driver
XM5  vout  x     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2

* compensation
XRZ  x     nc    vss      sky130_fd_pr__res_xhigh_po_0p35 l=4.5
XCM  nc    vout           sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
XMUL vout  x     itune isense vdd vss cap_multiplier

.ends cmult_ota
