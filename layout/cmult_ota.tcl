# ============================================================================
# cmult_ota.tcl        Magic script of cmult_ota, generated
# ============================================================================
# Written by adasize from the sizes for specs/cmult_ota.tcl.
# Do not edit: write it again with ::adasize::layout::write.

if {![info exists ::layout_lib]} {
    set ::layout_lib [file join [file dirname [file normalize [info script]]] lib]
}
foreach part {geometry devices groups route} {
    source [file join $::layout_lib $part.tcl]
}

layout::begin cmult_ota {gr sr ar br hr ibias isense itune vinp vinn tail n1 nb c4 vcp vtp t d1 f s a b h vss g vdd x vout}
layout::floorplan 55.88 {bias column pair column load column kcopy column ksense column kpmos top kbias top}

# ----------------------------------------------------------------------------
# Transistors (w per finger and l in um)
# ----------------------------------------------------------------------------

layout::mos M8  sky130_fd_pr__nfet_01v8     0.45       2   1   1 {d ibias g ibias s vss}
layout::mos M7  sky130_fd_pr__nfet_01v8     0.45       2   1   4 {d tail g ibias s vss}
layout::mos M6  sky130_fd_pr__nfet_01v8     0.45       2   1  19 {d vout g ibias s vss}
layout::mos MS  sky130_fd_pr__nfet_01v8     0.45       2   1   1 {d isense g ibias s vss}
layout::mos M1  sky130_fd_pr__nfet_01v8    0.525       4   1   4 {d n1 g vinn s tail}
layout::mos M2  sky130_fd_pr__nfet_01v8    0.525       4   1   4 {d x g vinp s tail}
layout::mos M3  sky130_fd_pr__pfet_01v8     0.73       2   1   4 {d n1 g n1 s vdd}
layout::mos M4  sky130_fd_pr__pfet_01v8     0.73       2   1   4 {d x g n1 s vdd}
layout::mos M5  sky130_fd_pr__pfet_01v8     0.73       2   2   9 {d vout g x s vdd}
layout::mos MKB1 sky130_fd_pr__pfet_01v8     0.42       4   1  12 {d isense g isense s vdd}
layout::mos MKB2 sky130_fd_pr__pfet_01v8     0.42       4   1   1 {d nb g isense s vdd}
layout::mos MKB3 sky130_fd_pr__nfet_01v8     0.42       8   1  23 {d nb g nb s vss}
layout::mos MK5 sky130_fd_pr__nfet_01v8     0.42       8   1   1 {d s g nb s vss}
layout::mos MK6 sky130_fd_pr__nfet_01v8     0.42       1   1   1 {d g g a s s}
layout::mos MK9 sky130_fd_pr__nfet_01v8     1.26       1   1   1 {d a g s s vss}
layout::mos MK10 sky130_fd_pr__pfet_01v8     0.42       4   1   1 {d a g isense s vdd}
layout::mos MK11 sky130_fd_pr__nfet_01v8     1.26     0.5   1   1 {d s g s s a}
layout::mos MK7 sky130_fd_pr__pfet_01v8        2       1   1   1 {d g g g s vdd}
layout::mos MK17 sky130_fd_pr__nfet_01v8     0.42       1   1   1 {d b g a s vss}
layout::mos MK18 sky130_fd_pr__pfet_01v8     0.42       4   1   1 {d b g isense s vdd}
layout::mos MK15 sky130_fd_pr__nfet_01v8     0.42       2   1   1 {d g g b s h}
layout::mos MK16 sky130_fd_pr__nfet_01v8     0.42       8   1   1 {d h g nb s vss}
layout::mos MK5R sky130_fd_pr__nfet_01v8     0.42       8   1   8 {d sr g nb s vss}
layout::mos MK6R sky130_fd_pr__nfet_01v8     0.42       1   1   8 {d gr g ar s sr}
layout::mos MK9R sky130_fd_pr__nfet_01v8     1.26       1   1   1 {d ar g sr s vss}
layout::mos MK10R sky130_fd_pr__pfet_01v8     0.42       4   1   1 {d ar g isense s vdd}
layout::mos MK11R sky130_fd_pr__nfet_01v8     1.26     0.5   1   1 {d sr g sr s ar}
layout::mos MK7R sky130_fd_pr__pfet_01v8        2       1   1   8 {d gr g gr s vdd}
layout::mos MK17R sky130_fd_pr__nfet_01v8     0.42       1   1   1 {d br g ar s vss}
layout::mos MK18R sky130_fd_pr__pfet_01v8     0.42       4   1   1 {d br g isense s vdd}
layout::mos MK15R sky130_fd_pr__nfet_01v8     0.42       2   1   1 {d gr g br s hr}
layout::mos MK16R sky130_fd_pr__nfet_01v8     0.42       8   1   1 {d hr g nb s vss}
layout::mos MK1 sky130_fd_pr__nfet_01v8      1.5     0.5   1   2 {d d1 g g s t}
layout::mos MK2 sky130_fd_pr__nfet_01v8      1.5     0.5   1   2 {d f g gr s t}
layout::mos MK8 sky130_fd_pr__nfet_01v8     1.68       2   1   4 {d t g itune s vss}
layout::mos MK3 sky130_fd_pr__pfet_01v8      0.5       2   1   8 {d d1 g d1 s vdd}
layout::mos MK4 sky130_fd_pr__pfet_01v8      0.5       2   1   9 {d f g d1 s vdd}
layout::mos MK12 sky130_fd_pr__pfet_01v8      0.5       2   1   4 {d f g vtp s vdd}
layout::mos MK13 sky130_fd_pr__pfet_01v8        3     0.5   1   1 {d x g vcp s f}
layout::mos MK14 sky130_fd_pr__nfet_01v8     1.68       4   1   4 {d x g itune s vss}
layout::mos MKT1 sky130_fd_pr__nfet_01v8     1.68       2   1   3 {d itune g itune s vss}
layout::mos MKT2 sky130_fd_pr__nfet_01v8     1.68       4   1   1 {d vtp g itune s vss}
layout::mos MKT3 sky130_fd_pr__pfet_01v8      0.5       2   1   1 {d vtp g vtp s vdd}
layout::mos MKT5 sky130_fd_pr__nfet_01v8     1.68       4   1   1 {d vcp g itune s vss}
layout::mos MKT4 sky130_fd_pr__pfet_01v8     0.42       8   1   1 {d vcp g vcp s c4}
layout::mos MKT4B sky130_fd_pr__pfet_01v8     0.42       8   1   1 {d c4 g vcp s vdd}

