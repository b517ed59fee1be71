* ============================================================================
* cmult_ota.spice       sized cmult_ota, generated
* ============================================================================
* Written by adasize size from specs/cmult_ota.tcl and cmult_ota.spice.
* Do not edit: run make size. Each device is repeated as its units.

.subckt cmult_ota vinp vinn vout ibias itune vdd vss
XM8_1    ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM7_1    tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM7_2    tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM7_3    tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM7_4    tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_1    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_2    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_3    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_4    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_5    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_6    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_7    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_8    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_9    vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_10   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_11   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_12   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_13   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_14   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_15   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_16   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_17   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_18   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM6_19   vout ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XMS_1    isense ibias vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1
XM1_1    n1 vinn tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM1_2    n1 vinn tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM1_3    n1 vinn tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM1_4    n1 vinn tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM2_1    x vinp tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM2_2    x vinp tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM2_3    x vinp tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM2_4    x vinp tail vss sky130_fd_pr__nfet_01v8 w=0.525 l=4 nf=1
XM3_1    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM3_2    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM3_3    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM3_4    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM4_1    x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM4_2    x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM4_3    x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM4_4    x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.73 l=2 nf=1
XM5_1    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_2    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_3    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_4    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_5    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_6    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_7    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_8    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XM5_9    vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=2 nf=2
XRZ_1    x nc vss sky130_fd_pr__res_xhigh_po_0p35 l=4.095
XCM_1    nc vout sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XMUL     vout x itune isense vdd vss cap_multiplier
.ends cmult_ota
