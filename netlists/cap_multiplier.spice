* ============================================================================
* cap_multiplier.spice  sized cap_multiplier, generated
* ============================================================================
* Written by adasize size from specs/cmult_ota.tcl and cap_multiplier.spice.
* Do not edit: run make size. Each device is repeated as its units.

.subckt cap_multiplier top out itune isense vdd vss
XMKB1_1  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_2  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_3  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_4  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_5  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_6  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_7  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_8  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_9  isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_10 isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_11 isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB1_12 isense isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB2_1  nb isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMKB3_1  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_2  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_3  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_4  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_5  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_6  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_7  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_8  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_9  nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_10 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_11 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_12 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_13 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_14 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_15 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_16 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_17 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_18 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_19 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_20 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_21 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_22 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMKB3_23 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5_1   s nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK6_1   g a s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK9_1   a s vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
XMK10_1  a isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK11_1  s s a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=1
XMK7_1   g g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK17_1  b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK18_1  b isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK15_1  g b h vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XMK16_1  h nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_1  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_2  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_3  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_4  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_5  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_6  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_7  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK5R_8  sr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMK6R_1  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_2  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_3  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_4  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_5  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_6  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_7  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK6R_8  gr ar sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK9R_1  ar sr vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
XMK10R_1 ar isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK11R_1 sr sr ar vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=1
XMK7R_1  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_2  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_3  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_4  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_5  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_6  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_7  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK7R_8  gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XMK17R_1 br ar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMK18R_1 br isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMK15R_1 gr br hr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XMK16R_1 hr nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XCP_1    top s sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMK1_1   d1 g t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1
XMK1_2   d1 g t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1
XMK2_1   f gr t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1
XMK2_2   f gr t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1
XMK8_1   t itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMK8_2   t itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMK8_3   t itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMK8_4   t itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMK3_1   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_2   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_3   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_4   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_5   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_6   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_7   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK3_8   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_1   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_2   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_3   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_4   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_5   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_6   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_7   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_8   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK4_9   f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK12_1  f vtp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK12_2  f vtp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK12_3  f vtp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK12_4  f vtp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMK13_1  out vcp f vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1
XMK14_1  out itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMK14_2  out itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMK14_3  out itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMK14_4  out itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMKT1_1  itune itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMKT1_2  itune itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMKT1_3  itune itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1
XMKT2_1  vtp itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMKT3_1  vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1
XMKT5_1  vcp itune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1
XMKT4_1  vcp vcp c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMKT4B_1 c4 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
.ends cap_multiplier