# ----------------------------------------------------------------------------
# Column groups from the bottom, rows from the bottom
# ----------------------------------------------------------------------------

layout::group bias ptap vss {
    {dummy M6 M6 M6 M6 M6 M6 M6 M6 M6 M6 M7 M7 MS dummy}
    {dummy M8 M7 M7 M6 M6 M6 M6 M6 M6 M6 M6 M6 dummy}
}

layout::group pair ptap vss {
    {dummy M2 M1 M1 M2 dummy MK14 MK14 MK14 MK14 dummy}
    {dummy M1 M2 M2 M1 dummy}
} column right

layout::group load ntap vdd {
    {dummy M3 M4 M3 M4 M3 M4 M3 M4 dummy MK13 dummy}
    {dummy M5 M5 M5 M5 M5 dummy}
    {dummy M5 M5 M5 M5 dummy}
} column right

layout::group kcopy ntap vdd {
    {dummy MK10 MK10R MK18R MK18 dummy MK7R MK7R MK7R MK7R MK7 MK7R MK7R MK7R MK7R dummy}
} column right

layout::group ksense ptap vss {
    {dummy MK9 MK9R MK11R MK11 dummy MK17 MK17R MK15R MK15 dummy MK6R MK6R MK6R MK6R MK6 MK6R MK6R MK6R MK6R dummy MK2 MK1 MK1 MK2 dummy}
} column right

# ----------------------------------------------------------------------------
# Channel and compensation
# ----------------------------------------------------------------------------

layout::channel {g vtp s a vcp nb gr sr ar vdd vss ibias itune isense vinp vinn tail n1 c4 t d1 f b h br hr x vout}
layout::compensation \
    {model sky130_fd_pr__res_xhigh_po_0p35 l 4.095} \
    {model sky130_fd_pr__cap_mim_m3_1 w 26 l 26} \
    x nc
layout::plate XCP \
    {model sky130_fd_pr__cap_mim_m3_1 w 2 l 2} \
    vout s s

# ----------------------------------------------------------------------------
# Top group across the cell
# ----------------------------------------------------------------------------

layout::group kpmos ntap vdd {
    {dummy MKB1 MKB1 MKB1 MKB1 MKB1 MKB1 MKB2 MKB1 MKB1 MKB1 MKB1 MKB1 MKB1 dummy MKT3 MK12 MK12 MK12 MK12 dummy}
    {dummy MK3 MK4 MK3 MK4 MK3 MK4 MK3 MK4 MK3 MK4 MK3 MK4 MK3 MK4 MK3 MK4 MK4 dummy MKT4 MKT4B dummy}
} top

layout::group kbias ptap vss {
    {dummy MK5R MK5R MK5R MK5R MK5 MK5R MK5R MK5R MK5R dummy}
    {dummy MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 dummy}
    {dummy MKB3 MKB3 MKB3 MK16 MK16R MKB3 MKB3 MKB3 dummy MKT2 MKT5 dummy}
    {dummy MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 MKB3 dummy}
    {dummy MKT1 MK8 MKT1 MK8 MKT1 MK8 MK8 dummy}
} top

# ----------------------------------------------------------------------------
# Wells, rings, wiring and ports
# ----------------------------------------------------------------------------

layout::wells
layout::guard bias
layout::guard pair
layout::guard load
layout::guard kcopy
layout::guard ksense
layout::guard kpmos
layout::guard kbias
layout::draw_buses
layout::draw_trunks
layout::ports {
    {vinp  input  signal}
    {vinn  input  signal}
    {vout  output signal}
    {ibias input  signal}
    {itune input  signal}
    {vdd   inout  power}
    {vss   inout  ground}
}
layout::check_units
